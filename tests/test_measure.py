import math

import numpy as np
import pytest

from swathread import MeasureError
from swathread.loop import main as loop_main, phase_margin
from swathread.noise import enc_fc, jitter_s, rms
from swathread.post import main as post_main
from swathread.pulse import analyse, crossings, edge_ns, find_pulses, is_wrong, kick_mv, switching_ns
from swathread.table import read_table
from swathread.timing import min_step_ns, walk_ns


def write_table(path, names, columns):
    rows = [" ".join(names)] + [" ".join(f"{v:.9e}" for v in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


def run_post(folder, bench, table, capsys, name="hit.dat"):
    names = list(table)
    write_table(folder / name, names, [table[column] for column in names])
    post_main([bench, str(folder)])
    return capsys.readouterr().out


def trapezoid_current(time, start, charge_fc, edge=0.2e-9, top=0.6e-9):
    peak = charge_fc * 1e-15 / (edge + top)
    points_t = [start, start + edge, start + edge + top, start + 2 * edge + top]
    return np.interp(time, points_t, [0, peak, peak, 0], left=0, right=0)


def square(time, rise, fall, high=1.8, edge=0.1e-9):
    up = np.clip((time - rise) / edge, 0, 1)
    down = np.clip((time - fall) / edge, 0, 1)
    return high * (up - down)


# crossings

def test_crossing_of_a_ramp_is_interpolated():
    time = np.linspace(0, 10e-9, 11)
    ramp = time / 10e-9
    assert crossings(time, ramp, 0.35, rising=True) == pytest.approx([3.5e-9])
    assert crossings(time, ramp, 0.35, rising=False).size == 0


def test_crossing_directions_are_not_swapped():
    time = np.linspace(0, 10e-9, 1001)
    pulse = square(time, 2e-9, 6e-9)
    assert crossings(time, pulse, 0.9, rising=True)[0] == pytest.approx(2.05e-9, abs=1e-12)
    assert crossings(time, pulse, 0.9, rising=False)[0] == pytest.approx(6.05e-9, abs=1e-12)


def test_crossing_rejects_time_going_back():
    with pytest.raises(MeasureError):
        crossings([0, 2, 1], [0, 1, 2], 0.5, rising=True)


# table reading

def test_table_reads_names_and_complex_columns(tmp_path):
    path = tmp_path / "loop.dat"
    path.write_text(" frequency v(t) v(t)\n 1 2 3\n 10 4 5\n")
    table = read_table(path)
    assert list(table) == ["frequency", "v(t)", "v(t).imag"]
    assert table["v(t).imag"].tolist() == [3, 5]


@pytest.mark.parametrize("text", [
    "",
    "time v(hit)\n",
    "time v(hit)\n0 0\n1 x\n",
    "time v(hit)\n0 0\n1 1 1\n",
    "time v(hit)\n0 0\n1 nan\n",
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "hit.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.dat")


# pulses and hits

def test_edge_times_of_unequal_ramps():
    time = np.linspace(0, 100e-9, 10001)
    hit = np.interp(time, [0, 10e-9, 12e-9, 50e-9, 55e-9], [0, 0, 1.8, 1.8, 0])
    assert edge_ns(time, hit, 0.18, 1.62, True, 0) == pytest.approx(1.6, abs=1e-3)
    assert edge_ns(time, hit, 0.18, 1.62, False, 0) == pytest.approx(4.0, abs=1e-3)


def test_edge_without_a_transition_fails():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError):
        edge_ns(time, 0 * time, 0.18, 1.62, True, 0)


def test_pulse_charge_is_found():
    time = np.linspace(0, 100e-9, 100001)
    current = trapezoid_current(time, 10e-9, 72) + trapezoid_current(time, 60e-9, 480)
    pulses = find_pulses(time, current)
    assert [p[2] for p in pulses] == pytest.approx([72, 480], rel=1e-3)
    assert pulses[0][0] == pytest.approx(10e-9, abs=0.01e-9)


def channel_table(hits, charges, starts, end=400e-9):
    time = np.linspace(0, end, 40001)
    current = sum(trapezoid_current(time, s, q) for s, q in zip(starts, charges))
    hit = sum(square(time, rise, fall) for rise, fall in hits) if hits else 0 * time
    din = 0.9 - sum(np.interp(time, [s, s + 2e-9, s + 20e-9], [0, q * 1e-3, 0], left=0, right=0)
                    for s, q in zip(starts, charges))
    return {"time": time, "i(vpix)": -current, "v(hit)": hit,
            "v(vdd)": 1.8 + 0 * time, "din": din}


def test_delay_width_and_peak_of_one_hit():
    table = channel_table([(13e-9, 33e-9)], [72], [10e-9])
    (pulse,) = analyse(table)
    assert pulse.rises == pulse.falls == 1
    assert pulse.delay_ns == pytest.approx(3.05, abs=0.01)
    assert pulse.width_ns == pytest.approx(20.0, abs=0.01)
    assert pulse.peak_mv == pytest.approx(72, rel=1e-3)
    assert not is_wrong(pulse, 48)


def test_wrong_pulses_are_counted():
    starts, charges = [10e-9, 110e-9, 210e-9, 310e-9], [24, 72, 240, 480]
    hits = [(15e-9, 20e-9), (213e-9, 230e-9), (235e-9, 240e-9), (313e-9, 330e-9)]
    pulses = analyse(channel_table(hits, charges, starts))
    assert [is_wrong(p, 48) for p in pulses] == [True, True, True, False]


def test_hit_stuck_high_is_wrong():
    pulses = analyse(channel_table([(13e-9, 500e-9)], [72, 24], [10e-9, 110e-9]))
    assert [p.rises for p in pulses] == [1, 0]
    assert is_wrong(pulses[0], 48) and is_wrong(pulses[1], 48)


# discriminator delay, release and threshold kick

def ramp_at(time, middle, duration, rising, high=1.8):
    """A linear edge whose midpoint lies at the given time."""
    share = np.clip((time - middle) / duration + 0.5, 0, 1)
    return high * (share if rising else 1 - share)


def comparison(rise, fall, depth=0.1):
    """DIN down from 0.9 V by depth over 10 to 20 ns and back by 60 ns, VTH at 0.87 V, HIT edges at VDD/2."""
    time = np.linspace(0, 100e-9, 10001)
    din = 0.9 - depth * np.interp(time, [10e-9, 20e-9, 60e-9], [0, 1, 0], left=0, right=0)
    vth = 0.87 + 0 * time
    hit = ramp_at(time, rise, 0.2e-9, True) * (time < 0.5 * (rise + fall)) \
        + ramp_at(time, fall, 0.4e-9, False) * (time >= 0.5 * (rise + fall))
    return time, din, vth, hit


def test_delay_and_release_of_a_slow_pulse():
    # DIN reaches VTH at 13 ns and VTH + 5 mV on the way back at 50 ns
    time, din, vth, hit = comparison(15.5e-9, 55e-9)
    delay, release = switching_ns(time, din, vth, hit, 0.9, 5e-3, (5e-9, 100e-9))
    assert delay == pytest.approx(2.5, abs=1e-3)
    assert release == pytest.approx(5.0, abs=1e-3)


def test_hit_falling_before_din_releases_gives_a_negative_lag():
    time, din, vth, hit = comparison(15.5e-9, 47e-9)
    _delay, release = switching_ns(time, din, vth, hit, 0.9, 5e-3, (5e-9, 100e-9))
    assert release == pytest.approx(-3.0, abs=1e-3)


def test_hit_rising_before_din_crosses_gives_a_negative_delay():
    time, din, vth, hit = comparison(12e-9, 55e-9)
    delay, _release = switching_ns(time, din, vth, hit, 0.9, 5e-3, (5e-9, 100e-9))
    assert delay == pytest.approx(-1.0, abs=1e-3)


def test_release_is_counted_from_vth_plus_the_hysteresis():
    time, din, vth, hit = comparison(15.5e-9, 55e-9)
    # VTH itself is reached at 48 ns on the way back, 2 mV below the 5 mV point
    assert switching_ns(time, din, vth, hit, 0.9, 0.0, (5e-9, 100e-9))[1] == pytest.approx(7.0, abs=1e-3)
    assert switching_ns(time, din, vth, hit, 0.9, 10e-3, (5e-9, 100e-9))[1] == pytest.approx(3.0, abs=1e-3)


def test_delay_runs_from_the_last_of_two_crossings_before_hit_rises():
    # DIN falls through VTH at 11.125 ns, back over it at 12.25 ns, through again at 13.25 ns,
    # and past VTH + 5 mV at 50 ns on the way back
    time = np.linspace(0, 100e-9, 10001)
    din = np.interp(time, np.array([0, 10, 11.5, 12, 12.5, 13, 14, 20, 60, 100]) * 1e-9,
                    [0.9, 0.9, 0.86, 0.86, 0.88, 0.88, 0.84, 0.8, 0.9, 0.9])
    vth = 0.87 + 0 * time
    hit = ramp_at(time, 15.5e-9, 0.2e-9, True) * (time < 35e-9) + ramp_at(time, 55e-9, 0.4e-9, False) * (time >= 35e-9)
    delay, release = switching_ns(time, din, vth, hit, 0.9, 5e-3, (5e-9, 100e-9))
    assert delay == pytest.approx(2.25, abs=1e-3)
    assert release == pytest.approx(5.0, abs=1e-3)


@pytest.mark.parametrize("broken", ["din above vth", "hit stays low", "hit stays high", "din stays low", "window ends early"])
def test_switching_without_a_crossing_fails(broken):
    time, din, vth, hit = comparison(15.5e-9, 55e-9)
    window = (5e-9, 100e-9)
    if broken == "din above vth":
        din = 0.9 - 0.02 * (din < 0.9)
    elif broken == "hit stays low":
        hit = 0 * time
    elif broken == "hit stays high":
        hit = ramp_at(time, 15.5e-9, 0.2e-9, True)
    elif broken == "din stays low":
        din = np.minimum(din, 0.85 + 0 * time) * (time > 13e-9) + din * (time <= 13e-9)
    elif broken == "window ends early":
        window = (5e-9, 52e-9)
    with pytest.raises(MeasureError):
        switching_ns(time, din, vth, hit, 0.9, 5e-3, window)


@pytest.mark.parametrize("bump, dip, expected", [(2e-3, -3e-3, -3.0), (4e-3, -3e-3, 4.0)])
def test_kick_is_the_largest_excursion_of_either_sign(bump, dip, expected):
    time = np.linspace(0, 100e-9, 10001)
    vth = 0.871 + bump * np.interp(time, [20e-9, 22e-9, 24e-9], [0, 1, 0], left=0, right=0) \
        + dip * np.interp(time, [40e-9, 42e-9, 44e-9], [0, 1, 0], left=0, right=0) \
        - 9e-3 * np.interp(time, [80e-9, 82e-9, 84e-9], [0, 1, 0], left=0, right=0)
    assert kick_mv(time, vth, (10e-9, 70e-9)) == pytest.approx(expected, abs=1e-9)


def test_kick_is_taken_against_the_value_at_the_start():
    time = np.linspace(0, 100e-9, 10001)
    vth = 0.870 + 2e-3 * (time > 30e-9)
    assert kick_mv(time, vth, (10e-9, 70e-9)) == pytest.approx(2.0, abs=1e-9)
    assert kick_mv(time, vth, (40e-9, 70e-9)) == pytest.approx(0.0, abs=1e-9)


def test_kick_of_an_empty_window_fails():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasureError):
        kick_mv(time, 0.87 + 0 * time, (50.1e-9, 50.5e-9))


# walk and width steps

@pytest.mark.parametrize("delays", [[3.0, 1.2], [1.2, 3.0], [2.0, 3.0, 1.2]])
def test_walk_is_latest_minus_earliest(delays):
    assert walk_ns(delays) == pytest.approx(1.8)


def test_walk_without_an_edge_fails():
    with pytest.raises(MeasureError):
        walk_ns([2.0, None])


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0], [2, 0, 3, 1]])
def test_least_width_step_in_any_order(order):
    charges, widths = [72, 120, 240, 480], [10.0, 11.5, 12.0, 14.0]
    picked = [charges[i] for i in order], [widths[i] for i in order]
    assert min_step_ns(*picked) == pytest.approx(0.5)


def test_falling_width_gives_negative_step():
    assert min_step_ns([72, 240, 480], [10.0, 12.0, 11.0]) == pytest.approx(-1.0)


# noise, ENC and jitter

def test_rms_of_white_noise():
    frequency = np.linspace(1e3, 1e8 + 1e3, 1001)
    assert rms(frequency, np.full(frequency.size, 1e-8)) == pytest.approx(1e-4, rel=1e-6)


def test_rms_of_a_first_order_spectrum():
    corner = 1e6
    frequency = np.logspace(0, 12, 20001)
    density = 1e-8 / np.sqrt(1 + (frequency / corner) ** 2)
    assert rms(frequency, density) == pytest.approx(1e-8 * math.sqrt(math.pi / 2 * corner), rel=1e-3)


def test_enc_scales_with_noise_over_gain():
    assert enc_fc(0.5, 72.0, 72) == pytest.approx(0.5)
    assert enc_fc(0.5, 144.0, 72) == pytest.approx(0.25)


def test_jitter_of_an_analytic_pulse():
    tau, amplitude, base = 5e-9, 0.072, 0.9
    time = np.linspace(0, 40e-9, 400001)
    signal = base - amplitude * (time / tau) * np.exp(1 - time / tau)
    t_cross = 2e-9
    threshold = base - amplitude * (t_cross / tau) * math.exp(1 - t_cross / tau)
    slope = amplitude / tau * math.exp(1 - t_cross / tau) * (1 - t_cross / tau)
    assert jitter_s(1e-3, time, signal, threshold) == pytest.approx(1e-3 / slope, rel=1e-3)


def test_jitter_without_a_crossing_fails():
    time = np.linspace(0, 1e-8, 100)
    with pytest.raises(MeasureError):
        jitter_s(1e-3, time, 0.9 + 0 * time, 0.85)


# phase margin

def two_pole(frequency, gain, pole1, pole2):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def unity_crossing(gain, pole1, pole2, low, high):
    """Frequency where the two-pole gain falls through 1, by bisection, and the margin there."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(np.array([middle]), gain, pole1, pole2)[0]) > 1:
            low = middle
        else:
            high = middle
    return low, 180 - math.degrees(math.atan(low / pole1) + math.atan(low / pole2))


def test_phase_margin_of_two_poles():
    frequency = np.logspace(3, 11, 1601)
    gain, pole1, pole2 = 100.0, 1e6, 200e6
    low, expected = unity_crossing(gain, pole1, pole2, 1e6, 1e10)
    margin, found = phase_margin(frequency, two_pole(frequency, gain, pole1, pole2))
    assert margin == pytest.approx(expected, abs=0.5)
    assert found == pytest.approx(low, rel=0.01)
    assert 50 < margin < 70


@pytest.mark.parametrize("gain, pole2", [(300.0, 10e6), (1000.0, 30e6)])
def test_phase_margin_on_a_coarse_grid(gain, pole2):
    # ten points a decade, so that reading one point late moves the margin by about a degree
    frequency = np.logspace(3, 11, 81)
    pole1 = 100e3
    low, expected = unity_crossing(gain, pole1, pole2, 1e3, 1e11)
    margin, found = phase_margin(frequency, two_pole(frequency, gain, pole1, pole2))
    assert margin == pytest.approx(expected, abs=0.1)
    assert found == pytest.approx(low, rel=3e-3)


def test_phase_margin_of_one_pole_is_ninety():
    frequency = np.logspace(3, 11, 801)
    margin, _ = phase_margin(frequency, two_pole(frequency, 1000.0, 1e6, 1e15))
    assert margin == pytest.approx(90, abs=0.5)


@pytest.mark.parametrize("gain", [-100.0, 0.5])
def test_phase_margin_refuses_a_loop_without_gain(gain):
    frequency = np.logspace(3, 11, 801)
    with pytest.raises(MeasureError):
        phase_margin(frequency, two_pole(frequency, gain, 1e6, 1e9))


def test_phase_margin_needs_a_crossing():
    frequency = np.logspace(3, 6, 301)
    with pytest.raises(MeasureError):
        phase_margin(frequency, two_pole(frequency, 1e6, 1e9, 1e10))


# command line

def test_loop_command_prints_the_margin(tmp_path, capsys):
    frequency = np.logspace(3, 11, 801)
    gain = two_pole(frequency, 1000.0, 1e6, 1e15)
    write_table(tmp_path / "loop.dat", ["frequency", "v(t)", "v(t)"],
                [frequency, gain.real, gain.imag])
    loop_main([str(tmp_path)])
    assert "pm_deg = 90." in capsys.readouterr().out


def test_post_command_without_its_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        post_main(["channel", str(tmp_path)])


def channel_bench(hits):
    """The channel bench's four pulses, with DIN 1 mV/fC below 0.9 V and VTH at 0.87 V with two kicks a pulse.

    DIN falls through VTH 0.833, 0.25 and 0.125 ns after the 72, 240 and 480 fC
    pulses start, and rises back past VTH + 5 mV 13.75, 18.125 and 19.0625 ns after.
    """
    starts, charges = [10e-9, 110e-9, 210e-9, 310e-9], [24, 72, 240, 480]
    table = channel_table([], charges, starts)
    time = table["time"]
    hit = 0 * time
    for (rise, rise_ns), (fall, fall_ns) in hits:
        hit += ramp_at(time, rise, rise_ns * 1.25e-9, True) - ramp_at(time, fall, fall_ns * 1.25e-9, True)
    table["v(hit)"] = hit
    kicks = {110e-9: (1.5e-3, -0.5e-3), 210e-9: (0.5e-3, -0.5e-3), 310e-9: (1.0e-3, -2.5e-3)}
    vth = 0.87 + 0 * time
    for start, (up, down) in kicks.items():
        vth += up * np.interp(time, start + np.array([6e-9, 7e-9, 8e-9]), [0, 1, 0], left=0, right=0)
        vth += down * np.interp(time, start + np.array([30e-9, 31e-9, 32e-9]), [0, 1, 0], left=0, right=0)
    table["vth"] = vth
    table["headroom"] = 0.5 - 0.1 * np.exp(-((time - 315e-9) / 5e-9) ** 2)
    return table


# HIT edges as (VDD/2 time, 10 to 90 % time in ns): 72 fC delay 3 ns and release 5 ns,
# 240 fC rising in 0.8 ns and falling in 2 ns, 480 fC delay 2 ns and release -1.5 ns
CHANNEL_HITS = [((110.8333333e-9 + 3e-9, 0.1), (123.75e-9 + 5e-9, 0.1)),
                ((213.5e-9, 0.8), (236.25e-9, 2.0)),
                ((310.125e-9 + 2e-9, 0.1), (329.0625e-9 - 1.5e-9, 0.1))]


def test_post_command_gives_every_channel_figure(tmp_path, capsys):
    out = run_post(tmp_path, "channel", channel_bench(CHANNEL_HITS), capsys)
    found = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}
    assert found["wrong"] == 0
    assert found["gain_mv_fc"] == pytest.approx(1.0, abs=1e-4)
    assert found["headroom_min_mv"] == pytest.approx(400.0, abs=0.1)
    assert found["hit_rise_ns"] == pytest.approx(0.8, abs=2e-3)
    assert found["hit_fall_ns"] == pytest.approx(2.0, abs=2e-3)
    assert found["disc_delay_72_ns"] == pytest.approx(3.0, abs=2e-3)
    assert found["disc_delay_480_ns"] == pytest.approx(2.0, abs=2e-3)
    assert found["release_72_ns"] == pytest.approx(5.0, abs=2e-3)
    assert found["release_480_ns"] == pytest.approx(-1.5, abs=2e-3)
    assert found["vth_kick_72_mv"] == pytest.approx(1.5, abs=0.01)
    assert found["vth_kick_480_mv"] == pytest.approx(-2.5, abs=0.01)


def test_channel_gain_is_taken_at_72_fc_where_din_is_not_linear_in_charge(tmp_path, capsys):
    # DIN falls by q (1 - q / 2000) mV, so the gain is 0.964 mV/fC at 72 fC and 0.76 mV/fC at 480 fC
    table = channel_bench(CHANNEL_HITS)
    time = table["time"]
    table["din"] = 0.9 - sum(q * (1 - q / 2000) * 1e-3 * np.interp(time, [s, s + 2e-9, s + 20e-9], [0, 1, 0], left=0, right=0)
                             for s, q in zip([10e-9, 110e-9, 210e-9, 310e-9], [24, 72, 240, 480]))
    out = run_post(tmp_path, "channel", table, capsys)
    assert "gain_mv_fc = 0.9640\n" in out
    assert "wrong = 0\n" in out


def test_post_command_without_vth_fails(tmp_path, capsys):
    table = channel_bench(CHANNEL_HITS)
    del table["vth"]
    with pytest.raises(MeasureError, match="vth"):
        run_post(tmp_path, "channel", table, capsys)


def test_post_command_fails_when_hit_never_falls_after_480_fc(tmp_path, capsys):
    hits = CHANNEL_HITS[:2] + [((312.125e-9, 0.1), (500e-9, 0.1))]
    with pytest.raises(MeasureError, match="HIT"):
        run_post(tmp_path, "channel", channel_bench(hits), capsys)


def test_recovery_counts_a_second_pulse_lost_under_a_long_first_hit(tmp_path, capsys):
    table = channel_table([(13e-9, 90e-9)], [480, 72], [10e-9, 40e-9], end=200e-9)
    out = run_post(tmp_path, "recovery", table, capsys)
    assert "hits_second = 0" in out
    assert "width_first_ns" not in out


def test_recovery_prints_the_first_width_when_hit_falls(tmp_path, capsys):
    table = channel_table([(13e-9, 30e-9), (43e-9, 50e-9)], [480, 72], [10e-9, 40e-9], end=200e-9)
    out = run_post(tmp_path, "recovery", table, capsys)
    assert "hits_second = 1" in out
    assert "width_first_ns = 17.000" in out


def test_noise_command_with_one_72_fc_pulse(tmp_path, capsys):
    frequency = np.logspace(3, 9, 601)
    write_table(tmp_path / "noise.dat", ["frequency", "onoise_spectrum"], [frequency, 1e-8 + 0 * frequency])
    table = channel_table([(13e-9, 23e-9)], [72], [10e-9], end=100e-9)
    table["vth"] = 0.87 + 0 * table["time"]
    names = list(table)
    write_table(tmp_path / "pulse.dat", names, [table[name] for name in names])
    post_main(["noise", str(tmp_path)])
    out = capsys.readouterr().out
    # 10 nV/rtHz over 1 kHz to 1 GHz is 316.2 uV, over 1 mV/fC, and DIN falls through VTH at 36 mV/ns
    assert "noise_uv = 316.2\n" in out
    assert "gain_mv_fc = 1.0000\n" in out
    assert "enc_fc = 0.3162\n" in out
    assert "jitter_ps = 8.78\n" in out


# threshold code

def test_code_is_the_highest_that_fires():
    from swathread.threshold import choose
    hits = {code: int(code <= 19) for code in range(32)}
    assert choose(hits) == 19


@pytest.mark.parametrize("firing", [set(), {0, 1, 2, 5}])
def test_code_scan_without_a_clean_edge_fails(firing):
    from swathread.threshold import choose
    with pytest.raises(MeasureError):
        choose({code: int(code in firing) for code in range(32)})
