"""Figures of the channel benches, from the files that their decks write.

    python3 -m swathread.post BENCH [RUN_FOLDER]
"""
import sys

import numpy as np

from swathread import ConfigError, MeasureError
from swathread.cli import guarded, run_folder
from swathread.noise import enc_fc, jitter_s, rms
from swathread.pulse import analyse, edge_ns, is_wrong, kick_mv, switching_ns
from swathread.table import column, read_table
from swathread.timing import min_step_ns, walk_ns

THRESHOLD_FC = 48.0

# nominal discriminator hysteresis, where DIN is taken to have released it
HYSTERESIS = 5e-3


def show(name, value, digits=3):
    if value is None:
        raise MeasureError(f"{name} has no value")
    print(f"{name} = {value:.{digits}f}")


def nearest(pulses, charge_fc):
    best = min(pulses, key=lambda pulse: abs(pulse.charge_fc - charge_fc))
    if abs(best.charge_fc - charge_fc) > 0.05 * charge_fc:
        raise MeasureError(f"no input pulse of {charge_fc} fC (nearest {best.charge_fc:.1f} fC)")
    return best


def label(pulse):
    return f"{pulse.charge_fc:.0f}"


def channel(folder):
    table = read_table(folder / "hit.dat")
    pulses = analyse(table)
    for pulse in pulses:
        print(f"pulse {label(pulse)} fC: rises {pulse.rises}, falls {pulse.falls}, "
              f"delay {pulse.delay_ns} ns, width {pulse.width_ns} ns, peak {pulse.peak_mv} mV")
        if pulse.delay_ns is not None:
            show(f"delay_{label(pulse)}_ns", pulse.delay_ns)
        if pulse.width_ns is not None:
            show(f"width_{label(pulse)}_ns", pulse.width_ns)
    print(f"wrong = {sum(is_wrong(pulse, THRESHOLD_FC) for pulse in pulses)}")

    # HIT edges at 240 fC, 10 to 90 % of the supply
    middle = nearest(pulses, 240)
    time, hit = column(table, "time"), column(table, "v(hit)")
    supply = float(np.median(column(table, "v(vdd)")))
    show("hit_rise_ns", edge_ns(time, hit, 0.1 * supply, 0.9 * supply, True, middle.start))
    show("hit_fall_ns", edge_ns(time, hit, 0.1 * supply, 0.9 * supply, False, middle.start))

    # discriminator timing and threshold kick at the smallest and largest hits
    din, vth = column(table, "din"), column(table, "vth")
    for charge in (72, 480):
        pulse = nearest(pulses, charge)
        delay, release = switching_ns(time, din, vth, hit, 0.5 * supply, HYSTERESIS, pulse.window)
        show(f"disc_delay_{charge}_ns", delay)
        show(f"release_{charge}_ns", release)
        show(f"vth_kick_{charge}_mv", kick_mv(time, vth, pulse.window), 2)

    strong = nearest(pulses, 72)
    show("gain_mv_fc", strong.peak_mv / strong.charge_fc, 4)
    largest = nearest(pulses, 480)
    headroom = column(table, "headroom")
    inside = (time >= largest.window[0]) & (time < largest.window[1])
    show("headroom_min_mv", 1e3 * headroom[inside].min(), 1)


def yield_(folder):
    pulses = analyse(read_table(folder / "hit.dat"))
    small, strong = nearest(pulses, 24), nearest(pulses, 72)
    if small.high_at_start or strong.high_at_start:
        raise MeasureError("HIT is high before a pulse")
    print(f"hits_24 = {small.rises}")
    print(f"hits_72 = {strong.rises}")
    show("peak_72_mv", strong.peak_mv)
    if strong.delay_ns is not None:
        show("delay_72_ns", strong.delay_ns)


def recovery(folder):
    pulses = analyse(read_table(folder / "hit.dat"))
    if len(pulses) != 2:
        raise MeasureError(f"recovery needs two input pulses, found {len(pulses)}")
    first, second = pulses

    # a second pulse that lands while HIT is still high is lost, so it counts as no hit
    print(f"hits_second = {second.rises}")
    show("peak_second_mv", second.peak_mv)
    if first.width_ns is None:
        print("first pulse: HIT still high when the second pulse arrives, no width")
    else:
        show("width_first_ns", first.width_ns)


def scurve(folder):
    pulses = analyse(read_table(folder / "hit.dat"))
    if len(pulses) != 1:
        raise MeasureError(f"the threshold scan needs one input pulse, found {len(pulses)}")
    print(f"hits = {pulses[0].rises}")
    show("peak_mv", pulses[0].peak_mv)


SCAN_FC = range(30, 73, 2)


def least_firing(charges, hits):
    """Least charge that fires, refused where the scan has no clean edge.

    A charge fires on one rise or more. Every charge above the least one must
    fire too, and the lowest charge must not, or the figure is only a bound.
    """
    pairs = sorted(zip(charges, hits))
    if len(pairs) < 2:
        raise MeasureError("the threshold scan needs two or more charges")
    firing = [charge for charge, count in pairs if count > 0]
    if not firing:
        raise MeasureError(f"no charge up to {pairs[-1][0]:.0f} fC fires")
    least = firing[0]
    if least == pairs[0][0]:
        raise MeasureError(f"the lowest charge, {least:.0f} fC, already fires, so the threshold is below the scan")
    silent = [charge for charge, count in pairs if charge > least and count == 0]
    if silent:
        raise MeasureError(f"fires at {least:.0f} fC but not at {', '.join(f'{q:.0f}' for q in silent)} fC above it")
    return least


def scan(folder):
    missing = [f"hit_{charge}f.dat" for charge in SCAN_FC if not (folder / f"hit_{charge}f.dat").is_file()]
    if missing:
        raise MeasureError(f"{folder}: missing {', '.join(missing)}")
    pulses = per_charge(folder)
    charges = [pulse.charge_fc for pulse in pulses]
    if len(pulses) != len(SCAN_FC) or any(abs(q - expected) > 0.02 * expected for q, expected in zip(charges, SCAN_FC)):
        raise MeasureError(f"input charges {', '.join(f'{q:.1f}' for q in charges)} fC are not the scan's "
                           f"{SCAN_FC[0]} to {SCAN_FC[-1]} fC in {SCAN_FC.step} fC steps")
    print("hits by charge: " + " ".join(f"{label(pulse)}:{pulse.rises}" for pulse in pulses))

    threshold = least_firing(charges, [pulse.rises for pulse in pulses])
    (at_threshold,) = [pulse for pulse in pulses if pulse.charge_fc == threshold]
    gain = pulses[-1].peak_mv / pulses[-1].charge_fc
    show("threshold_fc", threshold, 1)
    show("threshold_mv", at_threshold.peak_mv, 2)
    show("gain_mv_fc", gain, 4)

    # the committed code's level at DIN, read before the first pulse
    table = read_table(folder / f"hit_{SCAN_FC[0]}f.dat")
    time = column(table, "time")
    level = 1e3 * float(np.interp(pulses[0].start, time, column(table, "din") - column(table, "vth")))
    if level <= 0:
        raise MeasureError(f"VTH lies {-level:.2f} mV above DIN at rest, so no code level can be read")
    show("dac_level_mv", level, 2)
    show("dac_level_fc", level / gain, 2)
    show("threshold_excess_fc", threshold - level / gain, 2)


def ends(folder):
    table = read_table(folder / "hit.dat")
    pulses = analyse(table)
    if len(pulses) < 2:
        raise MeasureError(f"the code-end run needs two input pulses, found {len(pulses)}")
    time, hit, vdd = column(table, "time"), column(table, "v(hit)"), column(table, "v(vdd)")
    stuck = 0
    for pulse in pulses:
        at_end = np.interp(pulse.window[1], time, hit) > 0.5 * np.interp(pulse.window[1], time, vdd)
        print(f"pulse {label(pulse)} fC: rises {pulse.rises}, falls {pulse.falls}, high at end {at_end}")
        stuck += int(pulse.high_at_start or at_end or pulse.rises > 1)
    print(f"stuck = {stuck}")


def per_charge(folder):
    files = sorted(folder.glob("hit_*.dat"))
    if not files:
        raise MeasureError(f"{folder}: no hit_*.dat files")
    pulses = []
    for path in files:
        found = analyse(read_table(path))
        if len(found) != 1:
            raise MeasureError(f"{path.name}: {len(found)} input pulses, expected one")
        pulses.append(found[0])
    return sorted(pulses, key=lambda pulse: pulse.charge_fc)


def walk(folder):
    pulses = per_charge(folder)
    for pulse in pulses:
        show(f"delay_{label(pulse)}_ns", pulse.delay_ns)
    show("walk_ns", walk_ns([pulse.delay_ns for pulse in pulses]))


def tot(folder):
    pulses = per_charge(folder)
    for pulse in pulses:
        show(f"width_{label(pulse)}_ns", pulse.width_ns)
    show("width_480_ns", nearest(pulses, 480).width_ns)
    show("min_step_ns", min_step_ns([p.charge_fc for p in pulses], [p.width_ns for p in pulses]), 4)


def noise(folder):
    spectrum = read_table(folder / "noise.dat")
    noise_rms = rms(column(spectrum, "frequency"), column(spectrum, "onoise_spectrum"))
    show("noise_uv", noise_rms * 1e6, 1)

    table = read_table(folder / "pulse.dat")
    pulses = analyse(table)
    strong = nearest(pulses, 72)
    show("gain_mv_fc", strong.peak_mv / strong.charge_fc, 4)
    show("enc_fc", enc_fc(noise_rms * 1e3, strong.peak_mv, strong.charge_fc), 4)

    time = column(table, "time")
    threshold = float(column(table, "vth").mean())
    jitter = jitter_s(noise_rms, time, column(table, "din"), threshold)
    show("jitter_ps", jitter * 1e12, 2)


BENCHES = {"channel": channel, "yield": yield_, "recovery": recovery,
           "walk": walk, "tot": tot, "noise": noise, "scurve": scurve, "ends": ends, "scan": scan}


def main(argv):
    if not argv or argv[0] not in BENCHES:
        raise ConfigError(f"first argument must be one of {', '.join(BENCHES)}")
    BENCHES[argv[0]](run_folder(argv[1:]))


if __name__ == "__main__":
    sys.exit(guarded(main, sys.argv[1:]))
