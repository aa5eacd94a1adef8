#!/usr/bin/env python3
"""Datasheet curves from the run folders of the closed_loop, zout and short benches."""
import sys
from datetime import datetime, timezone
from pathlib import Path

from results_table import stage_form

# File that each bench's control block writes, and its columns
CURVES = {
    "closed_loop": ("closed_loop_gain.txt", ["frequency", "gain"]),
    "zout": ("zout.txt", ["frequency", "zmag"]),
    "short": ("short_current.txt", ["time", "source_current", "sink_current"]),
}


class CurveError(Exception):
    pass


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"no curve {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != names:
        raise CurveError(f"{path}: columns {lines[0] if lines else []} where {names} were expected")
    columns = {name: [] for name in names}
    for count, fields in enumerate(lines[1:], 2):
        if len(fields) != len(names):
            raise CurveError(f"{path} line {count}: {len(fields)} fields where {len(names)} were expected")
        for name, text in zip(names, fields):
            try:
                columns[name].append(float(text))
            except ValueError:
                raise CurveError(f"{path} line {count}: not a number: {text!r}") from None
    if len(lines) < 3:
        raise CurveError(f"{path}: fewer than two points")
    return columns


def describe_run(folder):
    """Bench, corner, conditions, netlist and date of one run folder, for the plot's caption."""
    folder = Path(folder)
    deck = folder / "run.sp"
    if not deck.is_file() or not (folder / "run.log").is_file():
        raise CurveError(f"{folder} is not a run folder of signoff")
    title = deck.read_text().splitlines()[0]
    if not title.startswith("* run at "):
        raise CurveError(f"{deck}: unexpected title line {title!r}")
    form = stage_form(folder / "cells.spice")
    netlist = {"extracted": "schematic with the output stage extracted",
               "schematic": "schematic, output stage included as its schematic",
               "none": "schematic"}[form]
    day = datetime.fromtimestamp((folder / "run.log").stat().st_mtime, timezone.utc).date()
    return (f"{folder.parent.name} bench at {folder.name} ({title.removeprefix('* run at ')}), "
            f"{netlist}, run of {day}")


def plot_closed_loop(axes, columns):
    frequency = [f / 1e3 for f in columns["frequency"]]
    axes.semilogx(frequency, columns["gain"])
    axes.axvline(250, color="grey", ls="--", lw=0.8, label="250 kHz, the specification's least bandwidth")
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("gain OUT / INP (dB)")
    axes.set_title("Closed-loop response into the electrode model", fontsize=10)
    axes.legend(loc="lower left", fontsize=8)


def plot_zout(axes, columns):
    frequency = [f / 1e3 for f in columns["frequency"]]
    axes.loglog(frequency, columns["zmag"])
    axes.plot([100], [50], "v", color="grey", label="50 ohm at 100 kHz, the specification's limit")
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("|Zout| (ohm)")
    axes.set_title("Output impedance of the released amplifier", fontsize=10)
    axes.legend(loc="upper left", fontsize=8)


def plot_short(axes, columns):
    time = [t * 1e6 for t in columns["time"]]
    axes.plot(time, columns["source_current"], label="into the short to VSS (sourced)")
    axes.plot(time, columns["sink_current"], label="from the short to VDDA (sunk)")
    for bound in (3, 8):
        axes.axhline(bound, color="grey", ls="--", lw=0.8)
    axes.set_ylim(-0.5, 9)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("current (mA)")
    axes.set_title("Output current into a short, limits 3 and 8 mA (closing spikes off scale)", fontsize=10)
    axes.legend(loc="center right", fontsize=8)


PLOTS = {"closed_loop": plot_closed_loop, "zout": plot_zout, "short": plot_short}


def main(bench, folder, png):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    name, columns = CURVES[bench]
    if Path(folder).parent.name != bench:
        raise CurveError(f"{folder} is not a run of the {bench} bench")
    data = read_columns(Path(folder) / name, columns)
    description = describe_run(folder)

    figure, axes = plt.subplots(figsize=(6, 3.4))
    PLOTS[bench](axes, data)
    axes.grid(True, which="both", lw=0.3)
    figure.tight_layout()
    # The caption's run travels in the PNG, so the datasheet names the run that made the picture
    figure.savefig(png, dpi=80, metadata={"Description": description, "Software": None})


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in CURVES:
        sys.exit("usage: plot_curves.py closed_loop|zout|short RUN_FOLDER PNG")
    try:
        main(*sys.argv[1:])
    except CurveError as error:
        sys.exit(f"plot_curves.py: {error}")
