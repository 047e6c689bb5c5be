# ----------------------------------------------------------------------
# deck.py    Runs a bench copy on its stand-ins
# ----------------------------------------------------------------------

import re
import shutil
import subprocess

import pytest

FIGURE = re.compile(r"^(\w+) = (\S+)$")
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n"


def run(folder, deck):
    """ngspice on the deck in folder: its figures, its error lines and its
    whole output."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    figures = {}
    for line in output.splitlines():
        if match := FIGURE.match(line.strip()):
            figures[match[1]] = float(match[2])
    errors = [line for line in output.splitlines() if "error" in line.lower()]
    return figures, errors, output
