from dataclasses import dataclass

import numpy as np

from swathread import MeasureError
from swathread.table import column


def crossings(time, value, level, rising):
    """Times where value crosses level upwards (rising) or downwards, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.size < 2 or time.size != value.size:
        raise MeasureError("waveform needs two or more points of equal length")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not increasing")

    above = value >= 0
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (t1 - t0) * (-v0) / (v1 - v0)


def edge_ns(time, value, low, high, rising, after):
    """10-90 style transition time in ns: from the first crossing of one level after a time to the next crossing of the other."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    first, second = (low, high) if rising else (high, low)
    start = crossings(time, value, first, rising)
    start = start[start >= after]
    if not start.size:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {first:g} after {after:g} s")
    end = crossings(time, value, second, rising)
    end = end[end > start[0]]
    if not end.size:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {second:g} after {start[0]:g} s")
    return (end[0] - start[0]) * 1e9


def crossing_after(time, value, level, rising, after, before, what="waveform"):
    """First crossing of a level in one direction between two times, in s."""
    found = crossings(time, value, level, rising)
    found = found[(found >= after) & (found < before)]
    if not found.size:
        raise MeasureError(f"{what} does not {'rise' if rising else 'fall'} through {level:g} "
                           f"between {after:g} s and {before:g} s")
    return float(found[0])


def switching_ns(time, din, vth, hit, half, hysteresis, window):
    """Discriminator delay and release lag of one pulse, in ns.

    The delay runs from DIN falling through VTH to the first rise of HIT through
    half the supply. Where DIN falls through VTH more than once before that rise,
    the last of those crossings counts, and where HIT rises first, the delay is
    negative. The release lag runs from DIN rising back past VTH plus the
    hysteresis to the fall of HIT that follows, and is negative where HIT falls first.
    """
    start, end = window
    overdrive = np.asarray(din, dtype=float) - np.asarray(vth, dtype=float)
    rise = crossing_after(time, hit, half, True, start, end, "HIT")
    falls = crossings(time, overdrive, 0.0, rising=False)
    before = falls[(falls >= start) & (falls < rise)]
    trip = float(before[-1]) if before.size else crossing_after(time, overdrive, 0.0, False, start, end, "DIN - VTH")
    back = crossing_after(time, overdrive, hysteresis, True, trip, end, "DIN - VTH")
    fall = crossing_after(time, hit, half, False, rise, end, "HIT")
    return (rise - trip) * 1e9, (fall - back) * 1e9


def kick_mv(time, value, window):
    """Largest excursion over a window, either sign, against the value at its start, in mV."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    start, end = window
    inside = (time >= start) & (time < end)
    if time.size != value.size or np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples between {start:g} s and {end:g} s")
    excursion = value[inside] - np.interp(start, time, value)
    return float(excursion[np.argmax(np.abs(excursion))]) * 1e3


@dataclass
class Pulse:
    start: float
    charge_fc: float
    rises: int
    falls: int
    high_at_start: bool
    delay_ns: float | None
    width_ns: float | None
    peak_mv: float | None
    window: tuple


def find_pulses(time, current, gap=20e-9):
    """Input pulses of the pixel current as (start, stop, charge in fC).

    Pulses are told apart above 1 % of the largest peak, then widened to where
    the current returns to zero, so a small pulse keeps all of its charge.
    """
    time = np.asarray(time, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    peak = current.max(initial=0.0)
    if peak <= 0:
        raise MeasureError("no input pulse in the pixel current")

    active = current > 0.01 * peak
    index = np.nonzero(active)[0]
    groups = []
    first = previous = index[0]
    for i in index[1:]:
        if time[i] - time[previous] > gap:
            groups.append((first, previous))
            first = i
        previous = i
    groups.append((first, previous))

    pulses = []
    floor = 1e-6 * peak
    for first, last in groups:
        lo, hi = first, last
        while lo > 0 and current[lo - 1] > floor:
            lo -= 1
        while hi < time.size - 1 and current[hi + 1] > floor:
            hi += 1
        lo, hi = max(lo - 1, 0), min(hi + 1, time.size - 1)
        charge = np.trapezoid(current[lo:hi + 1], time[lo:hi + 1])
        pulses.append((time[lo], time[hi], charge * 1e15))
    return pulses


def analyse(table, hit="v(hit)", supply="v(vdd)", current="i(vpix)", din="din"):
    """One record per input pulse, each judged in the window up to the next pulse or the end."""
    time = column(table, "time")
    hit_v = column(table, hit)
    vdd = column(table, supply)
    half = 0.5 * float(np.median(vdd[-max(1, vdd.size // 10):]))
    din_v = table.get(din)

    inputs = find_pulses(time, column(table, current))
    rise_times = crossings(time, hit_v, half, rising=True)
    fall_times = crossings(time, hit_v, half, rising=False)

    records = []
    for number, (start, _stop, charge) in enumerate(inputs):
        end = inputs[number + 1][0] if number + 1 < len(inputs) else time[-1]
        rises = rise_times[(rise_times >= start) & (rise_times < end)]
        falls = fall_times[(fall_times >= start) & (fall_times < end)]
        high = bool(np.interp(start, time, hit_v) > half)

        delay = width = None
        if rises.size:
            delay = (rises[0] - start) * 1e9
            later = falls[falls > rises[0]]
            if later.size:
                width = (later[0] - rises[0]) * 1e9

        peak = None
        if din_v is not None:
            inside = (time >= start) & (time < end)
            baseline = np.interp(start, time, din_v)
            peak = (baseline - din_v[inside].min()) * 1e3

        records.append(Pulse(start, charge, int(rises.size), int(falls.size), high,
                             delay, width, peak, (start, end)))
    return records


def is_wrong(pulse, threshold_fc):
    """A pulse below the threshold must leave HIT low; one above must give exactly one hit."""
    if pulse.high_at_start:
        return True
    if pulse.charge_fc < threshold_fc:
        return pulse.rises != 0 or pulse.falls != 0
    return pulse.rises != 1 or pulse.falls != 1
