#!/usr/bin/env python3
# ----------------------------------------------------------------------
# crossing_table.py    Collects the crossing runs into one table
# ----------------------------------------------------------------------

import pathlib
import sys
import tomllib

CONFIGS = ["signoff/brasa.limits.toml", "signoff/brasa.toml"]


def held_corners(configs):
    """Rows that the configurations hold at named corners only, by their words in the table."""
    corners = {}
    for config in configs:
        with open(config, "rb") as file:
            for spec in tomllib.load(file).get("spec", []):
                if "corners" in spec:
                    corners[spec["about"]] = spec["corners"]
    return corners


def rows(table):
    """Rows of a signoff spec table, as dictionaries by column."""
    lines = [line for line in table.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise ValueError(f"{table} holds no rows")
    heads = [cell.strip() for cell in lines[0].strip("|").split("|")]
    for key in ("Row", "Limit", "Worst", "Unit", "Status"):
        if key not in heads:
            raise ValueError(f"{table} has no column {key}")
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(heads):
            raise ValueError(f"{table}: unreadable line {line!r}")
        yield dict(zip(heads, cells))


def collect(folder, benches, crossings, corners):
    """One line for every bench, crossing and row; a run without a table counts as failed."""
    lines = ["| Bench | Crossing | Row | Figure | Limit | Status |", "|---|---|---|---|---|---|"]
    failures = 0
    for bench in benches:
        for crossing in crossings:
            table = folder / f"{bench}.{crossing}" / "spec" / "table.md"
            try:
                found = list(rows(table))
            except (OSError, ValueError) as error:
                lines.append(f"| {bench} | {crossing} | | | | failed: {error} |")
                failures += 1
                continue
            for row in found:
                figure = f"{row['Worst']} {row['Unit']}".strip()
                status = row["Status"]
                if row["Row"] in corners:
                    status += f" (row held at {', '.join(corners[row['Row']])} only)"
                elif not status.startswith("met"):
                    failures += 1
                lines.append(f"| {bench} | {crossing} | {row['Row']} | {figure} | {row['Limit']} | {status} |")
    return lines, failures


def main():
    if len(sys.argv) != 4:
        print("usage: crossing_table.py FOLDER 'BENCHES' 'CROSSINGS'", file=sys.stderr)
        return 2
    folder = pathlib.Path(sys.argv[1])
    lines, failures = collect(folder, sys.argv[2].split(), sys.argv[3].split(), held_corners(CONFIGS))
    print("\n".join(lines))
    print(f"\nrows held at every corner and not met or not run = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
