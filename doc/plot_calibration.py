#!/usr/bin/env python3
"""Plot VM, the search's control lines and OUT over power-up from a whole-circuit run.

Reruns the deck that `signoff sim` left for the top bench with a data dump added, in that run's own
folder and with that run's ngspice settings, and writes the PNG given. The circuit is the one that
run simulated: transistors, with the output stage extracted from its layout.
"""
import os
import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SIGNALS = ["v(xdut.vm)", "v(vmid)", "v(xdut.rel)", "v(xdut.cclk)", "v(out)", "v(vdda)", "v(done)"]


def main(run_folder, png):
    folder = Path(run_folder)
    deck = (folder / "run.sp").read_text()
    dump = "wrdata calibration.txt " + " ".join(SIGNALS) + "\n"
    (folder / "plot.sp").write_text(deck.replace("\n.endc", "\n" + dump + ".endc", 1))
    settings = folder.parents[2] / "spice"
    if not (settings / ".spiceinit").is_file():
        sys.exit(f"no ngspice settings beside the run: {settings}")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(settings))
    subprocess.run(["ngspice", "-b", "plot.sp"], cwd=folder, check=True, stdout=subprocess.DEVNULL, env=environment)

    data = np.loadtxt(folder / "calibration.txt")
    time_us = data[:, 0] * 1e6
    vm, vmid, rel, cclk, out, vdda, done = (data[:, 2 * k + 1] for k in range(len(SIGNALS)))

    figure, axes = plt.subplots(3, 1, figsize=(7, 5.5), sharex=True)
    axes[0].plot(time_us, vdda, label="VDDA")
    axes[0].plot(time_us, done, label="DONE")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="center right", fontsize=8)
    axes[1].plot(time_us, 1000 * (vm - vmid), label="VM - VMID")
    axes[1].plot(time_us, 100 * rel / vdda.max(), label="rel (scaled)", lw=0.8)
    axes[1].plot(time_us, 100 * cclk / vdda.max(), label="comparator clock (scaled)", lw=0.8)
    axes[1].set_ylabel("mV")
    axes[1].set_ylim(-800, 400)
    axes[1].legend(loc="lower left", fontsize=8)
    axes[2].plot(time_us, 1000 * (out - vmid))
    axes[2].set_ylabel("OUT - VMID (mV)")
    axes[2].set_ylim(-50, 250)
    axes[2].set_xlabel("time (us)")
    figure.suptitle("Power-up, calibration, release and a 20 mV input step (output stage extracted)", fontsize=10)
    figure.tight_layout()
    figure.savefig(png, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_calibration.py RUN_FOLDER PNG")
    main(sys.argv[1], sys.argv[2])
