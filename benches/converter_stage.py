# ----------------------------------------------------------------------
# converter_stage.py    One converter run of a command bench
# ----------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import brasa_measure as measure  # noqa: E402

# ngspice exits 0 after most errors, and a step that d_cosim can't take
# back shows only as a message from XSPICE or the Icarus shim.
SIMULATOR_ERRORS = re.compile(
    r"(error|fatal)\b\s*(:|!|\(|on line)|^\s*fatal\b"
    r"|time is behind vtime|event is in the past|impossible delay"
    r"|timestep too small|simulation\(s\) aborted|can not be reused",
    re.IGNORECASE)

DECK = """BRASA {title}, {stage}
.include {header}
.include {netlist}
.include {root}/benches/brasa_sources.spice
.param {parameters}

* circuit temperature, to show which one the run used
btemperature sensed 0 v=temper
rtemperature sensed 0 1meg

.control
set num_threads=1
{options}
{temperature}
save v(finished) v(sensed)
stop when v(finished) > 0.5
tran 10n {stop} {limit}
meas tran temperature find v(sensed) at=1u
.endc
.end
"""


def simulator_errors(text):
    """Lines of a simulator log that void its run."""
    return [line.strip() for line in text.splitlines() if SIMULATOR_ERRORS.search(line)]


def run_stage(title, stage, parameters, stop="300u", temperature="", options="", step_limit=""):
    """Run one stage in a folder of its own under $SIGNOFF_DIR, on the
    header and netlist that signoff gave, and return its records and the
    circuit temperature that it ran at. Stages of one bench share the
    header, so they draw the same mismatch sample."""
    place = Path(os.environ["SIGNOFF_DIR"]) / stage
    place.mkdir(exist_ok=True)
    # signoff puts the project's path for $ROOT only into decks that it
    # runs itself, and ngspice lowers the case of the controller's path, so
    # this run reaches the project through a link named as ngspice reads it.
    link = place / "$root"
    if not link.exists():
        link.symlink_to(ROOT)
    deck = place / f"{stage}.sp"
    deck.write_text(DECK.format(title=title, stage=stage, header=os.environ["SIGNOFF_HEADER"],
                                netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT, stop=stop, temperature=temperature,
                                options=options, limit=f"0 {step_limit}" if step_limit else "",
                                parameters=" ".join(f"{name}={value}" for name, value in parameters.items())))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=place, capture_output=True, text=True)
    (place / f"{stage}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise measure.MeasureError(f"ngspice failed in stage {stage}, see {place}/{stage}.log")
    errors = simulator_errors(done.stdout) + simulator_errors(done.stderr)
    if errors:
        raise measure.MeasureError(f"stage {stage} logged {len(errors)} simulator errors, see {place}/{stage}.log: {errors[0]}")
    sensed = [line.split("=")[1].split()[0] for line in done.stdout.splitlines() if line.strip().startswith("temperature")]
    if len(sensed) != 1:
        raise measure.MeasureError(f"stage {stage} printed no circuit temperature")
    return measure.read_records(place / "conversions.log"), float(sensed[0])
