#!/usr/bin/env python3
# ----------------------------------------------------------------------
# drift.py    Offset at the row's temperature after a 27 C trim
# ----------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import brasa_measure as measure  # noqa: E402

SEARCH, OFFSET = 2, 3
TRIM_TEMPERATURE = 27

DECK = """BRASA offset drift, {stage}
.include {header}
.include {netlist}
.param bench_mode={mode} bench_trim={trim}
.include {root}/benches/brasa_steady.spice

* circuit temperature, to show which one the run used
btemperature sensed 0 v=temper
rtemperature sensed 0 1meg

.control
set num_threads=1
{temperature}
save v(finished) v(sensed)
stop when v(finished) > 0.5
tran 10n 300u
meas tran temperature find v(sensed) at=1u
.endc
.end
"""


def simulate(folder, stage, mode, trim, temperature):
    """Run one stage in its own folder; the two stages share the header,
    so they draw the same mismatch sample."""
    place = folder / stage
    place.mkdir(exist_ok=True)
    # signoff puts the project's path for $ROOT only into decks that it
    # runs itself, and ngspice lowers the case of the controller's path, so
    # this run reaches the project through a link named as ngspice reads it.
    link = place / "$root"
    if not link.exists():
        link.symlink_to(ROOT)
    deck = place / f"{stage}.sp"
    deck.write_text(DECK.format(stage=stage, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                mode=mode, trim=trim, root=ROOT, temperature=temperature))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=place, capture_output=True, text=True)
    (place / f"{stage}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise measure.MeasureError(f"ngspice failed in stage {stage}, see {place}/{stage}.log")
    sensed = [line.split("=")[1].split()[0] for line in done.stdout.splitlines() if line.strip().startswith("temperature")]
    if len(sensed) != 1:
        raise measure.MeasureError(f"stage {stage} printed no circuit temperature")
    return measure.read_records(place / "conversions.log"), float(sensed[0])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        records, trimmed_at = simulate(folder, "search", SEARCH, 0, f"option temp={TRIM_TEMPERATURE}")
        code = measure.trim_code(records)
        records, run_at = simulate(folder, "offset", OFFSET, code, "")
        wanted = float(os.environ["SIGNOFF_TEMP"])
        if abs(trimmed_at - TRIM_TEMPERATURE) > 0.01 or abs(run_at - wanted) > 0.01:
            raise measure.MeasureError(f"the stages ran at {trimmed_at:g} C and {run_at:g} C, not {TRIM_TEMPERATURE} C and {wanted:g} C")
        offset = measure.offset_lsb(records, "after")
    except measure.MeasureError as error:
        print(f"Error: {error}")
        return 1
    print(f"trim_code = {code}")
    print(f"temperature_trim = {trimmed_at:g}")
    print(f"temperature_run = {run_at:g}")
    print(f"offset_lsb = {offset:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
