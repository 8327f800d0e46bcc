"""Plot of the channel's pulses from a run of the channel bench.

    python3 -m swathread.plot BENCH_FOLDER PNG

BENCH_FOLDER holds the bench's one run (build/signoff/swathread.sim.channel/spec/channel).
"""
import re
import sys
from datetime import datetime, timezone
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from swathread import ConfigError, MeasureError
from swathread.cli import guarded
from swathread.code import check_code, read_code
from swathread.pulse import analyse
from swathread.results import drawn_netlist
from swathread.table import column, read_table

ROOT = Path(__file__).resolve().parents[1]
INCLUDE = ROOT / "benches" / "threshold.inc"
BEFORE, AFTER = 2e-9, 38e-9
GIVEN_CODE = re.compile(r"(?im)^\s*\.param\s+code\s*=\s*(\S+)\s*$")


def the_run(bench):
    bench = Path(bench)
    if not bench.is_dir():
        raise ConfigError(f"{bench}: no such folder, so the channel bench has not run")
    runs = sorted(path.parent for path in bench.glob("*/hit.dat"))
    if len(runs) != 1:
        raise MeasureError(f"{bench}: {len(runs)} runs with a hit.dat, expected one")
    return runs[0]


def run_code(run, include=INCLUDE):
    """The code that a run used, and whether it was given in place of the committed one."""
    deck = run / "run.sp"
    if not deck.is_file():
        raise MeasureError(f"{deck}: no such file")
    # the deck holds the include's code inlined, and signoff appends a code given with
    # --at after it and names the run folder after it
    found = GIVEN_CODE.findall(deck.read_text())
    if "_code_" in run.name:
        if not found:
            raise MeasureError(f"{deck}: the run was given a code, but the deck sets none")
        return check_code(found[-1], f"{deck}: "), True
    committed = read_code(include)
    if found and check_code(found[-1], f"{deck}: ") != committed:
        raise MeasureError(f"{deck}: the run used code {found[-1]}, but {include} commits {committed}")
    return committed, False


def corner_of(run):
    return run.name.split("_code_")[0]


def note(pulse):
    if pulse.rises == 0:
        return "no hit"
    width = f"width {pulse.width_ns:.2f} ns" if pulse.width_ns is not None else "no fall"
    return f"delay {pulse.delay_ns:.2f} ns, {width}" + (f", {pulse.rises} rises" if pulse.rises > 1 else "")


def draw(table, target, title):
    pulses = analyse(table)
    time = column(table, "time")
    din, vth, hit = column(table, "din"), column(table, "vth"), column(table, "v(hit)")
    supply = float(np.median(column(table, "v(vdd)")))

    figure, axes = plt.subplots(2, len(pulses), figsize=(8, 4), dpi=100, squeeze=False)
    for number, pulse in enumerate(pulses):
        inside = (time >= pulse.start - BEFORE) & (time <= pulse.start + AFTER)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"no samples in the {(BEFORE + AFTER) * 1e9:.0f} ns after the {pulse.charge_fc:.0f} fC pulse")
        shown = (time[inside] - pulse.start) * 1e9
        upper, lower = axes[0][number], axes[1][number]
        upper.plot(shown, din[inside], label="DIN")
        upper.plot(shown, vth[inside], linestyle="--", label="VTH")
        upper.set_title(f"{pulse.charge_fc:.0f} fC", fontsize=9)
        lower.plot(shown, hit[inside], color="tab:red")
        lower.set_ylim(-0.1 * supply, 1.1 * supply)
        lower.set_title(note(pulse), fontsize=7)
        lower.set_xlabel("ns after the pulse", fontsize=8)
        for axis in (upper, lower):
            axis.set_xlim(-BEFORE * 1e9, AFTER * 1e9)
            axis.tick_params(labelsize=7)
    axes[0][0].set_ylabel("DIN, VTH (V)", fontsize=8)
    axes[1][0].set_ylabel("HIT (V)", fontsize=8)
    axes[0][0].legend(loc="center right", fontsize=7)
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def main(argv):
    if len(argv) != 2:
        raise ConfigError("usage: python3 -m swathread.plot BENCH_FOLDER PNG")
    bench, target = argv
    run = the_run(bench)
    code, given = run_code(run)
    table = read_table(run / "hit.dat")
    drawn = drawn_netlist(run.parent.parent, run.parent.name)
    made = datetime.fromtimestamp((run / "hit.dat").stat().st_mtime, timezone.utc)
    which = f"code {code} in place of the committed {read_code(INCLUDE)}" if given else f"committed code {code}"
    draw(table, target, f"Channel at {corner_of(run)}, {which}, discriminator {drawn}, other blocks schematic\n"
                        f"make sim, run of {made:%Y-%m-%d %H:%M} UTC")


if __name__ == "__main__":
    sys.exit(guarded(main, sys.argv[1:]))
