"""Plots for the datasheet, each from the signoff run that it shows.

    python3 -m swathread.curves width|walk benches/records.toml RUN_FOLDER PNG
    python3 -m swathread.curves scan benches/scan.toml RUN_FOLDER PNG
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from swathread import ConfigError, MeasureError
from swathread.cli import guarded
from swathread.post import SCAN_FC
from swathread.pulse import analyse
from swathread.records import records
from swathread.scan import committed_code
from swathread.specrun import load
from swathread.table import read_table

SIZE, DPI = (6, 3.6), 100
MAKERS = {"width": "make record-width record-rate", "walk": "make record-width record-rate", "scan": "make scan"}
THRESHOLD = "benches/threshold.inc"
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green",
           "ss_rclow_cold": "tab:orange"}


def stamp(run):
    return f"run of {run.stamp:%Y-%m-%d %H:%M} UTC"


def drawn(run):
    return f"disc {run.cells.get('disc', 'schematic')}"


def commit_of(found):
    heads = sorted({record["commit"][:7] + "+" * bool(record["changed"]) for record in found.values()})
    return ", ".join(heads)


def colour(corner, number):
    return COLOURS.get(corner, f"C{number}")


def record_plot(run, folder, key, label, target):
    found = records(run, folder, "width")
    if not found:
        raise MeasureError(f"{folder}: the width bench gave no record at any corner")
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for number, (corner, record) in enumerate(found.items()):
        axes.plot(record["model"]["charge_fc"], record["model"][key], color=colour(corner, number),
                  linewidth=1.2, label=f"{corner} model")
        axes.plot(record["transistor"]["charge_fc"], record["transistor"][key], linestyle="none", marker="o",
                  markersize=5, markerfacecolor="none", color=colour(corner, number), label=f"{corner} transistors")
    axes.set_xlabel("charge (fC)")
    axes.set_ylabel(label)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    axes.set_title(f"Verilog-A model (lines), transistors with {drawn(run)} (points)\n"
                   f"make record-width, {stamp(run)}, commit {commit_of(found)}", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def fired(folder):
    """{charge: 1 if HIT rose, else 0} of one scan run folder."""
    result = {}
    for charge in SCAN_FC:
        pulses = analyse(read_table(Path(folder) / f"hit_{charge}f.dat"))
        if len(pulses) != 1:
            raise MeasureError(f"{folder}/hit_{charge}f.dat: {len(pulses)} input pulses, expected one")
        result[charge] = int(pulses[0].rises > 0)
    return result


def scan_share(folder, corner):
    """Share of the runs at a corner that fire at each charge: nominal, and over the mismatch samples."""
    base = Path(folder) / "spec" / "scan"
    nominal = fired(base / corner)
    samples = sorted(base.glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not samples:
        return nominal, None, 0
    counts = np.zeros(len(SCAN_FC))
    for sample in samples:
        counts += [fired(sample)[charge] for charge in SCAN_FC]
    return nominal, counts / len(samples), len(samples)


def scan_plot(run, folder, target):
    if not (Path(folder) / "spec" / "scan").is_dir():
        raise MeasureError(f"{folder}: no scan runs")
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    sampled = 0
    for number, corner in enumerate(corner["name"] for corner in run.corners):
        if not (Path(folder) / "spec" / "scan" / corner).is_dir():
            continue
        nominal, share, count = scan_share(folder, corner)
        axes.step(list(SCAN_FC), [nominal[charge] for charge in SCAN_FC], where="post", linestyle="--",
                  linewidth=1, color=colour(corner, number), label=f"{corner} nominal")
        if share is not None:
            sampled = count
            axes.plot(list(SCAN_FC), share, marker=".", color=colour(corner, number),
                      label=f"{corner}, {count} samples")
    axes.set_xlabel("charge (fC)")
    axes.set_ylabel("share of runs that fire")
    axes.set_ylim(-0.05, 1.05)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="lower right")
    code = committed_code(THRESHOLD, run.inputs)
    axes.set_title(f"Threshold scan on transistors, {drawn(run)}, code {code}, {sampled} mismatch samples\n"
                   f"make scan, {stamp(run)}", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def main(argv):
    if len(argv) != 4 or argv[0] not in ("width", "walk", "scan"):
        raise ConfigError("usage: python3 -m swathread.curves width|walk|scan CONFIG RUN_FOLDER PNG")
    kind, config, folder, target = argv
    report = Path(folder) / "report.json"
    if not report.is_file():
        raise ConfigError(f"{report}: no such report, so {MAKERS[kind]} must run first")
    run = load(config, folder)
    if kind == "width":
        record_plot(run, folder, "width_ns", "HIT width (ns)", target)
    elif kind == "walk":
        record_plot(run, folder, "delay_ns", "delay to HIT at VDD/2 (ns)", target)
    else:
        scan_plot(run, folder, target)
    print(f"wrote {target}")


if __name__ == "__main__":
    sys.exit(guarded(main, sys.argv[1:]))
