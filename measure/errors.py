# Measurement errors


class MeasureError(ValueError):
    """Raised when an input cannot give a trustworthy figure."""


class NotSettled(MeasureError):
    """Raised when a waveform ends outside its settling band."""

    def __init__(self, final, reference, band):
        self.final = final
        self.reference = reference
        self.band = band
        super().__init__(
            f"not settled: final value {final:.6g} is outside "
            f"{reference:.6g} +/- {band:.3g}"
        )
