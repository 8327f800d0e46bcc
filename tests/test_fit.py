import math

import numpy as np
import pytest

from swathread import MeasureError, fit
from swathread.model import acc_fit, csa_fit, dac_fit, disc_fit

GAIN = 1.1
TAU_R = 1e-9
TAU_F = 5e-9
TAU_AC = 1.6e-6


def trapezoid(time, start, charge, edge=0.2e-9, top=0.6e-9):
    peak = charge / (edge + top)
    corners = [start, start + edge, start + edge + top, start + 2 * edge + top]
    return np.interp(time, corners, [0, peak, peak, 0], left=0, right=0)


def two_pole_pulse(time, start, first, second, gain=GAIN, charge=240e-15):
    """Trapezoid current through k / ((1 + s first)(1 + s second)), by direct convolution."""
    step = time[1] - time[0]
    current = trapezoid(time, start, charge)
    k = fit.transimpedance(gain, min(first, second), max(first, second))
    elapsed = time - time[0]
    impulse = k * (np.exp(-elapsed / first) - np.exp(-elapsed / second)) / (first - second)
    return current, np.convolve(current, impulse)[:time.size] * step


def write_table(path, names, columns):
    rows = [" ".join(names)] + [" ".join(f"{v:.12e}" for v in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


# csa

def test_short_charge_peaks_at_gain_times_charge():
    step = 1e-12
    time = np.arange(0, 60e-9, step)
    current = np.zeros_like(time)
    current[1000:1002] = 100e-15 / (2 * step)
    excursion = fit.csa_response(step, current, GAIN, TAU_R, TAU_F, 1.0)
    assert excursion.max() == pytest.approx(GAIN * 100e-3, rel=2e-3)
    assert (time[np.argmax(excursion)] - time[1001]) == pytest.approx(
        fit.peak_time(TAU_R, TAU_F), abs=5e-12)


def test_lag_matches_an_exponential_step():
    step = 10e-12
    time = np.arange(0, 20e-9, step)
    value = (time >= 1e-9).astype(float)
    value[100] = 0.0
    lagged = fit.lag(value, step, 2e-9)
    later = time > 1.01e-9
    expected = 1 - np.exp(-(time[later] - 1e-9) / 2e-9)
    assert lagged[later] == pytest.approx(expected, abs=3e-3)


@pytest.mark.parametrize("first, second", [(TAU_R, TAU_F), (TAU_F, TAU_R)])
def test_csa_fit_finds_gain_and_both_poles(first, second):
    time = np.arange(0, 80e-9, 5e-12)
    current, pulse = two_pole_pulse(time, 5e-9, first, second)
    excursion = pulse - fit.lag(pulse, 5e-12, TAU_AC)
    found = fit.fit_csa(time, current, excursion, TAU_AC)
    assert found["gain_mv_fc"] == pytest.approx(GAIN, rel=2e-3)
    assert found["tau_r"] == pytest.approx(TAU_R, rel=2e-3)
    assert found["tau_f"] == pytest.approx(TAU_F, rel=2e-3)


def test_csa_fit_on_a_coarse_uneven_grid():
    fine = np.arange(0, 80e-9, 1e-12)
    current, pulse = two_pole_pulse(fine, 5e-9, TAU_R, TAU_F)
    coarse = np.unique(np.concatenate([fine[::50], np.arange(5e-9, 6.2e-9, 20e-12)]))
    found = fit.fit_csa(coarse, np.interp(coarse, fine, current), np.interp(coarse, fine, pulse),
                        1e3)
    assert found["tau_f"] == pytest.approx(TAU_F, rel=1e-2)
    assert found["gain_mv_fc"] == pytest.approx(GAIN, rel=1e-2)


def test_csa_fit_needs_a_tail():
    time = np.arange(0, 12e-9, 5e-12)
    current, pulse = two_pole_pulse(time, 5e-9, TAU_R, TAU_F)
    with pytest.raises(MeasureError, match="does not come back"):
        fit.fit_csa(time, current, pulse, TAU_AC)


def test_csa_fit_refuses_nan_and_no_pulse():
    time = np.arange(0, 80e-9, 5e-12)
    current, pulse = two_pole_pulse(time, 5e-9, TAU_R, TAU_F)
    broken = pulse.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        fit.fit_csa(time, current, broken, TAU_AC)
    with pytest.raises(MeasureError):
        fit.fit_csa(time, np.zeros_like(time), pulse, TAU_AC)
    with pytest.raises(MeasureError):
        fit.fit_csa(time[:2], current[:2], pulse[:2], TAU_AC)


def echoed(time, share):
    """The two-pole pulse with a smaller copy 12 ns later, which no pair of poles gives."""
    current, pulse = two_pole_pulse(time, 5e-9, TAU_R, TAU_F)
    return current, pulse + share * np.interp(time - 12e-9, time, pulse, left=0)


def test_csa_fit_keeps_a_slightly_imperfect_pulse():
    time = np.arange(0, 80e-9, 5e-12)
    current, excursion = echoed(time, 0.1)
    found = fit.fit_csa(time, current, excursion, TAU_AC)
    assert 0.02 < found["rms_error"] < 0.05


@pytest.mark.parametrize("shape", ["echo", "plateau"])
def test_csa_fit_refuses_a_poor_fit(shape):
    time = np.arange(0, 80e-9, 5e-12)
    current, excursion = echoed(time, 0.3)
    if shape == "plateau":
        excursion = np.interp(time, [5e-9, 6e-9, 16e-9, 17e-9], [0, 0.2, 0.2, 0], left=0, right=0)
    with pytest.raises(MeasureError, match="unexplained"):
        fit.fit_csa(time, current, excursion, TAU_AC)


def test_input_resistance_is_the_excursion_over_the_current():
    time = np.linspace(0, 10e-9, 2001)
    current = trapezoid(time, 2e-9, 240e-15)
    voltage = 0.63 - 150.0 * current
    assert fit.input_resistance(time, current, voltage, 1e-9, 6e-9) == pytest.approx(150.0)


# exponential settling

def test_exponential_fit_finds_tau_on_an_uneven_grid():
    time = np.sort(np.random.default_rng(1).uniform(0, 5e-6, 400))
    value = 0.9 - 0.037 * np.exp(-time / 1.65e-6)
    final, step, tau = fit.fit_exponential(time, value)
    assert tau == pytest.approx(1.65e-6, rel=1e-4)
    assert final == pytest.approx(0.9, abs=1e-7)
    assert step == pytest.approx(-0.037 * np.exp(-time[0] / 1.65e-6), rel=1e-4)


def test_exponential_fit_refuses_a_ramp():
    time = np.linspace(0, 1e-6, 200)
    with pytest.raises(MeasureError):
        fit.fit_exponential(time, 1e3 * time)


def test_settling_time_of_an_exponential_is_its_tau():
    time = np.linspace(0, 8e-6, 8001)
    value = 0.9 + 0.02 * (1 - np.exp(-time / 0.45e-6))
    assert fit.settling_time(time, value) == pytest.approx(0.45e-6, rel=2e-3)
    assert fit.settling_time(time, 2 - value) == pytest.approx(0.45e-6, rel=2e-3)


def test_settling_time_refuses_a_ramp_and_a_flat_line():
    time = np.linspace(0, 8e-6, 8001)
    with pytest.raises(MeasureError, match="not settled"):
        fit.settling_time(time, 1e3 * time)
    with pytest.raises(MeasureError, match="no step"):
        fit.settling_time(time, 0.9 + 0 * time)


# discriminator

def hysteresis_ramp(trip, release, delay=10e-9):
    """INN - INP down from +40 mV to -20 mV and back at 4 mV/us, HIT ideal after a delay."""
    time = np.linspace(0, 32e-6, 64001)
    difference = np.interp(time, [0, 1e-6, 16e-6, 17e-6, 32e-6], [40e-3, 40e-3, -20e-3, -20e-3, 40e-3])
    high = np.zeros(time.size, dtype=bool)
    state = False
    for index, value in enumerate(np.interp(time - delay, time, difference)):
        state = value < trip if not state else value < release
        high[index] = state
    return time, difference, 1.8 * high


def test_trip_points_of_a_hysteresis_ramp():
    # HIT lags by exactly the 10 ns that the reading looks back
    time, difference, hit = hysteresis_ramp(1.2e-3, 7.0e-3)
    vos, hyst = fit.trip_points(time, difference, hit, 0.9)
    assert vos == pytest.approx(1.2e-3, abs=0.02e-3)
    assert hyst == pytest.approx(5.8e-3, abs=0.04e-3)


def test_trip_points_refuse_a_hit_that_never_falls():
    time, difference, hit = hysteresis_ramp(1.2e-3, 7.0e-3)
    with pytest.raises(MeasureError, match="never falls"):
        fit.trip_points(time, difference, np.where(time > 10e-6, 1.8, hit), 0.9)
    with pytest.raises(MeasureError, match="never rises"):
        fit.trip_points(time, difference, np.zeros_like(hit), 0.9)


def test_trip_points_refuse_a_hit_that_chatters_at_the_trip():
    time, difference, hit = hysteresis_ramp(1.2e-3, 7.0e-3)
    first = np.argmax(hit > 0.9)
    hit[first + 10:first + 20] = 0.0
    with pytest.raises(MeasureError, match="rises 2 times"):
        fit.trip_points(time, difference, hit, 0.9)


def test_rise_time_of_an_rc_edge():
    time = np.linspace(0, 10e-9, 10001)
    edge = 1.8 * (1 - np.exp(-np.clip(time - 1e-9, 0, None) / 0.5e-9))
    assert fit.rise_time(time, edge, 0, 1.8) == pytest.approx(0.5e-9 * fit.LN9, rel=1e-3)


def low_states(difference, vos, hyst, v_soft):
    """Number of equilibria of the model's state below s = 0, counted on a fine grid."""
    state = np.linspace(-1, 0, 200001)
    gap = np.tanh((vos - difference + hyst * (1 + state) / 2) / v_soft) - state
    return int(np.count_nonzero(np.diff(np.sign(gap)) != 0))


def high_states(difference, vos, hyst, v_soft):
    state = np.linspace(0, 1, 200001)
    gap = np.tanh((vos - difference + hyst * (1 + state) / 2) / v_soft) - state
    return int(np.count_nonzero(np.diff(np.sign(gap)) != 0))


def test_static_trips_are_where_the_model_loses_a_state():
    vos, hyst, v_soft = 1e-3, 12e-3, 3e-3
    trip, release = fit.static_trips(vos, hyst, v_soft)
    assert trip > vos and release < vos + hyst
    assert low_states(trip + 0.01e-3, vos, hyst, v_soft) >= 1
    assert low_states(trip - 0.01e-3, vos, hyst, v_soft) == 0
    assert high_states(release - 0.01e-3, vos, hyst, v_soft) >= 1
    assert high_states(release + 0.01e-3, vos, hyst, v_soft) == 0
    assert fit.card_trips(trip, release, v_soft) == pytest.approx((vos, hyst), abs=1e-9)


def test_static_trips_need_v_soft_below_half_the_hysteresis():
    with pytest.raises(MeasureError):
        fit.static_trips(0, 4e-3, 2e-3)


def overdrive_step(level, start=10e-9, before=40e-3):
    time = np.linspace(0, start + 60e-9, 14001)
    difference = np.interp(time, [0, start, start + 0.2e-9], [before, before, level])
    return {"time": time, "difference": difference, "reference": start}


def test_disc_fit_recovers_tau_d_and_v_soft():
    trip, release = 0.2e-3, 6.1e-3
    tau_d, v_soft, r_hit = 1.5e-9, 4e-3, 250.0
    vos, hyst = fit.card_trips(trip, release, v_soft)
    steps = [overdrive_step(trip - 100e-3), overdrive_step(trip - 5e-3)]
    for step in steps:
        step["delay"] = fit.disc_delay(step, vos, hyst, v_soft, tau_d, r_hit, 2e-12, 1.8)
    assert steps[1]["delay"] > 1.2 * steps[0]["delay"]

    found = fit.fit_disc(steps, trip, release, r_hit, 2e-12, 1.8)
    assert found["tau_d"] == pytest.approx(tau_d, rel=1e-2)
    assert found["v_soft"] == pytest.approx(v_soft, rel=1e-2)
    assert found["v_soft"] < found["hyst"] / 2
    assert fit.static_trips(found["vos"], found["hyst"], found["v_soft"]) == pytest.approx(
        (trip, release), abs=1e-9)


def test_disc_fit_refuses_a_small_step_faster_than_the_large_one():
    trip, release = 0.2e-3, 6.1e-3
    steps = [overdrive_step(trip - 100e-3), overdrive_step(trip - 5e-3)]
    steps[0]["delay"], steps[1]["delay"] = 3e-9, 1e-9
    with pytest.raises(MeasureError):
        fit.fit_disc(steps, trip, release, 250.0, 2e-12, 1.8)


# block files

def csa_table(path, tail=True, drop=None, nan=False):
    fine = np.arange(1.995e-6, 2.1e-6 if tail else 2.005e-6, 10e-12)
    current, pulse = two_pole_pulse(fine, 2e-6, TAU_R, TAU_F)
    idle = np.arange(0.9e-6, 1.995e-6, 5e-9)
    time = np.concatenate([idle, fine])
    current = np.concatenate([0 * idle, current])
    pulse = np.concatenate([0 * idle, pulse])
    columns = {"time": time, "i(vpix)": current, "isig": current, "v(in)": 0.63 - 150.0 * current,
               "v(din)": 0.9 - pulse,
               "v(out)": 1.6 - pulse, "vmid": 0.9 + 0 * time, "isupply": 216e-6 + 0 * time,
               "v(iref)": 0.763 + 0 * time, "v(vdd)": 1.8 + 0 * time}
    if nan:
        columns["v(din)"][500] = np.nan
    if drop:
        del columns[drop]
    write_table(path / "csa.dat", list(columns), list(columns.values()))


def test_csa_file_gives_the_parameters(tmp_path):
    csa_table(tmp_path)
    parameters, notes = csa_fit(tmp_path, 10e-6, 1e3)
    assert parameters["gain_mv_fc"] == pytest.approx(GAIN, rel=5e-3)
    assert parameters["tau_r"] == pytest.approx(TAU_R, rel=5e-3)
    assert parameters["tau_f"] == pytest.approx(TAU_F, rel=5e-3)
    assert parameters["r_in"] == pytest.approx(150.0, rel=1e-3)
    assert parameters["v_in"] == pytest.approx(0.63)
    assert parameters["r_iref"] == pytest.approx(76.3e3)
    assert notes["i_csa"] == pytest.approx(216e-6)


@pytest.mark.parametrize("change", [{"drop": "isig"}, {"nan": True}, {"tail": False}])
def test_garbled_csa_file_fails(tmp_path, change):
    csa_table(tmp_path, **change)
    with pytest.raises(MeasureError):
        csa_fit(tmp_path, 10e-6, TAU_AC)


@pytest.mark.parametrize("reader, name", [(lambda folder: csa_fit(folder, 10e-6, TAU_AC), "csa.dat"),
                                          (acc_fit, "acc.dat"),
                                          (lambda folder: dac_fit(folder, 10), "dac.dat"),
                                          (disc_fit, "disc.dat")])
def test_empty_or_missing_block_file_fails(tmp_path, reader, name):
    with pytest.raises(MeasureError):
        reader(tmp_path)
    (tmp_path / name).write_text("")
    with pytest.raises(MeasureError):
        reader(tmp_path)


def test_acc_file_gives_both_time_constants(tmp_path):
    time = np.linspace(0, 14e-6, 7001)
    after = np.clip(time - 1e-6, 0, None)
    cin = np.where(time < 1e-6, 1.6, 1.65)
    din = 0.9 + np.where(time < 1e-6, 0, 0.042 * np.exp(-after / TAU_AC))
    vmid = 0.9 + np.where(time < 6e-6, 0, 0.02 * (1 - np.exp(-np.clip(time - 6e-6, 0, None) / 0.45e-6)))
    write_table(tmp_path / "acc.dat", ["time", "v(cin)", "v(din)", "vmid", "v(hit)"],
                [time, cin, din, vmid, 0 * time])
    parameters, notes = acc_fit(tmp_path)
    assert parameters["tau_ac"] == pytest.approx(TAU_AC, rel=1e-3)
    assert parameters["tau_mid"] == pytest.approx(0.45e-6, rel=2e-3)
    assert notes["coupling"] == pytest.approx(0.84, rel=1e-3)


def test_dac_file_gives_zero_and_step(tmp_path):
    time = np.linspace(0, 20e-6, 4001)
    level = np.where(time < 5e-6, -12.25e-3, -29.75e-3)
    write_table(tmp_path / "dac.dat", ["time", "level", "v(vref)", "iref", "isupply"],
                [time, level, 0.8958 + 0 * time, 4.2e-6 + 0 * time, 1e-11 + 0 * time])
    parameters, notes = dac_fit(tmp_path, 10)
    assert parameters["vth_zero"] == pytest.approx(-12.25e-3)
    assert parameters["vth_step"] == pytest.approx(1.75e-3)
    assert parameters["r_vref"] == pytest.approx(0.8958 / 4.2e-6)
    assert notes["vth_code"] == pytest.approx(-29.75e-3)
    with pytest.raises(MeasureError):
        dac_fit(tmp_path, 0)
