#!/usr/bin/env python3
# ----------------------------------------------------------------------
# logic_sim.py    Controller benches in Icarus, one figure each
# ----------------------------------------------------------------------

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

BENCHES = {
    "reset": (["rtl/brasa_sar.sv", "benches/logic/reset_bench.sv"], "unknown_outputs"),
    "logic": (["rtl/brasa_sar.sv", "model/brasa_model.sv", "benches/logic/controller_bench.sv"], "failures"),
}

# $error, $fatal and the runtime's own complaints all void a run.
SIMULATOR_ERRORS = re.compile(r"\b(error|fatal|warning|sorry)\b", re.IGNORECASE)


class BenchError(Exception):
    pass


def figure(name, stdout, stderr=""):
    """The one count that a bench printed as 'name = N', after a log with
    no error line."""
    errors = [line.strip() for line in (stdout + "\n" + stderr).splitlines() if SIMULATOR_ERRORS.search(line)]
    if errors:
        raise BenchError(f"{len(errors)} error lines, first: {errors[0]}")
    values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", stdout, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{len(values)} lines of {name} in the log, one expected")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"{name} = {values[0]} is not a count")
    return int(values[0])


def run(bench, folder):
    sources, name = BENCHES[bench]
    missing = [source for source in sources if not (ROOT / source).is_file()]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}")
    image = folder / f"{bench}.vvp"

    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / source) for source in sources],
                              capture_output=True, text=True)
    (folder / f"{bench}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or compiled.stderr.strip():
        raise BenchError(f"iverilog failed: {(compiled.stderr.strip().splitlines() or ['exit ' + str(compiled.returncode)])[0]}")

    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / f"{bench}.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError(f"vvp exited with {simulated.returncode}, see {folder}/{bench}.log")
    return name, figure(name, simulated.stdout, simulated.stderr)


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: logic_sim.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    place = os.environ.get("SIGNOFF_DIR")
    folder = Path(place) if place else Path(tempfile.mkdtemp(prefix="brasa_logic_"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        name, value = run(arguments[0], folder)
    except BenchError as error:
        print(f"Error: {arguments[0]} bench: {error}")
        return 1
    print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
