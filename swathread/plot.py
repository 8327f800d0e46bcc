"""Plot of DIN and HIT from a channel run: python3 -m swathread.plot HIT_DAT PNG"""
import sys
from datetime import datetime, timezone
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from swathread.cli import guarded
from swathread.results import drawn_netlist
from swathread.table import column, read_table


def main(argv):
    source, target = argv
    table = read_table(source)
    run = Path(source).parent
    drawn = drawn_netlist(run.parent.parent, run.parent.name)
    time = column(table, "time") * 1e6

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 3.6), dpi=100)
    upper.plot(time, column(table, "din"), label="DIN")
    upper.plot(time, column(table, "vth"), label="VTH", linestyle="--")
    upper.set_ylabel("V")
    upper.legend(loc="lower right", fontsize=8)
    lower.plot(time, column(table, "v(hit)"), color="tab:red", label="HIT")
    lower.set_ylabel("V")
    lower.set_xlabel("time (us)")
    lower.legend(loc="upper right", fontsize=8)
    made = datetime.fromtimestamp(Path(source).stat().st_mtime, timezone.utc)
    upper.set_title(f"24, 72, 240 and 480 fC at tt, discriminator {drawn}, other blocks schematic\n"
                    f"make sim, run of {made:%Y-%m-%d %H:%M} UTC", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    sys.exit(guarded(main, sys.argv[1:]))
