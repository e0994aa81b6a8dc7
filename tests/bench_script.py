# Run a bench's post script on a test folder

import subprocess
import sys
from pathlib import Path


def run_script(script, *arguments):
    """Return code, printed figures and stderr of a bench script run on its arguments."""
    result = subprocess.run(
        [sys.executable, str(script), *[str(argument) for argument in arguments]],
        capture_output=True, text=True, check=False,
    )
    figures = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            figures[name] = float(value)
    return result.returncode, figures, result.stderr


def write_table(path, names, rows):
    """A wrdata file with a time column and one column per name."""
    lines = [" ".join(f"{name:>16}" for name in ["time", *names])]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")
