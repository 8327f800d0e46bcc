import sys

import numpy as np

from swathread import MeasureError
from swathread.table import sweep


def phase_margin(frequency, loop_gain):
    """Phase margin of a return ratio T, large and positive at low frequency.

    The phase is unwrapped from the lowest frequency, and the margin is taken at
    the first frequency where |T| falls through 1.
    """
    frequency, loop_gain = sweep(frequency, loop_gain, "loop gain", complex)

    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at the lowest frequency is not above 1")
    if loop_gain[0].real <= 0:
        raise MeasureError("loop gain is not positive at low frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls to 1 in the swept band")

    k = below[0]
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    x0, x1 = np.log10(frequency[k - 1]), np.log10(frequency[k])
    y0, y1 = np.log10(magnitude[k - 1]), np.log10(magnitude[k])
    fraction = y0 / (y0 - y1)
    crossing_phase = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    crossover = 10 ** (x0 + fraction * (x1 - x0))
    return 180.0 + crossing_phase, crossover


def main(argv):
    from swathread.cli import run_folder
    from swathread.table import column, read_table

    table = read_table(run_folder(argv) / "loop.dat")
    names = [name for name in table if name not in ("frequency",) and not name.endswith(".imag")]
    if len(names) != 1:
        raise MeasureError(f"loop.dat must hold one complex vector, has {names}")
    gain = column(table, names[0]) + 1j * column(table, names[0] + ".imag")
    margin, crossover = phase_margin(column(table, "frequency"), gain)
    print(f"pm_deg = {margin:.2f}")
    print(f"crossover_mhz = {crossover / 1e6:.1f}")


if __name__ == "__main__":
    from swathread.cli import guarded
    sys.exit(guarded(main, sys.argv[1:]))
