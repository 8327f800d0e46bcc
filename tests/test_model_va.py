import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from swathread import MeasureError
from swathread.code import read_code
from swathread.defaults import declared
from swathread.fit import disc_hit
from swathread.model import hit_load
from swathread.pulse import crossings
from swathread.table import column, read_table

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
OSDI = ROOT / "build" / "swathread.osdi"

# defaults of model/swathread.va, which make model-defaults rewrites from a fit
DEFAULTS = declared((ROOT / "model" / "swathread.va").read_text())

# unusual values, so that a default or a swapped name cannot pass
CASE = dict(DEFAULTS, gain_mv_fc=1.1, tau_r=1.2e-9, tau_f=6e-9, vth_zero=-11e-3, vth_step=1.6e-3, vos=2e-3,
            hyst=6e-3, tau_d=1e-9, v_soft=0.1e-3, r_hit=200.0, r_in=5.0, v_in=0.6, i_vdd=286e-6,
            r_iref=76.3e3, r_vref=214e3)

# the test decks hold VREF at 0.9 V with code 10 on the pins
VREF = 0.9
CODE = 10
CPIX = 3.3e-12
RSERIES = 50.0

# lines of an ngspice log that make its results worthless
REFUSED = re.compile(r"error|unrecognized parameter|out of bounds|aborted|"
                     r"timestep too small|no such vector|failed|could not find", re.I)

# tt header as the sign-off command writes it
KIT_FILES = [
    "continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
    "continuous/models_fet.spice", "continuous/models_bjt.spice",
    "continuous/models_diodes.spice", "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice", "corners/tt.spice",
    "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]
KIT_PARAMS = ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n" \
             ".param process_mc_factor=1\n.param mismatch_factor=1\n"


def model_card(parameters, corner="tt"):
    values = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    return (f"* written by tests/test_model_va.py, {corner}\n"
            f".model swathread_fit swathread_model ({values})\n")


@pytest.fixture(scope="module")
def osdi():
    if not OSDI.is_file():
        pytest.fail(f"{OSDI.relative_to(ROOT)} is missing: run make model")
    return OSDI


def run_deck(folder, case, osdi, parameters):
    """Run tests/cases/CASE.sp in folder with the model card of parameters; returns the log."""
    init = folder / "init"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text(f"set num_threads=1\nset ngbehavior=hsa\nosdi '{osdi}'\n")
    (folder / "params.spice").write_text(model_card(parameters))
    deck = folder / f"{case}.sp"
    shutil.copy(CASES / deck.name, deck)

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init), ROOT=str(ROOT))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    (folder / f"{case}.log").write_text(log)
    refused = [line.strip() for line in log.splitlines() if REFUSED.search(line)]
    if done.returncode or refused:
        raise MeasureError(f"{case}: ngspice exit {done.returncode}: {'; '.join(refused[:3])}")
    return log


def transimpedance(parameters):
    tau_r, tau_f = parameters["tau_r"], parameters["tau_f"]
    t_p = tau_r * tau_f * math.log(tau_f / tau_r) / (tau_f - tau_r)
    peak = math.exp(-t_p / tau_f) - math.exp(-t_p / tau_r)
    return parameters["gain_mv_fc"] * 1e12 * (tau_f - tau_r) / peak


def lowpass(time, signal, tau):
    """First-order lag of a signal that is linear between its samples, exact on each step."""
    output = np.empty_like(signal)
    output[0] = signal[0]
    decay = np.exp(-np.diff(time) / tau)
    slope = np.diff(signal) / np.diff(time)
    for n in range(time.size - 1):
        lead = signal[n] - slope[n] * tau
        output[n + 1] = signal[n + 1] - slope[n] * tau + (output[n] - lead) * decay[n]
    return output


def din_depth(time, current, parameters):
    """VMID - DIN for a current pulled out of the pixel, from the model's equations."""
    signal = lowpass(time, current, CPIX * (RSERIES + parameters["r_in"]))
    rise = lowpass(time, transimpedance(parameters) * signal, parameters["tau_r"])
    out = lowpass(time, rise, parameters["tau_f"])
    return out - lowpass(time, out, parameters["tau_ac"])


def trip_offset(parameters):
    """How far inside vos and vos + hyst the tanh state flips, from its fold points."""
    hyst, soft = parameters["hyst"], parameters["v_soft"]
    root = math.sqrt(1 - 2 * soft / hyst)
    return hyst * (1 - root) / 2 + soft * math.atanh(root)


def threshold(parameters, code=CODE):
    return parameters["vth_zero"] - code * parameters["vth_step"]


def rest_state(parameters, code=CODE):
    """The discriminator's state with HIT low and DIN at VMID, a little above -1 for a wide tanh."""
    overdrive = -threshold(parameters, code)
    state = -1.0
    for _ in range(100):
        state = math.tanh((parameters["vos"] - overdrive + parameters["hyst"] * (1 + state) / 2) / parameters["v_soft"])
    return state


# rest point

def op_values(log):
    return {match[1]: float(match[2]) for match in re.finditer(r"^\s*(\S+)\s+=\s+(\S+)\s*$", log, re.M)}


def test_rest_point_from_the_operating_point(tmp_path, osdi):
    values = op_values(run_deck(tmp_path, "model_rest", osdi, {}))
    assert values["v(nch#s)"] == pytest.approx(rest_state(DEFAULTS), abs=1e-6)
    assert values["v(hit)"] == pytest.approx(1.8 * (1 + rest_state(DEFAULTS)) / 2, abs=1e-6)
    assert values["v(nch#din)"] == pytest.approx(VREF, abs=1e-9)
    assert values["v(nch#vth)"] - VREF == pytest.approx(threshold(DEFAULTS), abs=1e-9)
    assert values["v(in)"] == pytest.approx(DEFAULTS["v_in"], abs=1e-9)
    assert values["v(iref)"] == pytest.approx(10e-6 * DEFAULTS["r_iref"], rel=1e-5)
    assert -values["i(vvdd)"] == pytest.approx(DEFAULTS["i_vdd"], rel=1e-5)
    assert -values["i(vvref)"] == pytest.approx(VREF / DEFAULTS["r_vref"], rel=1e-5)


def test_built_in_defaults(tmp_path, osdi):
    log = run_deck(tmp_path, "model_rest", osdi, {})
    shown = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] in DEFAULTS:
            shown[fields[0]] = float(fields[1])
    assert shown == pytest.approx(DEFAULTS, rel=1e-9)


@pytest.mark.parametrize("change", [{"tau_rise": 1e-9}, {"v_soft": 0.0}, {"vth_zero": 5e-3}])
def test_bad_model_card_is_refused(tmp_path, osdi, change):
    with pytest.raises(MeasureError):
        run_deck(tmp_path, "model_rest", osdi, dict(CASE, **change))


# csa pulse at din

def test_pulse_peak_is_gain_times_charge(tmp_path, osdi):
    parameters = dict(CASE, tau_ac=1e-3)
    run_deck(tmp_path, "model_pulse", osdi, parameters)
    table = read_table(tmp_path / "pulse.dat")
    time, current = column(table, "time"), column(table, "i(vpix)")
    depth = column(table, "v(nch#m)") - column(table, "v(nch#din)")

    charge = np.trapezoid(current, time)
    assert charge == pytest.approx(100e-15, rel=1e-3)

    # the pixel's 0.18 ns pole through 50 Ohm and r_in loses about 0.3 % of the peak
    assert depth.max() == pytest.approx(parameters["gain_mv_fc"] * 1e12 * charge, rel=0.01)


def test_pulse_follows_both_poles(tmp_path, osdi):
    parameters = dict(CASE, tau_ac=1e-3)
    run_deck(tmp_path, "model_pulse", osdi, parameters)
    table = read_table(tmp_path / "pulse.dat")
    time = column(table, "time")
    depth = column(table, "v(nch#m)") - column(table, "v(nch#din)")

    grid = np.arange(0, 60e-9, 1e-12)
    current = np.interp(grid, [0, 10e-9, 10.01e-9, 10.04e-9, 10.05e-9], [0, 0, 2.5e-3, 2.5e-3, 0])
    expected = np.interp(time, grid, din_depth(grid, current, parameters))
    assert np.abs(depth - expected).max() < 0.002 * expected.max()

    # tail decays with tau_f alone
    tail = (time > 25e-9) & (time < 50e-9)
    slope = np.polyfit(time[tail], np.log(depth[tail]), 1)[0]
    assert -1 / slope == pytest.approx(parameters["tau_f"], rel=0.01)


# discriminator

def test_trip_and_release_on_a_slow_ramp(tmp_path, osdi):
    # tau_ac of 1 s holds din on the 40 us ramp, which is slow enough that the
    # disc and hit delays move the reading by less than 0.05 mV
    parameters = dict(CASE, tau_ac=1.0)
    run_deck(tmp_path, "model_trip", osdi, parameters)
    table = read_table(tmp_path / "trip.dat")
    time, hit = column(table, "time"), column(table, "v(hit)")
    overdrive = column(table, "v(nch#din)") - column(table, "v(nch#vth)")

    assert column(table, "v(nch#s)")[0] == pytest.approx(-1, abs=1e-6)
    rises = crossings(time, hit, 0.9, rising=True)
    falls = crossings(time, hit, 0.9, rising=False)
    assert rises.size == 1 and falls.size == 1 and rises[0] < falls[0]

    inside = trip_offset(parameters)
    vos, hyst = parameters["vos"], parameters["hyst"]
    assert np.interp(rises[0], time, overdrive) == pytest.approx(vos + inside, abs=0.1e-3)
    assert np.interp(falls[0], time, overdrive) == pytest.approx(vos + hyst - inside, abs=0.1e-3)


def test_trip_offset_is_the_fold_of_the_state_equation():
    hyst, soft = 6e-3, 0.1e-3
    states = np.linspace(-1, 0, 200001)

    def low_state_holds(overdrive):
        return np.any(np.tanh((hyst * (1 + states) / 2 - overdrive) / soft) < states)

    low, high = 0.0, hyst / 2
    for _ in range(50):
        middle = (low + high) / 2
        low, high = (low, middle) if low_state_holds(middle) else (middle, high)
    assert trip_offset(dict(hyst=hyst, v_soft=soft)) == pytest.approx(low, abs=1e-8)


# dac

def test_code_pins_step_the_threshold(tmp_path, osdi):
    run_deck(tmp_path, "model_code", osdi, CASE)
    table = read_table(tmp_path / "code.dat")
    vref = column(table, "v(vref)")
    for code in (0, 1, 2, 4, 8, 16, 10, 31):
        level = column(table, f"v(n{code}#vth)") - vref
        assert level == pytest.approx(np.full(vref.size, threshold(CASE, code)), abs=1e-7), code


# ac coupling

def test_baseline_returns_to_vmid_with_tau_ac(tmp_path, osdi):
    parameters = dict(CASE, tau_ac=0.7e-6)
    run_deck(tmp_path, "model_baseline", osdi, parameters)
    table = read_table(tmp_path / "baseline.dat")
    time = column(table, "time")
    depth = column(table, "v(nch#m)") - column(table, "v(nch#din)")
    assert np.abs(column(table, "v(nch#m)") - VREF).max() < 1e-9

    # 1.5 uA step at 1 us, residue of the tau_ac pole after both csa poles
    late = (time > 1.2e-6) & (time < 5e-6)
    slope, intercept = np.polyfit(time[late] - 1e-6, np.log(depth[late]), 1)
    tau_ac, tau_r, tau_f = parameters["tau_ac"], parameters["tau_r"], parameters["tau_f"]
    step = transimpedance(parameters) * 1.5e-6 / ((1 - tau_r / tau_ac) * (1 - tau_f / tau_ac))
    assert -1 / slope == pytest.approx(tau_ac, rel=0.005)
    assert math.exp(intercept) == pytest.approx(step, rel=0.005)


# model fixture in the bench surround

def kit_header(pdk_root):
    combined = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    missing = [name for name in KIT_FILES if not (combined / name).is_file()]
    if missing:
        raise MeasureError(f"{combined}: no {', '.join(missing)}")
    includes = "".join(f".include {combined / name}\n" for name in KIT_FILES)
    return f"* tt\n{KIT_PARAMS}{includes}.temp 27\n.param vdd=1.8\n.param vref=0.9\n.param iref=1e-05\n"


def kit_cell(pdk_root, name):
    library = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not library.is_file():
        raise MeasureError(f"{library}: no such file")
    found = re.search(rf"^\.subckt {name} .*?^\.ends", library.read_text(), re.M | re.S)
    if not found:
        raise MeasureError(f"{library}: no subcircuit {name}")
    return found[0] + "\n"


def test_fixture_runs_a_pulse_in_the_bench_surround(tmp_path, osdi):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    (tmp_path / "header.spice").write_text(kit_header(pdk_root))
    (tmp_path / "buf_1.spice").write_text(kit_cell(pdk_root, "sky130_fd_sc_hd__buf_1"))
    run_deck(tmp_path, "model_fixture", osdi, DEFAULTS)

    table = read_table(tmp_path / "fixture.dat")
    time, hit = column(table, "time"), column(table, "v(hit)")
    half = column(table, "v(vdd)")[0] / 2
    code = read_code(ROOT / "benches" / "threshold.inc")
    assert column(table, "v(nch#s)")[0] == pytest.approx(rest_state(DEFAULTS, code), abs=1e-6)
    assert hit[0] < 1e-3

    rises = crossings(time, hit, half, rising=True)
    falls = crossings(time, hit, half, rising=False)
    assert rises.size == 1 and falls.size == 1
    width = falls[0] - rises[0]
    print(f"model width at 240 fC, defaults, tt: {width * 1e9:.3f} ns")

    # both hit edges against the model's own discriminator and driver, run on the expected din
    grid = np.arange(0, 160e-9, 1e-12)
    current = np.interp(grid, [0, 100e-9, 100.2e-9, 100.8e-9, 101e-9], [0, 0, 300e-6, 300e-6, 0])
    overdrive = -din_depth(grid, current, DEFAULTS) - threshold(DEFAULTS, code)
    shown, expected = disc_hit(grid, overdrive, DEFAULTS["vos"], DEFAULTS["hyst"], DEFAULTS["v_soft"],
                               DEFAULTS["tau_d"], DEFAULTS["r_hit"], hit_load(), 2 * half)
    rise = crossings(shown, expected, half, rising=True)
    fall = crossings(shown, expected, half, rising=False)
    assert rise.size == 1 and fall.size == 1
    assert rises[0] == pytest.approx(rise[0], abs=20e-12)
    assert falls[0] == pytest.approx(fall[0], abs=20e-12)
