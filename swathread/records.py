"""Long records of the Verilog-A model with transistor runs beside them, and their pages.

    python3 -m swathread.records width|rate [RUN_FOLDER]
    python3 -m swathread.records width-page|rate-page CONFIG RUN_FOLDER PAGE
"""
import json
import math
import os
import re
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy as np

from swathread import ConfigError, MeasureError
from swathread.cli import guarded, run_folder
from swathread.pulse import analyse
from swathread.specrun import figure, list_table, load, missed_where, run_words
from swathread.table import column, read_table

ROOT = Path(__file__).resolve().parent.parent

# pixel pulse: 0.2 ns edges and 0.6 ns top, as in every channel bench
EDGE, TOP = 0.2e-9, 0.6e-9
POWER_UP = 24e-6

WIDTH_FC = tuple(range(72, 481, 2))
TRANSISTOR_FC = (72, 240, 480)
SPACING_TAU = 10
MAX_SPACING = 30e-6

RATE_FC = 240
RATE_PERIOD = 100e-9
TRANSISTOR_PULSES = 20
SETTLE_TAU = 8
MAX_PULSES = 400

# the model's discriminator switches within one time step, so its edges are only as fine as the step
WIDTH_STEP, RATE_STEP = "10p", "20p"
WINDOW = 45e-9

UNITS = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
PARAMETERS = [("gain_mv_fc", "Gain (mV/fC)", 1), ("tau_r", "tau_R (ns)", 1e9), ("tau_f", "tau_F (ns)", 1e9),
              ("tau_ac", "tau_AC (us)", 1e6), ("vth_zero", "Code 0 (mV)", 1e3), ("vth_step", "Step (mV)", 1e3),
              ("vos", "Offset (mV)", 1e3), ("hyst", "Hysteresis (mV)", 1e3)]


# small measurements

def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise MeasureError(f"{text!r} is not a number")
    value = float(match.group(1)) * UNITS.get(match.group(2) or "", 1.0)
    if not math.isfinite(value):
        raise MeasureError(f"{text!r} is not finite")
    return value


def read_card(path):
    """Parameters of the fitted model card, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = re.sub(r"\n\+", " ", "\n".join(line for line in path.read_text().splitlines() if not line.startswith("*")))
    cards = re.findall(r"(?im)^\.model\s+swathread_fit\s+swathread_model\s*\((.*?)\)", text)
    if len(cards) != 1:
        raise MeasureError(f"{path}: no single .model swathread_fit swathread_model card")
    pairs = re.findall(r"(\w+)\s*=\s*(\S+)", cards[0])
    if not pairs or re.sub(r"(\w+)\s*=\s*(\S+)", "", cards[0]).strip():
        raise MeasureError(f"{path}: the card is not a list of name=value")
    return {name.lower(): number(value) for name, value in pairs}


def error_pct(model, transistor):
    if transistor is None or model is None or transistor <= 0:
        raise MeasureError("a width is missing, so the model's error is undefined")
    return abs(model - transistor) / transistor * 100


def change_pct(first, last):
    """Change of the last value against the first, in percent."""
    if first is None or last is None or first <= 0:
        raise MeasureError("a width is missing, so its change is undefined")
    return (last - first) / first * 100


def smallest_step(charges, widths):
    """Least increase of width from one charge to the next, and the charge where it starts."""
    charges, widths = np.asarray(charges, dtype=float), np.asarray(widths, dtype=float)
    if charges.ndim != 1 or charges.size < 2 or charges.shape != widths.shape:
        raise MeasureError("width steps need two or more charges, each with a width")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(widths))):
        raise MeasureError("a charge or width is not finite")
    if np.any(np.diff(charges) <= 0):
        raise MeasureError("charges are not increasing")
    steps = np.diff(widths)
    least = int(np.argmin(steps))
    return float(steps[least]), float(charges[least])


def walk(delays):
    delays = list(delays)
    if len(delays) < 2 or any(delay is None for delay in delays):
        raise MeasureError("walk needs the delays of two or more charges")
    return max(delays) - min(delays)


def baselines(time, din, starts, span=5e-9):
    """Mean of DIN over the span before each start, in mV against the first."""
    time, din = np.asarray(time, dtype=float), np.asarray(din, dtype=float)
    if time.size < 2 or time.shape != din.shape or np.any(np.diff(time) < 0):
        raise MeasureError("DIN needs two or more points on an increasing time")
    levels = []
    for start in starts:
        if start - span < time[0] or start > time[-1]:
            raise MeasureError(f"no DIN in the {span * 1e9:g} ns before {start * 1e6:.4f} us")
        grid = np.linspace(start - span, start, 51)
        levels.append(float(np.mean(np.interp(grid, time, din))))
    if not levels:
        raise MeasureError("no pulse to take a baseline before")
    return [(level - levels[0]) * 1e3 for level in levels]


def checked(pulses, charges, what):
    """The pulses, each of its expected charge and with exactly one hit from a low HIT."""
    if len(pulses) != len(charges):
        raise MeasureError(f"{what}: {len(pulses)} input pulses, expected {len(charges)}")
    for pulse, charge in zip(pulses, charges):
        if abs(pulse.charge_fc - charge) > 0.02 * charge:
            raise MeasureError(f"{what}: an input pulse of {pulse.charge_fc:.1f} fC where {charge} fC was applied")
        if pulse.high_at_start or pulse.rises != 1 or pulse.falls != 1 or pulse.width_ns is None:
            raise MeasureError(f"{what}: {charge} fC gave {pulse.rises} rises and {pulse.falls} falls"
                               + " from a high HIT" * pulse.high_at_start)
    return pulses


# decks

def amplitude(charge_fc):
    return charge_fc * 1e-15 / (EDGE + TOP)


def pulse_points(starts, charge_fc):
    level = f"{amplitude(charge_fc):.6e}"
    points = ["0 0"]
    for start in starts:
        points.append(f"{start:.6e} 0 {start + EDGE:.6e} {level} {start + EDGE + TOP:.6e} {level} "
                      f"{start + 2 * EDGE + TOP:.6e} 0")
    return points


def pwl_source(points):
    return ["ipix pixsource 0 pwl(" + points[0]] + [f"+ {point}" for point in points[1:]] + ["+ )"]


def step_grid(starts, span=40e-9, period=100e-12):
    """Breakpoints every 25 ps or so over each pulse, so the step stays short where HIT switches."""
    count = int(round(span / period))
    lines = []
    for number, start in enumerate(starts):
        lines += [f"vgrid{number} grid{number} 0 pulse(0 1 {start:.6e} 45p 45p 10p {period:.3e} {count})",
                  f"rgrid{number} grid{number} 0 1meg"]
    return lines


def write_lines(name, vectors):
    return ["set wr_singlescale", "set wr_vecnames", f"wrdata {name} {' '.join(vectors)}"]


def model_width_deck(charges):
    """One transient a charge, from the model's operating point, which is its settled state."""
    start = 20e-9
    lines = [".include $ROOT/benches/model/fixture.inc", *pwl_source(pulse_points([start], charges[0])),
             ".control", "save v(hit) v(vdd) i(vpix)", "set wr_singlescale", "set wr_vecnames"]
    for charge in charges:
        level = f"{amplitude(charge):.6e}"
        lines += [f"alter @ipix[pwl] = [ 0 0 {start:.6e} 0 {start + EDGE:.6e} {level} "
                  f"{start + EDGE + TOP:.6e} {level} {start + 2 * EDGE + TOP:.6e} 0 ]",
                  f"tran {WIDTH_STEP} {start + WINDOW + 5e-9:.6e} {start - 2e-9:.6e}",
                  f"wrdata model_{charge}.dat i(vpix) v(hit) v(vdd)"]
    return lines + [".endc", ".end"]


def transistor_deck(starts, charges, name):
    """The channel bench's power-up, then the pulses, with a short step over each."""
    points = ["0 0"]
    for start, charge in zip(starts, charges, strict=True):
        points += pulse_points([start], charge)[1:]
    stop = starts[-1] + 100e-9
    return [".include $ROOT/benches/fixture.inc", ".param vstart=0 tramp=1u", *pwl_source(points),
            *step_grid(starts), ".control", "save v(hit) v(vdd) i(vpix) v(xch.din)",
            f"tran 1n {stop:.6e} {starts[0] - 100e-9:.6e}", "let din = v(xch.din)",
            *write_lines(name, ["i(vpix)", "v(hit)", "v(vdd)", "din"]), ".endc", ".end"]


def model_rate_deck(starts):
    stop = starts[-1] + RATE_PERIOD
    return [".include $ROOT/benches/model/fixture.inc", *pwl_source(pulse_points(starts, RATE_FC)), ".control",
            "save v(hit) v(vdd) i(vpix) nch#din", f"tran {RATE_STEP} {stop:.6e}", "let din = v(nch#din)",
            *write_lines("model_rate.dat", ["i(vpix)", "v(hit)", "v(vdd)", "din"]), ".endc", ".end"]


# the records

def commit():
    """The commit of the tree, and how many files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise MeasureError(f"git can't name the commit of the run ({error})") from None
    return head.stdout.strip(), len([line for line in status.stdout.splitlines() if line.strip()])


def show(name, value, digits=3):
    print(f"{name} = {value:.{digits}f}")


def width_record(folder, fit, run):
    fit(folder)
    card = read_card(folder / "params.spice")
    spacing = SPACING_TAU * card["tau_ac"]
    if spacing > MAX_SPACING:
        raise MeasureError(f"tau_ac = {card['tau_ac']:.3g} s puts the pulses more than {MAX_SPACING * 1e6:g} us apart")

    run(folder, "model_width", model_width_deck(WIDTH_FC), buf=True)
    model = []
    for charge in WIDTH_FC:
        model += checked(analyse(read_table(folder / f"model_{charge}.dat")), [charge], f"model at {charge} fC")

    starts = [POWER_UP + number * spacing for number in range(len(TRANSISTOR_FC))]
    run(folder, "transistor_width", transistor_deck(starts, TRANSISTOR_FC, "transistor_width.dat"), buf=True)
    transistor = checked(analyse(read_table(folder / "transistor_width.dat")), TRANSISTOR_FC, "transistors")

    by_charge = dict(zip(WIDTH_FC, model))
    for charge, pulse in zip(TRANSISTOR_FC, transistor):
        show(f"model_width_{charge}_ns", by_charge[charge].width_ns)
        show(f"transistor_width_{charge}_ns", pulse.width_ns)
        show(f"model_delay_{charge}_ns", by_charge[charge].delay_ns)
        show(f"transistor_delay_{charge}_ns", pulse.delay_ns)
        show(f"err_{charge}_pct", error_pct(by_charge[charge].width_ns, pulse.width_ns), 2)
    step, where = smallest_step(WIDTH_FC, [pulse.width_ns for pulse in model])
    show("min_step_ns", step, 4)
    show("min_step_fc", where, 0)
    show("model_walk_ns", walk([by_charge[charge].delay_ns for charge in TRANSISTOR_FC]))
    show("transistor_walk_ns", walk([pulse.delay_ns for pulse in transistor]))

    head, changed = commit()
    record = {"record": "width", "corner": os.environ.get("SIGNOFF_CORNER", ""), "commit": head, "changed": changed,
              "parameters": card, "spacing_us": spacing * 1e6,
              "model": {"charge_fc": list(WIDTH_FC), "width_ns": [p.width_ns for p in model],
                        "delay_ns": [p.delay_ns for p in model]},
              "transistor": {"charge_fc": list(TRANSISTOR_FC), "width_ns": [p.width_ns for p in transistor],
                             "delay_ns": [p.delay_ns for p in transistor]}}
    (folder / "record.json").write_text(json.dumps(record, indent=1))


def train(table, count, what):
    pulses = checked(analyse(table), [RATE_FC] * count, what)
    shifts = baselines(column(table, "time"), column(table, "din"), [pulse.start for pulse in pulses])
    return pulses, shifts


def rate_record(folder, fit, run):
    fit(folder)
    card = read_card(folder / "params.spice")
    count = max(TRANSISTOR_PULSES, math.ceil(SETTLE_TAU * card["tau_ac"] / RATE_PERIOD) + 1)
    if count > MAX_PULSES:
        raise MeasureError(f"tau_ac = {card['tau_ac']:.3g} s needs {count} pulses to settle, more than {MAX_PULSES}")

    starts = [20e-9 + number * RATE_PERIOD for number in range(count)]
    run(folder, "model_rate", model_rate_deck(starts), buf=True)
    model, model_shift = train(read_table(folder / "model_rate.dat"), count, "model train")

    starts = [POWER_UP + number * RATE_PERIOD for number in range(TRANSISTOR_PULSES)]
    run(folder, "transistor_rate", transistor_deck(starts, [RATE_FC] * len(starts), "transistor_rate.dat"), buf=True)
    transistor, transistor_shift = train(read_table(folder / "transistor_rate.dat"), TRANSISTOR_PULSES, "transistor train")

    twentieth = TRANSISTOR_PULSES - 1
    print(f"model_pulses = {count}")
    show("model_train_us", count * RATE_PERIOD * 1e6, 2)
    show("model_shift_mv", model_shift[-1], 2)
    show("model_width_first_ns", model[0].width_ns)
    show("model_width_last_ns", model[-1].width_ns)
    show("model_change_pct", change_pct(model[0].width_ns, model[-1].width_ns), 2)
    show("model_shift_20_mv", model_shift[twentieth], 2)
    show("model_width_20_ns", model[twentieth].width_ns)
    show("model_change_20_pct", change_pct(model[0].width_ns, model[twentieth].width_ns), 2)
    show("transistor_shift_mv", transistor_shift[-1], 2)
    show("transistor_width_first_ns", transistor[0].width_ns)
    show("transistor_width_last_ns", transistor[-1].width_ns)
    show("transistor_change_pct", change_pct(transistor[0].width_ns, transistor[-1].width_ns), 2)
    show("err_first_pct", error_pct(model[0].width_ns, transistor[0].width_ns), 2)
    show("err_20_pct", error_pct(model[twentieth].width_ns, transistor[-1].width_ns), 2)

    head, changed = commit()
    record = {"record": "rate", "corner": os.environ.get("SIGNOFF_CORNER", ""), "commit": head, "changed": changed,
              "parameters": card,
              "model": {"width_ns": [p.width_ns for p in model], "shift_mv": model_shift},
              "transistor": {"width_ns": [p.width_ns for p in transistor], "shift_mv": transistor_shift}}
    (folder / "record.json").write_text(json.dumps(record, indent=1))


# pages

def read_record(folder, kind):
    path = Path(folder) / "record.json"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON ({error})") from None
    if not isinstance(record, dict) or record.get("record") != kind:
        raise MeasureError(f"{path}: not a {kind} record")
    for key in ("commit", "changed", "parameters", "model", "transistor"):
        if key not in record:
            raise MeasureError(f"{path}: no {key!r}")
    series = {"width": ("charge_fc", "width_ns", "delay_ns"), "rate": ("width_ns", "shift_mv")}[kind]
    for side in ("model", "transistor"):
        lengths = set()
        for key in series:
            values = record[side].get(key) if isinstance(record[side], dict) else None
            if not isinstance(values, list) or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
                raise MeasureError(f"{path}: {side} {key} is not a list of numbers")
            lengths.add(len(values))
        if len(lengths) != 1 or lengths == {0}:
            raise MeasureError(f"{path}: the {side} series are empty or of unequal length")
    if kind == "width":
        if record["model"]["charge_fc"] != list(WIDTH_FC):
            raise MeasureError(f"{path}: the model sweep is not 72 to 480 fC in 2 fC steps")
        if record["transistor"]["charge_fc"] != list(TRANSISTOR_FC):
            raise MeasureError(f"{path}: the transistor charges are not {TRANSISTOR_FC}")
    if kind == "rate" and len(record["transistor"]["width_ns"]) != TRANSISTOR_PULSES:
        raise MeasureError(f"{path}: the transistor train is not {TRANSISTOR_PULSES} pulses")
    if kind == "rate" and len(record["model"]["width_ns"]) < TRANSISTOR_PULSES:
        raise MeasureError(f"{path}: the model train is shorter than {TRANSISTOR_PULSES} pulses")
    return record


def records(run, folder, bench):
    """The record of each corner at which the bench gave its rows' figures."""
    corners = []
    for row in run.rows:
        if row.bench == bench:
            corners += [case.corner for case in row.cases if case.corner not in corners]
    order = [corner["name"] for corner in run.corners]
    return {corner: read_record(Path(folder) / "spec" / bench / corner, bench)
            for corner in sorted(corners, key=order.index)}


def paragraph(*sentences):
    return textwrap.fill(" ".join(" ".join(sentences).split()), 90, break_on_hyphens=False, break_long_words=False)


def named(run, bench):
    """The corners at which the bench's rows are judged, in the configuration's order."""
    wanted = {corner for row in run.rows if row.bench == bench for corner in row.corners}
    return [corner["name"] for corner in run.corners if corner["name"] in wanted]


def commit_words(found):
    heads = sorted({(record["commit"], record["changed"]) for record in found.values()})
    words = []
    for head, changed in heads:
        words.append(f"commit {head[:12]}" + (f" with {changed} files changed or not yet committed" if changed else ""))
    return "The record was taken at " + " and ".join(words) + "."


def row_table(run, bench):
    rows = [row for row in run.rows if row.bench == bench]
    corners = [corner["name"] for corner in run.corners if any(corner["name"] in row.corners for row in rows)]
    lines = []
    for row in rows:
        cells = []
        for corner in corners:
            found = [case for case in row.cases if case.corner == corner]
            if corner not in row.corners:
                cells.append("")
            elif not found:
                cells.append("not measured")
            else:
                cells.append(f"{figure(found[0].value)} ({found[0].status})" if row.low is not None or row.high is not None
                             else figure(found[0].value))
        lines.append([row.name + " (stretch)" * row.stretch, row.about, row.limits, row.unit, *cells])
    return list_table(["Row", "Description", "Limit", "Unit", *corners], lines)


def missed_words(run, bench):
    text = []
    for row in run.rows:
        if row.bench != bench:
            continue
        if not row.cases:
            text += [f"Row {row.name} was not measured: {row.fault}", ""]
            continue
        absent = [corner for corner in row.corners if corner not in {case.corner for case in row.cases}]
        if absent:
            text += [f"Row {row.name} has no figure at {', '.join(absent)}.", ""]
        missed = [case for case in row.cases if case.status == "missed"]
        if missed:
            kind = "stretch row" if row.stretch else "row"
            text += [f"The {kind} {row.name} ({row.limits} {row.unit}) is missed at {missed_where(row, missed)}.", ""]
    return text


def parameter_table(found):
    return list_table(["Corner", *[title for _key, title, _scale in PARAMETERS]],
                      [[corner, *[figure(record["parameters"][key] * scale) if key in record["parameters"] else "none"
                                  for key, _title, scale in PARAMETERS]] for corner, record in found.items()])


def transistor_words(run):
    drawn = {case.netlist for row in run.rows for case in row.cases}
    if drawn == {"disc extracted"}:
        return ("Transistor figures come from the schematic of every block but the discriminator, "
                "which is simulated from its extracted layout (capacitance only).")
    return f"Transistor figures come from the netlists named in the run line ({', '.join(sorted(drawn)) or 'none'})."


def width_page(run, folder):
    found = records(run, folder, "width")
    if not found:
        raise MeasureError(f"{folder}: the width bench gave no figure at any corner")
    title = "Width record"
    text = [title, "=" * len(title), "",
            paragraph("The width of HIT measures the charge of a pixel pulse. This record gives the width and",
                      "the delay of the rising edge against charge from 72 to 480 fC in 2 fC steps, from the",
                      "Verilog-A model with the parameters fitted at each corner, and from the transistor channel",
                      "at 72, 240 and 480 fC beside it."), "",
            paragraph("Each charge of the model is one transient from the model's operating point, which is",
                      "its settled state, with a time step of at most 10 ps. The transistor channel is powered",
                      "up as in the channel bench (supply ramp over 1 us, first pulse at 24 us), and its pulses",
                      "are ten fitted tau_AC apart, so that the AC coupling has settled before each. Its step is",
                      "held near 25 ps over each pulse by a grid of breakpoints. Widths and delays are taken at",
                      "VDD/2, and the delay is counted from the start of the input pulse."), "",
            paragraph(run_words(run, "record-width"), commit_words(found), transistor_words(run)), "",
            "Rows", "----", ""]
    text += row_table(run, "width") + [""] + missed_words(run, "width")

    text += ["Model against transistors", "-------------------------", ""]
    lines = []
    for corner, record in found.items():
        model = dict(zip(record["model"]["charge_fc"], zip(record["model"]["width_ns"], record["model"]["delay_ns"])))
        for charge, width, delay in zip(*(record["transistor"][key] for key in ("charge_fc", "width_ns", "delay_ns"))):
            lines.append([corner, charge, figure(model[charge][0]), figure(width),
                          f"{(model[charge][0] - width) / width * 100:+.2f}", figure(model[charge][1]), figure(delay)])
    text += list_table(["Corner", "Charge (fC)", "Model width (ns)", "Transistor width (ns)", "Model error (%)",
                        "Model delay (ns)", "Transistor delay (ns)"], lines)
    text += ["", "The model's error is signed here, positive where the model is wider, and the rows judge",
             "its magnitude.", "", "Sweep of the model", "------------------", ""]
    lines = []
    for corner, record in found.items():
        charges, widths, delays = (record["model"][key] for key in ("charge_fc", "width_ns", "delay_ns"))
        step, where = smallest_step(charges, widths)
        lines.append([corner, figure(widths[0]), figure(widths[-1]), figure(step), f"{where:g} to {where + 2:g}",
                      figure(walk(delays))])
    text += list_table(["Corner", "Width at 72 fC (ns)", "Width at 480 fC (ns)", "Smallest step (ns)",
                        "Where (fC)", "Delay spread (ns)"], lines)
    text += ["", paragraph("The delay spread is over the whole model sweep. The plots below are drawn from this run",
                           "by the same target, with the model as lines and the transistors as points."), "",
             ".. image:: width_charge.png", "", ".. image:: walk.png", "",
             "Fitted parameters", "-----------------", "",
             "The model card of each corner, as the fit wrote it into the run folder.", ""]
    text += parameter_table(found)
    absent = [corner for corner in named(run, "width") if corner not in found]
    text += ["", "Not run", "-------", "",
             "The transistor channel was run at 72, 240 and 480 fC only, and the model sweep is not",
             "compared with transistors between those charges. No mismatch sample and no crossing corner",
             "was run, and the model carries no noise, so no jitter is recorded here."]
    if absent:
        text += ["", f"The width bench gave no record at {', '.join(absent)}."]
    return "\n".join(text) + "\n"


def rate_page(run, folder):
    found = records(run, folder, "rate")
    if not found:
        raise MeasureError(f"{folder}: the rate bench gave no figure at any corner")
    title = "Rate record"
    twentieth = TRANSISTOR_PULSES - 1
    ratios = [TRANSISTOR_PULSES * RATE_PERIOD / record["parameters"]["tau_ac"] for record in found.values()
              if record["parameters"].get("tau_ac", 0) > 0]
    if not ratios:
        raise MeasureError(f"{folder}: no rate record gives tau_ac")
    spans = f"{min(ratios):.2g}" if f"{min(ratios):.2g}" == f"{max(ratios):.2g}" else f"{min(ratios):.2g} to {max(ratios):.2g}"
    text = [title, "=" * len(title), "",
            paragraph("At a high rate of pulses the AC coupling carries the mean of the CSA output, so the",
                      "baseline at DIN moves away from VMID, towards VDD, and later pulses cross the threshold",
                      "for a shorter time. This record gives that baseline shift and the change of the HIT",
                      f"width for {RATE_FC} fC pulses every {RATE_PERIOD * 1e9:g} ns (10 MHz)."), "",
            paragraph(f"The model runs from its operating point for {SETTLE_TAU} fitted tau_AC or more, so that",
                      "the baseline has settled, with a time step of at most 20 ps. The transistor channel is",
                      f"powered up as in the channel bench and then takes {TRANSISTOR_PULSES} pulses, which is",
                      f"{spans} fitted tau_AC, so its baseline has not settled. The model's figures at the",
                      "twentieth pulse are given beside it. The baseline is the mean of DIN over the 5 ns before",
                      "a pulse, against that before the first pulse, and a positive shift is towards VDD. A",
                      "width change is that of the later pulse against the first."), "",
            paragraph(run_words(run, "record-rate"), commit_words(found), transistor_words(run)), "",
            "Rows", "----", ""]
    text += row_table(run, "rate") + [""] + missed_words(run, "rate")
    text += ["Model", "-----", ""]
    lines = []
    for corner, record in found.items():
        widths, shifts = record["model"]["width_ns"], record["model"]["shift_mv"]
        lines.append([corner, len(widths), figure(shifts[-1]), figure(widths[0]), figure(widths[-1]),
                      f"{change_pct(widths[0], widths[-1]):+.2f}", figure(shifts[twentieth]), figure(widths[twentieth]),
                      f"{change_pct(widths[0], widths[twentieth]):+.2f}"])
    text += list_table(["Corner", "Pulses", "Settled shift (mV)", "First width (ns)", "Last width (ns)",
                        "Change (%)", "Shift at 20 (mV)", "Width at 20 (ns)", "Change at 20 (%)"], lines)
    text += ["", "Transistors", "-----------", ""]
    lines = []
    for corner, record in found.items():
        widths, shifts = record["transistor"]["width_ns"], record["transistor"]["shift_mv"]
        lines.append([corner, len(widths), figure(shifts[-1]), figure(widths[0]), figure(widths[-1]),
                      f"{change_pct(widths[0], widths[-1]):+.2f}"])
    text += list_table(["Corner", "Pulses", "Shift at 20 (mV)", "First width (ns)", "Width at 20 (ns)",
                        "Change (%)"], lines)
    text += ["", "Fitted parameters", "-----------------", "",
             "The model card of each corner, as the fit wrote it into the run folder.", ""]
    text += parameter_table(found)
    absent = [corner for corner in named(run, "rate") if corner not in found]
    text += ["", "Not run", "-------", "",
             "Only typical and ss_hot were run. The transistor train stops after twenty pulses, so the",
             "settled shift is a model figure alone. Other rates and charges were not run."]
    if absent:
        text += ["", f"The rate bench gave no record at {', '.join(absent)}."]
    return "\n".join(text) + "\n"


# commands

def command(kind, argv):
    from swathread.model import fit_corner, run_deck

    os.environ.setdefault("ROOT", str(ROOT))
    folder = run_folder(argv).resolve()
    (width_record if kind == "width" else rate_record)(folder, fit_corner, run_deck)


def write_page(kind, argv):
    if len(argv) != 3:
        raise ConfigError(f"usage: python3 -m swathread.records {kind}-page CONFIG RUN_FOLDER PAGE")
    config, folder, target = argv
    text = (width_page if kind == "width" else rate_page)(load(config, folder), folder)
    Path(target).write_text(text)
    print(f"wrote {target}")


def main(argv):
    actions = {"width": lambda rest: command("width", rest), "rate": lambda rest: command("rate", rest),
               "width-page": lambda rest: write_page("width", rest), "rate-page": lambda rest: write_page("rate", rest)}
    if not argv or argv[0] not in actions:
        raise ConfigError(f"first argument must be one of {', '.join(actions)}")
    actions[argv[0]](argv[1:])


if __name__ == "__main__":
    sys.exit(guarded(main, sys.argv[1:]))
