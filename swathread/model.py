"""Fit the Verilog-A model at one corner from block runs, then compare HIT widths at 240 fC.

    python3 -m swathread.model [RUN_FOLDER]

Runs as signoff's command bench, with SIGNOFF_HEADER and SIGNOFF_NETLIST set.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from swathread import ConfigError, MeasureError, fit
from swathread.cli import guarded, run_folder
from swathread.pulse import analyse, crossings
from swathread.records import number
from swathread.table import column, read_table

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "model"
BUFFER = "sky130_fd_sc_hd__buf_1"
BUFFER_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SURROUND = ROOT / "benches" / "surround.inc"
# pin A of the buffer, from the kit's Liberty sky130_fd_sc_hd__tt_025C_1v80.lib (0.002103 pF)
BUFFER_INPUT = 2.103e-15
CHARGE_FC = 240.0

# windows of the block decks, in s
CSA_IDLE = (1.0e-6, 1.99e-6)
ACC_STEP = 1e-6
ACC_DECAY = (1.2e-6, 5.9e-6)
ACC_VREF = (6e-6, 14e-6)
DAC_ZERO = (4e-6, 4.99e-6)
DAC_CODE = (19e-6, 20e-6)
DISC_IDLE = (1e-6, 3e-6)
DISC_RAMP_END = 36e-6
DISC_STEPS = (40e-6, 45e-6)
DISC_STEP_WINDOW = 200e-9

# ngspice only warns about a misspelled model parameter, so that is refused here too
ERRORS = re.compile(r"\berror\b|aborted|timestep too small|singular matrix|no such vector"
                    r"|unable to find|could not find|unknown subckt|fatal"
                    r"|unrecognized parameter|out of bounds", re.IGNORECASE)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

PARAMETERS = ["gain_mv_fc", "tau_r", "tau_f", "tau_ac", "tau_mid", "vth_zero", "vth_step",
              "vos", "hyst", "tau_d", "v_soft", "r_hit", "r_in", "v_in", "i_vdd", "r_iref", "r_vref"]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ConfigError(f"{name} is not set; run this as signoff's command bench")
    path = Path(value)
    if not path.is_file():
        raise ConfigError(f"{name}: {path} is not a file")
    return path


def hit_load(path=SURROUND):
    """Capacitance on HIT in a bench surround: its capacitor to ground plus the buffer's input, in F."""
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"{path}: no such file")
    capacitors, buffers = [], 0
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) < 4 or "hit" not in (field.lower() for field in fields[1:3]):
            continue
        name = fields[0].lower()
        if name.startswith("c") and {fields[1].lower(), fields[2].lower()} == {"hit", "0"}:
            capacitors.append(number(fields[3]))
        elif name.startswith("x") and fields[1].lower() == "hit" and fields[-1] == BUFFER:
            buffers += 1
    if len(capacitors) != 1 or buffers != 1:
        raise ConfigError(f"{path}: HIT load is not one capacitor to ground and one {BUFFER} "
                          f"({len(capacitors)} capacitors, {buffers} buffers)")
    return capacitors[0] + BUFFER_INPUT


def buffer_cell(folder):
    """Copy the buffer's subcircuit out of the kit's library, which is slow to read whole."""
    path = folder / f"{BUFFER}.spice"
    if path.is_file():
        return path
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ConfigError("PDK_ROOT is not set, so the HIT load's buffer can't be found")
    library = Path(pdk) / BUFFER_LIBRARY
    if not library.is_file():
        raise ConfigError(f"{library}: no such file")
    lines, inside = [], False
    with library.open() as source:
        for line in source:
            if line.lower().startswith(f".subckt {BUFFER} "):
                inside = True
            if inside:
                lines.append(line)
                if line.lower().startswith(".ends"):
                    break
    if not inside or not lines[-1].lower().startswith(".ends"):
        raise MeasureError(f"{library}: no complete subcircuit {BUFFER}")
    path.write_text(f"* {BUFFER}, copied from the kit by swathread.model\n" + "".join(lines))
    return path


def figures(text):
    """The 'name = number' lines of a log."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def deck_log(folder, name, status):
    """The log of deck NAME, refused on a non-zero exit or any ngspice error in it."""
    path = Path(folder) / f"{name}.log"
    if not path.is_file():
        raise MeasureError(f"{name}: no log {path}")
    text = path.read_text(errors="replace")
    if status != 0:
        raise MeasureError(f"{name}: ngspice exited with status {status}")
    for line in text.splitlines():
        if ERRORS.search(line):
            raise MeasureError(f"{name}: {line.strip()}")
    if not text.strip():
        raise MeasureError(f"{name}: empty log {path}")
    return text


def run_deck(folder, name, lines, buf=False):
    """Write deck NAME.sp into the run folder, run it in ngspice there and return its log."""
    folder = Path(folder)
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    deck = [f"* swathread model fit: {name}", f".include {header}", f".include {netlist}"]
    if buf:
        deck.append(f".include {buffer_cell(folder)}")
    deck.extend(lines)
    path = folder / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")

    env = dict(os.environ, ROOT=str(ROOT))
    try:
        with (folder / f"{name}.log").open("w") as output:
            status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env,
                                    stdin=subprocess.DEVNULL, stdout=output,
                                    stderr=subprocess.STDOUT).returncode
    except OSError as error:
        raise MeasureError(f"{name}: ngspice did not start ({error})") from None
    return deck_log(folder, name, status)


def body(name):
    path = BENCHES / f"{name}.sp"
    if not path.is_file():
        raise ConfigError(f"{path}: no such deck")
    return path.read_text().splitlines()


def figure(found, name, deck):
    if name not in found or not math.isfinite(found[name]):
        raise MeasureError(f"{deck}: no figure {name} in the log")
    return found[name]


def mean_in(table, name, window):
    time = column(table, "time")
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples of {name} from {window[0]:.3g} s to {window[1]:.3g} s")
    return float(np.mean(column(table, name)[inside]))


def part(table, window):
    time = column(table, "time")
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"no samples from {window[0]:.3g} s to {window[1]:.3g} s")
    return inside


# block fits, each from the file that its deck wrote

def disc_fit(folder):
    table = read_table(Path(folder) / "disc.dat")
    time = column(table, "time")
    difference = column(table, "v(inn)") - column(table, "v(inp)")
    hit = column(table, "v(hit)")
    vdd = float(np.median(column(table, "v(vdd)")))

    ramp = time < DISC_RAMP_END
    trip, hyst = fit.trip_points(time[ramp], difference[ramp], hit[ramp], vdd / 2)

    steps = []
    for start in DISC_STEPS:
        inside = part(table, (start - 5e-9, start + DISC_STEP_WINDOW))
        step = {"time": time[inside], "difference": difference[inside], "reference": start}
        rises = crossings(step["time"], hit[inside], vdd / 2, rising=True)
        rises = rises[rises > start]
        if rises.size == 0:
            raise MeasureError(f"disc: HIT does not rise after the step at {start:.3g} s")
        step["delay"] = float(rises[0] - start)
        steps.append(step)

    large = part(table, (DISC_STEPS[0] - 5e-9, DISC_STEPS[0] + DISC_STEP_WINDOW))
    low = float(hit[large][0])
    high = float(hit[large].max())
    load = hit_load()
    r_hit = fit.rise_time(time[large], hit[large], low, high) / (fit.LN9 * load)

    dynamics = fit.fit_disc(steps, trip, trip + hyst, r_hit, load, vdd)
    notes = {"vos_static": trip, "hyst_static": hyst, "delay_large": steps[0]["delay"],
             "delay_small": steps[1]["delay"], "i_disc": mean_in(table, "isupply", DISC_IDLE)}
    parameters = {"vos": dynamics["vos"], "hyst": dynamics["hyst"], "tau_d": dynamics["tau_d"],
                  "v_soft": dynamics["v_soft"], "r_hit": r_hit}
    return parameters, notes


def acc_fit(folder):
    table = read_table(Path(folder) / "acc.dat")
    time = column(table, "time")
    if column(table, "v(hit)").max() > 0.5:
        raise MeasureError("acc: the discriminator on DIN fired, so its load changed")

    decay = part(table, ACC_DECAY)
    _, step, tau_ac = fit.fit_exponential(time[decay], column(table, "v(din)")[decay])
    cin = column(table, "v(cin)")
    swing = float(np.interp(ACC_DECAY[1], time, cin) - np.interp(ACC_STEP - 10e-9, time, cin))
    if abs(swing) < 1e-3:
        raise MeasureError("acc: CIN does not step")
    coupling = step * math.exp((time[decay][0] - ACC_STEP) / tau_ac) / swing

    # VMID settles with two time constants, the second through R_AC and C_AC,
    # so tau_mid is the time to 63 % of the step rather than an exponential fit
    settle = part(table, ACC_VREF)
    tau_mid = fit.settling_time(time[settle], column(table, "vmid")[settle])
    return {"tau_ac": tau_ac, "tau_mid": tau_mid}, {"coupling": coupling}


def csa_fit(folder, iref, tau_ac):
    table = read_table(Path(folder) / "csa.dat")
    time = column(table, "time")

    signal = column(table, "isig")
    csa = fit.fit_csa(time, signal, -column(table, "v(din)"), tau_ac)
    start, stop = csa["window"]
    r_in = fit.input_resistance(time, signal, column(table, "v(in)"), start, stop)

    v_iref = mean_in(table, "v(iref)", CSA_IDLE)
    parameters = {"gain_mv_fc": csa["gain_mv_fc"], "tau_r": csa["tau_r"], "tau_f": csa["tau_f"],
                  "r_in": r_in, "v_in": mean_in(table, "v(in)", CSA_IDLE), "r_iref": v_iref / iref}
    notes = {"i_csa": mean_in(table, "isupply", CSA_IDLE), "csa_rms_error": csa["rms_error"]}
    return parameters, notes


def dac_fit(folder, code):
    if code < 1:
        raise MeasureError("dac: the committed code is 0, so no step can be read")
    table = read_table(Path(folder) / "dac.dat")

    levels = []
    for window in (DAC_ZERO, DAC_CODE):
        middle = 0.5 * (window[0] + window[1])
        early = mean_in(table, "level", (window[0], middle))
        late = mean_in(table, "level", (middle, window[1]))
        if abs(late - early) > 0.1e-3:
            raise MeasureError("dac: VTH has not settled in its window")
        levels.append(late)
    vth_zero, vth_code = levels

    string = mean_in(table, "iref", DAC_ZERO)
    if string <= 0:
        raise MeasureError("dac: no current drawn from VREF")
    parameters = {"vth_zero": vth_zero, "vth_step": (vth_zero - vth_code) / code,
                  "r_vref": mean_in(table, "v(vref)", DAC_ZERO) / string}
    notes = {"vth_code": vth_code, "code": code, "i_dac": mean_in(table, "isupply", DAC_ZERO)}
    return parameters, notes


# model card

def netlist_kinds(netlist):
    """Which cells the netlist holds as schematics and which as extracted layout."""
    kinds = {}
    for line in Path(netlist).read_text().splitlines():
        match = re.match(r"^\*\s*(\w+)(,\s*extracted)?", line)
        if match and match.group(1) in ("csa", "bias", "acc", "dac", "disc"):
            kinds[match.group(1)] = "extracted" if match.group(2) else "schematic"
    return ", ".join(f"{cell} {kind}" for cell, kind in kinds.items())


def write_card(folder, parameters):
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    kinds = netlist_kinds(environment("SIGNOFF_NETLIST"))
    values = " ".join(f"{name}={parameters[name]:.6g}" for name in PARAMETERS)
    text = (f"* generated by python3 -m swathread.model, fitted at corner {corner} "
            f"from block runs ({kinds})\n"
            f".model swathread_fit swathread_model ({values})\n")
    (Path(folder) / "params.spice").write_text(text)


def fit_corner(folder, notes=None):
    """Run the block decks, fit the model's parameters in SI units and write params.spice."""
    folder = Path(folder)
    notes = {} if notes is None else notes
    parameters = {}

    run_deck(folder, "disc", body("disc"), buf=True)
    merge(parameters, notes, disc_fit(folder))

    run_deck(folder, "acc", body("acc"), buf=True)
    merge(parameters, notes, acc_fit(folder))

    found = figures(run_deck(folder, "csa", body("csa"), buf=True))
    merge(parameters, notes, csa_fit(folder, figure(found, "iref", "csa"), parameters["tau_ac"]))

    found = figures(run_deck(folder, "dac", body("dac"), buf=True))
    merge(parameters, notes, dac_fit(folder, figure(found, "code", "dac")))

    parameters["i_vdd"] = notes["i_csa"] + notes["i_disc"] + notes["i_dac"]
    for name in PARAMETERS:
        value = parameters.get(name)
        if value is None or not math.isfinite(value):
            raise MeasureError(f"fit gave no finite {name}")
    write_card(folder, parameters)
    return parameters


def merge(parameters, notes, result):
    parameters.update(result[0])
    notes.update(result[1])


# widths at 240 fC

def width_ns(path):
    pulses = analyse(read_table(path))
    if len(pulses) != 1:
        raise MeasureError(f"{path.name}: {len(pulses)} input pulses, expected one")
    pulse = pulses[0]
    if abs(pulse.charge_fc - CHARGE_FC) > 0.05 * CHARGE_FC:
        raise MeasureError(f"{path.name}: pulse of {pulse.charge_fc:.1f} fC, expected {CHARGE_FC:.0f} fC")
    if pulse.high_at_start or pulse.rises != 1 or pulse.falls != 1 or pulse.width_ns is None:
        raise MeasureError(f"{path.name}: HIT rose {pulse.rises} and fell {pulse.falls} times")
    return pulse.width_ns


def show(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def compare(folder):
    notes = {}
    parameters = fit_corner(folder, notes)
    run_deck(folder, "channel", body("channel"), buf=True)
    transistor = width_ns(folder / "channel.dat")
    run_deck(folder, "model", body("model"), buf=True)
    return parameters, notes, transistor, width_ns(folder / "model.dat")


def main(argv):
    folder = run_folder(argv)
    try:
        parameters, notes, transistor, model = compare(folder)
    except (ArithmeticError, ValueError, np.linalg.LinAlgError) as error:
        # a numerical failure inside a fit ends the run like a missing figure
        raise MeasureError(f"fit failed: {type(error).__name__}: {error}") from None

    show("width_err_pct", 100 * abs(model - transistor) / transistor)
    show("width_model_ns", model)
    show("width_transistor_ns", transistor)
    show("gain_mv_fc", parameters["gain_mv_fc"])
    show("tau_r_ns", 1e9 * parameters["tau_r"])
    show("tau_f_ns", 1e9 * parameters["tau_f"])
    show("csa_fit_rms_pct", 100 * notes["csa_rms_error"])
    show("tau_ac_us", 1e6 * parameters["tau_ac"])
    show("tau_mid_us", 1e6 * parameters["tau_mid"])
    show("coupling", notes["coupling"])
    show("vth_zero_mv", 1e3 * parameters["vth_zero"])
    show("vth_step_mv", 1e3 * parameters["vth_step"])
    show("vth_code_mv", 1e3 * notes["vth_code"])
    show("vos_mv", 1e3 * parameters["vos"])
    show("hyst_mv", 1e3 * parameters["hyst"])
    show("vos_static_mv", 1e3 * notes["vos_static"])
    show("hyst_static_mv", 1e3 * notes["hyst_static"])
    show("tau_d_ns", 1e9 * parameters["tau_d"])
    show("v_soft_mv", 1e3 * parameters["v_soft"])
    show("delay_large_ns", 1e9 * notes["delay_large"])
    show("delay_small_ns", 1e9 * notes["delay_small"])
    show("r_hit_ohm", parameters["r_hit"])
    show("r_in_ohm", parameters["r_in"])
    show("v_in_v", parameters["v_in"])
    show("i_vdd_ua", 1e6 * parameters["i_vdd"])
    show("r_iref_kohm", 1e-3 * parameters["r_iref"])
    show("r_vref_kohm", 1e-3 * parameters["r_vref"])


if __name__ == "__main__":
    sys.exit(guarded(main, sys.argv[1:]))
