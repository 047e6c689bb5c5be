#!/usr/bin/env python3
# ----------------------------------------------------------------------
# weight_table.py    DAC weight errors per mismatch sample
# ----------------------------------------------------------------------

import re
import sys
from pathlib import Path

NETS = ["b8a", "b8b", "b7a", "b7b", "b6a", "b6b", "b5a", "b5b",
        "b4a", "b4b", "b3a", "b3b", "b2a", "b2b", "b1a", "b1b", "b0"]
FIGURES = [f"weight_error_{net}_lsb" for net in NETS] + ["weight_error_lsb"]


class TableError(Exception):
    pass


def read_sample(path):
    values = {}
    for name, value in re.findall(r"(?m)^(weight_error\w*)\s*=\s*(\S+)\s*$", path.read_text()):
        if name in values:
            raise TableError(f"{path} prints {name} twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise TableError(f"{path} prints {name} as {value}") from None
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise TableError(f"{path} lacks {', '.join(missing)}")
    return values


def sample_number(folder):
    match = re.fullmatch(r"\w+_sample_(\d+)", folder.name)
    if not match:
        raise TableError(f"{folder} is not a sample folder")
    return int(match[1])


def table(runs):
    folders = sorted((folder for folder in Path(runs).iterdir() if folder.is_dir()), key=sample_number)
    if not folders:
        raise TableError(f"{runs} holds no sample runs")
    samples = [(sample_number(folder), read_sample(folder / "run.log")) for folder in folders]

    lines = ["| Capacitor | " + " | ".join(f"seed {seed}" for seed, _ in samples) + " |",
             "|---" * (len(samples) + 1) + "|"]
    for net in NETS:
        cells = [f"{values[f'weight_error_{net}_lsb']:+.4f}" for _, values in samples]
        lines.append(f"| {net.upper()} | " + " | ".join(cells) + " |")
    cells = [f"{values['weight_error_lsb']:.4f}" for _, values in samples]
    lines.append("| worst | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 1:
        print("usage: weight_table.py RUNS", file=sys.stderr)
        return 2
    try:
        sys.stdout.write(table(argv[0]))
    except (TableError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
