#!/usr/bin/env python3
"""Print the README's results table from a signoff run's spec/values.csv and spec/table.md.

A row whose bench simulated the output stage from its extraction says so: the run folders'
netlists are read for the flat, extracted output_stage subcircuit.
"""
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ["typical", "slow_cold", "fast_hot"]


def load_rows(config):
    rows = []
    data = tomllib.loads(Path(config).read_text())
    for include in [data.get("include")] if isinstance(data.get("include"), str) else data.get("include", []):
        rows += tomllib.loads(Path(include).read_text()).get("spec", [])
    return rows + data.get("spec", [])


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']} {unit}".strip()
    if "min" in row:
        return f">= {row['min']} {unit}".strip()
    if "max" in row:
        return f"<= {row['max']} {unit}".strip()
    return "reported"


def holds_extracted_stage(spec_dir, bench):
    """True if every run of the bench simulated the extracted output stage, False if none held
    the stage; a mix, or a run folder with no netlist, is an error."""
    netlists = sorted(Path(spec_dir, bench).glob("*/cells.spice"))
    if not netlists:
        raise SystemExit(f"no run folder with a netlist for bench {bench} in {spec_dir}")
    found = set()
    for netlist in netlists:
        lines = netlist.read_text().splitlines()
        starts = [k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", "output_stage"]]
        if not starts:
            found.add("none")
        elif starts[0] > 0 and "extracted by Magic" in lines[starts[0] - 1]:
            found.add("extracted")
        else:
            found.add("schematic")
    if len(found) != 1:
        raise SystemExit(f"bench {bench} holds the output stage in more than one form: {sorted(found)}")
    form = found.pop()
    if form == "schematic":
        raise SystemExit(f"bench {bench} simulated the output stage's schematic, not its extraction")
    return form == "extracted"


def number(text):
    # four significant digits, trailing zeros kept: -60.0045 dBc is -60.00, not -60
    return f"{float(text):#.4g}".rstrip(".")


def main(config, spec_dir):
    values = defaultdict(dict)
    samples = defaultdict(list)
    for line in csv.DictReader(open(Path(spec_dir) / "values.csv")):
        where = line["where"].split(" vdd=")[0]
        if " sample " in where or "sigma" in where:
            samples[line["row"]].append(line["value"])
        else:
            values[line["row"]][where] = line["value"]

    status = {}
    for line in open(Path(spec_dir) / "table.md"):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8 and cells[0] not in ("Row", "---"):
            status[cells[0]] = cells[7]

    print("| Row | Limit | typical | slow_cold | fast_hot | mismatch set (20 runs, typical) | Status |")
    print("|---|---|---|---|---|---|---|")
    extracted = {}
    for row in load_rows(config):
        name = row["name"]
        bench = row["figure"].split(".")[0]
        state = status.get(row["about"], "not run")
        if Path(spec_dir, bench).is_dir():
            if bench not in extracted:
                extracted[bench] = holds_extracted_stage(spec_dir, bench)
            if extracted[bench]:
                state = state.replace("on the schematic", "with the output stage extracted")
        corners = [number(values[name][c]) if c in values[name] else "" for c in CORNERS]
        spread = ""
        if samples[name]:
            figures = sorted(float(value) for value in samples[name])
            spread = number(figures[0]) if len(figures) == 1 else f"{number(figures[0])} to {number(figures[-1])}"
        print(f"| {row['about']} | {limit_text(row)} | " + " | ".join(corners) + f" | {spread} | {state} |")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: results_table.py CONFIG SPEC_DIR")
    main(sys.argv[1], sys.argv[2])
