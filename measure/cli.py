# Command-line entry for post-processing

import os
import sys
from pathlib import Path

from .errors import MeasureError


def run_folder(arguments):
    """The run folder: the first argument, or else $SIGNOFF_DIR."""
    if arguments:
        return Path(arguments[0])
    if "SIGNOFF_DIR" not in os.environ:
        raise MeasureError("give the run folder, or set SIGNOFF_DIR")
    return Path(os.environ["SIGNOFF_DIR"])


def figure(name, value):
    """Print one figure as 'name = number', the form the sign-off reads."""
    print(f"{name} = {float(value):.6g}", flush=True)


def run(main, argv=None, errors=()):
    """Run main(argv) and exit with its status.

    A MeasureError, a file that cannot be opened or one of the exception
    classes in errors ends the process with 'error: ...' on stderr and exit
    status 1, so a bench never prints a figure from an input it could not
    read. main returns None or 0 on success. Other exceptions are left to
    Python, which also exits non-zero.
    """
    arguments = sys.argv[1:] if argv is None else list(argv)
    try:
        status = main(arguments)
    except (MeasureError, *errors) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
    except OSError as error:
        name = error.filename if error.filename is not None else ""
        reason = error.strerror or str(error)
        print(f"error: {name}: {reason}" if name else f"error: {reason}", file=sys.stderr, flush=True)
        sys.exit(1)
    sys.exit(0 if status is None else int(status))
