import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


def write_table(path, columns):
    path.write_text(" ".join(columns) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row)
                                                        for row in zip(*columns.values())) + "\n")


def run_post(bench, folder):
    done = subprocess.run([sys.executable, "-m", "swathread.post", bench, str(folder)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = value
    return done, figures


def failed(done):
    assert done.returncode == 1
    assert done.stderr.startswith("measurement failed: ")
    assert " = " not in done.stdout


def trace(end, pulses, gain=1.0, step=0.05e-9):
    """Pixel current, DIN, HIT and VDD for pulses given as (start, charge in fC, HIT rise, HIT fall).

    Each pulse is 0.2 ns edges and a 0.6 ns top. DIN falls by gain times the charge
    in mV over 2 ns and comes back over 30 ns. HIT edges take 0.1 ns, so each
    crosses VDD/2 0.05 ns after the time given; None leaves that edge out.
    """
    time = np.arange(0, end + step / 2, step)
    current = np.zeros_like(time)
    din = np.full_like(time, 0.9)
    hit = np.zeros_like(time)
    for start, charge, rise, fall in pulses:
        top = charge * 1e-15 / 0.8e-9
        current += np.interp(time, start + np.array([0, 0.2e-9, 0.8e-9, 1e-9]), [0, top, top, 0], left=0, right=0)
        din -= gain * charge * 1e-3 * np.interp(time, start + np.array([0, 2e-9, 32e-9]), [0, 1, 0], left=0, right=0)
        if rise is not None:
            hit += 1.8 * np.clip((time - rise) / 0.1e-9, 0, 1)
        if fall is not None:
            hit -= 1.8 * np.clip((time - fall) / 0.1e-9, 0, 1)
    return {"time": time, "i(vpix)": -current, "v(hit)": hit, "v(vdd)": np.full_like(time, 1.8), "din": din}


def garble(path):
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


# yield: 24 fC at 20 ns, then 72 fC at 320 ns

def yield_run(folder, fires_24=False, fires_72=True, gain=0.9):
    pulses = [(20e-9, 24, 24e-9 if fires_24 else None, 30e-9 if fires_24 else None),
              (320e-9, 72, 323e-9 if fires_72 else None, 330e-9 if fires_72 else None)]
    write_table(folder / "hit.dat", trace(420e-9, pulses, gain))


def test_yield_counts_each_pulse_and_takes_the_72_fc_peak_and_delay(tmp_path):
    yield_run(tmp_path)
    done, figures = run_post("yield", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures == {"hits_24": "0", "hits_72": "1", "peak_72_mv": "64.800", "delay_72_ns": "3.050"}


def test_yield_of_a_24_fc_pulse_that_fires_and_a_72_fc_pulse_that_does_not(tmp_path):
    yield_run(tmp_path, fires_24=True, fires_72=False, gain=1.1)
    done, figures = run_post("yield", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures == {"hits_24": "1", "hits_72": "0", "peak_72_mv": "79.200"}


@pytest.mark.parametrize("damage", ["missing", "garbled", "one pulse"])
def test_yield_of_a_damaged_run_fails(tmp_path, damage):
    yield_run(tmp_path)
    if damage == "missing":
        (tmp_path / "hit.dat").unlink()
    elif damage == "garbled":
        garble(tmp_path / "hit.dat")
    else:
        write_table(tmp_path / "hit.dat", trace(420e-9, [(320e-9, 72, 323e-9, 330e-9)]))
    failed(run_post("yield", tmp_path)[0])


# code ends: 24 fC at 20 ns, then 480 fC at 120 ns, in 220 ns

ENDS = {
    "clean": ([None, None], [123e-9, 140e-9], "0"),
    "stuck after 480 fC": ([None, None], [123e-9, None], "1"),
    "stuck from 24 fC": ([24e-9, None], [None, None], "2"),
    "twice on 480 fC": ([None, None], [123e-9, 130e-9, 131e-9, 140e-9], "1"),
}


@pytest.mark.parametrize("case", ENDS)
def test_ends_counts_pulses_that_leave_hit_high_or_fire_twice(tmp_path, case):
    small, large, stuck = ENDS[case]
    pulses = [(20e-9, 24, *small), (120e-9, 480, *large[:2])]
    columns = trace(220e-9, pulses)
    if len(large) == 4:
        extra = trace(220e-9, [(120e-9, 0, *large[2:])])
        columns["v(hit)"] = columns["v(hit)"] + extra["v(hit)"]
    write_table(tmp_path / "hit.dat", columns)
    done, figures = run_post("ends", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures == {"stuck": stuck}


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_ends_of_a_damaged_run_fails(tmp_path, damage):
    write_table(tmp_path / "hit.dat", trace(220e-9, [(20e-9, 24, None, None), (120e-9, 480, 123e-9, 140e-9)]))
    if damage == "missing":
        (tmp_path / "hit.dat").unlink()
    else:
        garble(tmp_path / "hit.dat")
    failed(run_post("ends", tmp_path)[0])


# walk and tot: one file a charge, each pulse at 20 ns in an 80 ns run

def per_charge(folder, edges):
    for charge, (rise, fall) in edges.items():
        write_table(folder / f"hit_{charge}f.dat", trace(80e-9, [(20e-9, charge, rise, fall)]))


def test_walk_is_the_spread_of_the_delays(tmp_path):
    per_charge(tmp_path, {72: (24e-9, 30e-9), 480: (21.5e-9, 36e-9)})
    done, figures = run_post("walk", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures == {"delay_72_ns": "4.050", "delay_480_ns": "1.550", "walk_ns": "2.500"}


def test_tot_gives_each_width_and_the_least_step(tmp_path):
    per_charge(tmp_path, {72: (24e-9, 30e-9), 240: (22e-9, 34.5e-9), 480: (21.5e-9, 36.5e-9)})
    done, figures = run_post("tot", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures == {"width_72_ns": "6.000", "width_240_ns": "12.500", "width_480_ns": "15.000",
                       "min_step_ns": "2.5000"}


def test_tot_of_a_width_that_falls_gives_a_negative_step(tmp_path):
    per_charge(tmp_path, {72: (24e-9, 30e-9), 240: (22e-9, 37e-9), 480: (21.5e-9, 35.5e-9)})
    done, figures = run_post("tot", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["min_step_ns"] == "-1.0000"


@pytest.mark.parametrize("bench", ["walk", "tot"])
@pytest.mark.parametrize("damage", ["no files", "garbled", "no fall"])
def test_walk_and_tot_of_a_damaged_run_fail(tmp_path, bench, damage):
    per_charge(tmp_path, {72: (24e-9, 30e-9), 480: (21.5e-9, 36e-9)})
    if damage == "no files":
        for path in tmp_path.glob("hit_*.dat"):
            path.unlink()
    elif damage == "garbled":
        garble(tmp_path / "hit_480f.dat")
    else:
        per_charge(tmp_path, {480: (21.5e-9, None)})
    done = run_post(bench, tmp_path)[0]
    if bench == "walk" and damage == "no fall":
        assert done.returncode == 0
    else:
        failed(done)


# threshold scan at one code: one 48 fC pulse

def test_scurve_counts_the_hits_and_takes_the_peak(tmp_path):
    write_table(tmp_path / "hit.dat", trace(80e-9, [(20e-9, 48, 25e-9, 29e-9)], gain=1.1))
    done, figures = run_post("scurve", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures == {"hits": "1", "peak_mv": "52.800"}


def test_scurve_of_a_pulse_that_does_not_fire(tmp_path):
    write_table(tmp_path / "hit.dat", trace(80e-9, [(20e-9, 48, None, None)], gain=0.9))
    done, figures = run_post("scurve", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures == {"hits": "0", "peak_mv": "43.200"}


@pytest.mark.parametrize("damage", ["missing", "garbled", "two pulses"])
def test_scurve_of_a_damaged_run_fails(tmp_path, damage):
    write_table(tmp_path / "hit.dat", trace(80e-9, [(20e-9, 48, 25e-9, 29e-9)]))
    if damage == "missing":
        (tmp_path / "hit.dat").unlink()
    elif damage == "garbled":
        garble(tmp_path / "hit.dat")
    else:
        write_table(tmp_path / "hit.dat", trace(80e-9, [(20e-9, 48, 25e-9, 29e-9), (50e-9, 48, None, None)]))
    failed(run_post("scurve", tmp_path)[0])
