import csv
import hashlib
import json
import re
import os
import subprocess
from datetime import datetime, timezone
from pathlib import Path

import numpy as np
import pytest

from swathread import MeasureError
from swathread.crossings import main as crossings_main
from swathread.post import SCAN_FC, least_firing, main as post_main
from swathread.scan import committed_code, main as scan_main, spread
from judged import item, spec_report, stretch_note, words
from rst import list_rows

STAMP = datetime(2025, 3, 4, 5, 6, tzinfo=timezone.utc).timestamp()
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def write_table(path, names, columns):
    rows = [" ".join(names)] + [" ".join(f"{v:.9e}" for v in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


# least charge that fires

def test_least_firing_charge():
    charges = list(SCAN_FC)
    assert least_firing(charges, [int(q >= 48) for q in charges]) == 48


@pytest.mark.parametrize("order", [1, -1])
def test_least_firing_charge_in_either_order(order):
    charges = [30, 40, 50, 60, 70][::order]
    hits = [int(q >= 50) for q in charges]
    assert least_firing(charges, hits) == 50


def test_double_hits_still_fire():
    assert least_firing([30, 32, 34, 36], [0, 1, 2, 1]) == 32


@pytest.mark.parametrize("hits", [
    [0, 0, 0, 0],
    [1, 1, 1, 1],
    [0, 1, 0, 1],
])
def test_scan_without_a_clean_edge_fails(hits):
    with pytest.raises(MeasureError):
        least_firing([30, 32, 34, 36], hits)


def test_scan_of_one_charge_fails():
    with pytest.raises(MeasureError):
        least_firing([40], [1])


# scan post function

def scan_run(folder, threshold_fc, gain_mv_fc, charges=SCAN_FC, skip=(), level_mv=45.0):
    time = np.linspace(0, 80e-9, 8001)
    for charge in charges:
        if charge in skip:
            continue
        peak = charge * 1e-15 / 0.8e-9
        current = np.interp(time, [20e-9, 20.2e-9, 20.8e-9, 21e-9], [0, peak, peak, 0], left=0, right=0)
        # the peak bends by 0.05 mV a fC below 72 fC, so the gain is only right at 72 fC
        peak_mv = gain_mv_fc * charge + 0.05 * (72 - charge)
        din = 0.9 - peak_mv * 1e-3 * np.interp(time, [20e-9, 24e-9, 60e-9], [0, 1, 0], left=0, right=0)
        hit = 1.8 * ((time > 25e-9) & (time < 35e-9)) if charge >= threshold_fc else 0 * time
        vth = 0.9 - level_mv * 1e-3 + 0.2e-3 * np.interp(time, [20e-9, 24e-9, 60e-9], [0, 1, 0], left=0, right=0)
        write_table(folder / f"hit_{charge}f.dat", ["time", "i(vpix)", "v(hit)", "v(vdd)", "din", "vth"],
                    [time, -current, hit, 1.8 + 0 * time, din, vth])


def test_scan_prints_threshold_and_gain(tmp_path, capsys):
    scan_run(tmp_path, 52, 0.9)
    post_main(["scan", str(tmp_path)])
    out = capsys.readouterr().out
    assert "threshold_fc = 52.0\n" in out
    assert "threshold_mv = 47.80\n" in out
    assert "gain_mv_fc = 0.9000\n" in out
    assert "50:0 52:1" in out
    assert "dac_level_mv = 45.00\n" in out
    assert "dac_level_fc = 50.00\n" in out
    assert "threshold_excess_fc = 2.00\n" in out


def test_scan_excess_follows_the_dac_level(tmp_path, capsys):
    scan_run(tmp_path, 48, 1.2, level_mv=36.0)
    post_main(["scan", str(tmp_path)])
    out = capsys.readouterr().out
    assert "dac_level_fc = 30.00\n" in out
    assert "threshold_excess_fc = 18.00\n" in out


def test_scan_with_vth_above_din_fails(tmp_path):
    scan_run(tmp_path, 48, 1.0, level_mv=-5.0)
    with pytest.raises(MeasureError, match="above DIN"):
        post_main(["scan", str(tmp_path)])


def test_scan_with_a_missing_file_fails(tmp_path):
    scan_run(tmp_path, 52, 0.9, skip=(60,))
    with pytest.raises(MeasureError, match="hit_60f.dat"):
        post_main(["scan", str(tmp_path)])


def test_scan_with_a_wrong_charge_fails(tmp_path):
    scan_run(tmp_path, 52, 0.9)
    scan_run(tmp_path, 52, 0.9, charges=[80])
    (tmp_path / "hit_80f.dat").rename(tmp_path / "hit_40f.dat")
    with pytest.raises(MeasureError, match="not the scan"):
        post_main(["scan", str(tmp_path)])


# signoff run folders

CONFIG = """\
kind = "models"
kit = "sky130"
[models]
no_liberty = "test"
[library]
cells = ["csa", "bias", "acc", "dac", "disc"]
[[corner]]
name = "cold"
process = "ss"
vdd = 1.62
temp = 0
res = "low"
cap = "low"
[[corner]]
name = "hot"
process = "ff"
vdd = 1.98
temp = 85
[[spec]]
name = "pm"
figure = "loop.pm_deg"
min = 45
unit = "deg"
at = {csrc = [0.0, 1e-12]}
about = "Phase margin"
[[spec]]
name = "step"
figure = "dac.step_mv"
min = 1.2
max = 2.5
unit = "mV"
about = "Step | at DIN"
"""

VALUES = [
    ["pm", "cold csrc=0.0", "67.36", "deg", "schematic"],
    ["pm", "cold csrc=1e-12", "70.1", "deg", "schematic"],
    ["pm", "hot csrc=0.0", "52.5", "deg", "schematic"],
    ["pm", "hot csrc=1e-12", "44.5", "deg", "schematic"],
    ["step", "cold", "2.6", "mV", "configured"],
    ["step", "hot", "1.75", "mV", "configured"],
]


def run_folder(root, name, config, table_rows, values, report=None):
    (root / f"{name}.toml").write_text(config)
    folder = root / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "table.md").write_text(HEADER + "".join(f"| {about} | x | x | x | x | x | x | {status} |\n"
                                                                 for about, status in table_rows))
    with open(folder / "spec" / "values.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerows(values)
    (folder / "report.json").write_text(json.dumps(report))
    benches = {line.split('"')[1]: line.split('"')[3].split(".")[0]
               for line in re.findall(r'name = "[^"]+"\nfigure = "[^"]+"', config)}
    for row, _where, _value, _unit, netlist in values:
        run = folder / "spec" / benches[row] / "tt"
        run.mkdir(parents=True, exist_ok=True)
        header = "* disc, extracted by Magic" if netlist == "configured" else "* csa"
        (run / "cells.spice").write_text(f"* The cells of bench {benches[row]}\n{header}\n")
    (folder / "netlists").mkdir()
    for cell in ("acc", "csa", "disc.schematic", "csa.schematic", "sky130_fd_sc_hd__buf_1.schematic"):
        (folder / "netlists" / f"{cell}.spice").write_text("*\n")
    os.utime(folder / "report.json", (STAMP, STAMP))
    return str(root / f"{name}.toml"), folder


PM_WORDS = words(44.5, "deg", "at least 45", "hot csrc=1e-12", [67.36, 70.1, 52.5, 44.5], 1)
STEP_WORDS = words(2.6, "mV", "at least 1.2, at most 2.5", "cold", [2.6, 1.75], 1)
CROSSING_REPORT = spec_report("crossings", [item("pm", False, PM_WORDS), item("step", False, STEP_WORDS)], [
    "disc, sky130_fd_sc_hd__buf_1: simulated from the SPICE netlist, with no layout extracted",
    "csa, bias and 1 more: simulated from the SPICE netlist, with no layout extracted"])


def crossing_folder(tmp_path, values=VALUES, report=CROSSING_REPORT, step_status="missed"):
    rows = [("Phase margin", "missed on the schematic"), (r"Step \| at DIN", step_status)]
    return run_folder(tmp_path, "crossings", CONFIG, rows, values, report)


def test_crossings_page_lists_every_case(tmp_path):
    config, folder = crossing_folder(tmp_path)
    page = tmp_path / "crossings.rst"
    crossings_main([config, str(folder), str(page)])
    text = page.read_text()
    rows, text = list_rows(text), " ".join(text.split())
    assert ["pm", "hot", "csrc=1e-12", "44.5", "deg", "missed", "schematic"] in rows
    assert ["pm", "cold", "csrc=0.0", "67.36", "deg", "met", "schematic"] in rows
    assert ["step", "cold", "", "2.6", "mV", "missed", "disc extracted"] in rows
    assert ["step", "hot", "", "1.75", "mV", "met", "disc extracted"] in rows
    assert ["Step | at DIN", "at least 1.2, at most 2.5", "mV"] == rows[rows.index(["Row", "Description", "Limit", "Unit"]) + 2][1:]
    assert ["hot", "ff", "typical", "1.98", "85"] in rows
    assert ["cold", "ss", "low", "1.62", "0"] in rows
    assert ["Row", "cold", "hot"] in rows
    assert ["pm (deg)", "67.36 (csrc=0.0)", "missed: 44.5 (csrc=1e-12)"] in rows
    assert ["step (mV)", "missed: 2.6", "1.75"] in rows
    assert "2 of 6 cases are missed:" in text
    assert "- pm at hot csrc=1e-12: 44.5 deg" in text
    assert "- step at cold: 2.6 mV" in text
    assert "2025-03-04 05:06 UTC, verdict PARTIAL, spec check fail" in text
    assert "Cells simulated from their schematic: disc. Cells simulated from their extracted layout: acc, csa." in text
    assert "generated by ``make crossings`` and must not be edited" in text


def test_crossings_page_names_a_row_that_was_not_measured(tmp_path):
    report = spec_report("crossings", [item("pm", False, PM_WORDS), item(
        "step", False, "2 of 2 runs gave no value: at cold, the run timed out")], verdict="FAIL")
    config, folder = crossing_folder(tmp_path, VALUES[:4], report, "not measured")
    page = tmp_path / "crossings.rst"
    crossings_main([config, str(folder), str(page)])
    text = page.read_text()
    assert ["step", "hot", "", "none", "mV", "not measured", ""] in list_rows(text)
    text = " ".join(text.split())
    assert "Row step was not measured: 2 of 2 runs gave no value: at cold, the run timed out" in text


@pytest.mark.parametrize("damage", [
    "no report", "garbled report", "other run", "no spec check", "no table", "table row renamed",
    "no values", "bad value", "unknown row", "unknown corner", "corner missing", "no netlists",
    "no status of a row", "status unlike the table", "worst case not in the run", "count above the run's",
    "count below the run's", "no count of missed cases", "garbled result",
])
def test_crossings_page_refuses_a_damaged_run(tmp_path, damage):
    config, folder = crossing_folder(tmp_path)
    report = folder / "report.json"
    table, values = folder / "spec" / "table.md", folder / "spec" / "values.csv"
    if damage == "no report":
        report.unlink()
    elif damage == "garbled report":
        report.write_text(report.read_text()[:40])
    elif damage == "other run":
        report.write_text(report.read_text().replace('"crossings"', '"swathread"'))
    elif damage == "no spec check":
        report.write_text(json.dumps({"name": "crossings", "verdict": "PASS", "checks": {}}))
    elif damage == "no table":
        table.unlink()
    elif damage == "table row renamed":
        table.write_text(table.read_text().replace("Phase margin", "Gain"))
    elif damage == "no values":
        values.unlink()
    elif damage == "bad value":
        values.write_text(values.read_text().replace("70.1", "seventy"))
    elif damage == "unknown row":
        values.write_text(values.read_text() + "gain,hot,3,dB,schematic\n")
    elif damage == "unknown corner":
        values.write_text(values.read_text().replace("hot csrc=0.0", "warm csrc=0.0"))
    elif damage == "no netlists":
        for path in (folder / "netlists").iterdir():
            path.unlink()
    elif damage == "corner missing":
        values.write_text("".join(line for line in values.read_text().splitlines(True) if not line.startswith("step,hot")))
    elif damage == "no status of a row":
        report.write_text(json.dumps(spec_report("crossings", [item("pm", False, PM_WORDS)])))
    elif damage == "status unlike the table":
        report.write_text(json.dumps(spec_report("crossings", [item("pm", False, PM_WORDS), item("step", True, STEP_WORDS)])))
    elif damage == "worst case not in the run":
        report.write_text(report.read_text().replace("at cold", "at warm"))
    elif damage == "count above the run's":
        report.write_text(report.read_text().replace("4 values", "5 values"))
    elif damage == "count below the run's":
        report.write_text(report.read_text().replace("4 values", "3 values"))
    elif damage == "no count of missed cases":
        report.write_text(report.read_text().replace(", 1 outside", ""))
    elif damage == "garbled result":
        report.write_text(report.read_text().replace("(at least 45)", "at least 45"))
    page = tmp_path / "crossings.rst"
    with pytest.raises(MeasureError):
        crossings_main([config, str(folder), str(page)])
    assert not page.exists()


# threshold scan page

SCAN_CONFIG = """\
kind = "models"
kit = "sky130"
[models]
no_liberty = "test"
[library]
cells = ["csa", "bias", "acc", "dac", "disc"]
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"
[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = 0
res = "low"
cap = "low"
[[spec]]
name = "threshold"
figure = "scan.threshold_fc"
unit = "fC"
stretch = true
[[spec]]
name = "threshold_peak"
figure = "scan.threshold_mv"
unit = "mV"
stretch = true
[[spec]]
name = "dac_level"
figure = "scan.dac_level_fc"
unit = "fC"
stretch = true
[[spec]]
name = "threshold_excess"
figure = "scan.threshold_excess_fc"
min = -4
max = 4
unit = "fC"
corners = ["tt"]
[[spec]]
name = "gain"
figure = "scan.gain_mv_fc"
min = 0.9
max = 1.0
unit = "mV/fC"
[[spec]]
name = "threshold_mismatch"
figure = "scan.threshold_fc"
max = 65
unit = "fC"
stretch = true
samples = 4
corners = ["ss_hot", "ff_cold"]
"""

NOMINAL = {"tt": (48, 46.7, 0.988), "ss_hot": (54, 47.1, 0.87), "ff_cold": (44, 45.0, 0.96)}
SAMPLES = {"ss_hot": [50, 46, 56, 48], "ff_cold": [44, 48, 42, 46]}
GAIN_WORDS = words(0.87, "mV/fC", "at least 0.9, at most 1", "ss_hot", [0.988, 0.87, 0.96], 1)


def git(folder, *words):
    return subprocess.run(["git", "-c", "user.name=swathread", "-c", "user.email=swathread@localhost", *words],
                          cwd=folder, capture_output=True, text=True, check=True).stdout.strip()


def committed(folder, files):
    """A repository holding the files, committed once; returns the commit."""
    git(folder, "init", "-q")
    for name, text in files.items():
        (folder / name).write_text(text)
    git(folder, "add", *files)
    git(folder, "commit", "-q", "-m", "scan inputs")
    return git(folder, "rev-parse", "HEAD")


def digests(folder, names):
    return {name: hashlib.sha256((folder / name).read_bytes()).hexdigest() for name in names}


def test_source_commit_of_unchanged_inputs(tmp_path):
    from swathread.specrun import commit_words, source_commit
    commit = committed(tmp_path, {"scan.sp": "deck\n", "threshold.inc": ".param code=10\n"})
    (tmp_path / "disc.gds").write_bytes(b"layout")
    found = source_commit(digests(tmp_path, ["scan.sp", "threshold.inc", "disc.gds"]), tmp_path)
    assert found == (commit, [])
    assert commit_words(*found) == f"The run read the files of commit {commit[:12]}."


def test_source_commit_names_inputs_changed_since(tmp_path):
    from swathread.specrun import commit_words, source_commit
    commit = committed(tmp_path, {"scan.sp": "deck\n", "threshold.inc": ".param code=10\n", "csa.spice": "*\n"})
    inputs = digests(tmp_path, ["scan.sp", "threshold.inc", "csa.spice"])
    (tmp_path / "scan.sp").write_text("other deck\n")
    (tmp_path / "csa.spice").write_text("* other\n")
    inputs.update(digests(tmp_path, ["scan.sp", "csa.spice"]))
    found = source_commit(inputs, tmp_path)
    assert found == (commit, ["csa.spice", "scan.sp"])
    assert " ".join(commit_words(*found).split()) == (f"The run read the files of commit {commit[:12]}, "
                                                     "except csa.spice and scan.sp, which differ from it.")


@pytest.mark.parametrize("case", ["no inputs", "no input in the commit", "no repository"])
def test_source_commit_that_cannot_be_named_fails(tmp_path, case):
    from swathread.specrun import source_commit
    if case != "no repository":
        committed(tmp_path, {"scan.sp": "deck\n"})
    inputs = {} if case == "no inputs" else {"build/disc.gds": "0" * 64}
    with pytest.raises(MeasureError):
        source_commit(inputs, tmp_path)


def scan_folder(monkeypatch, tmp_path, samples=SAMPLES, include_text=".param code=12\n", nominal=NOMINAL,
                gain=("missed", GAIN_WORDS)):
    monkeypatch.chdir(tmp_path)
    committed(tmp_path, {"threshold.inc": include_text})
    include = Path("threshold.inc")
    values = [[name, corner, str(figures[number]), "", "schematic"]
              for number, name in enumerate(["threshold", "threshold_peak", "gain"])
              for corner, figures in nominal.items()]
    level = {corner: figures[0] - 2.5 for corner, figures in nominal.items()}
    values += [["dac_level", corner, str(value), "fC", "schematic"] for corner, value in level.items()]
    values += [["threshold_excess", "tt", "2.5", "fC", "schematic"]]
    values += [["threshold_mismatch", f"{corner} sample {number + 1}", str(value), "fC", "schematic"]
               for corner, found in samples.items() for number, value in enumerate(found)]
    spread = [value for found in samples.values() for value in found]
    notes = [stretch_note("threshold", "measured", words(48, "fC", "no limit", "tt", [48, 54, 44])),
             stretch_note("threshold_peak", "measured", words(46.7, "mV", "no limit", "tt", [46.7, 47.1, 45.0])),
             stretch_note("threshold_mismatch", "met", words(max(spread), "fC", "at most 65", "ss_hot sample 3", spread))]
    notes += [stretch_note("dac_level", "measured", words(max(level.values()), "fC", "no limit", "tt",
                                                        list(level.values())))]
    judged = [item("gain", gain[0] == "met", gain[1]), item("threshold_excess", True, words(2.5, "fC", "at least -4, at most 4", "tt", [2.5]))]
    report = spec_report("scan", judged, notes, status="fail",
                         inputs={include.as_posix(): hashlib.sha256(include.read_bytes()).hexdigest()})
    rows = [("threshold", "measured (stretch)"), ("threshold_peak", "measured (stretch)"),
            ("dac_level", "measured (stretch)"), ("threshold_excess", "met"), ("gain", gain[0]),
            ("threshold_mismatch", "met (stretch)")]
    config, folder = run_folder(tmp_path, "scan", SCAN_CONFIG, rows, values, report)
    return config, folder, include


def test_scan_page_gives_nominal_and_spread(tmp_path, monkeypatch):
    config, folder, include = scan_folder(monkeypatch, tmp_path)
    page = tmp_path / "scan.rst"
    scan_main([config, str(folder), str(include), str(page)])
    text = page.read_text()
    rows, text = list_rows(text), " ".join(text.split())
    assert ["ss_hot", "54", "47.1", "0.87", "51.5", "", "schematic"] in rows
    assert ["tt", "48", "46.7", "0.988", "45.5", "2.5", "schematic"] in rows
    sigma_hot = np.std([50, 46, 56, 48], ddof=1)
    assert ["ss_hot", "4", "46", "56", "50", f"{sigma_hot:.4g}", f"{50 + 3 * sigma_hot:.4g}", "54"] in rows
    assert ["ff_cold", "4", "42", "48", "45", f"{np.std([44, 48, 42, 46], ddof=1):.4g}"] == rows[-1][:6]
    assert "Row gain (at least 0.9, at most 1 mV/fC) is missed at ss_hot (0.87 mV/fC)." in text
    assert "committed threshold code (12)" in text
    assert "generated by ``make scan``" in text
    assert f"The run read the files of commit {git(tmp_path, 'rev-parse', 'HEAD')[:12]}." in text


def test_scan_page_takes_every_case_of_a_row_missed_throughout(tmp_path, monkeypatch):
    nominal = {"tt": (48, 46.7, 1.1), "ss_hot": (54, 47.1, 0.87), "ff_cold": (44, 45.0, 1.04)}
    gain = ("missed", words(1.1, "mV/fC", "at least 0.9, at most 1", "tt", [1.1, 0.87, 1.04], 3))
    config, folder, include = scan_folder(monkeypatch, tmp_path, nominal=nominal, gain=gain)
    page = tmp_path / "scan.rst"
    scan_main([config, str(folder), str(include), str(page)])
    assert ("Row gain (at least 0.9, at most 1 mV/fC) is missed at tt (1.1 mV/fC), ss_hot (0.87 mV/fC), "
            "ff_cold (1.04 mV/fC).") in " ".join(page.read_text().split())


def test_scan_page_names_no_miss_of_a_met_row(tmp_path, monkeypatch):
    nominal = {"tt": (48, 46.7, 0.95), "ss_hot": (54, 47.1, 0.91), "ff_cold": (44, 45.0, 0.99)}
    gain = ("met", words(0.99, "mV/fC", "at least 0.9, at most 1", "ff_cold", [0.95, 0.91, 0.99]))
    config, folder, include = scan_folder(monkeypatch, tmp_path, nominal=nominal, gain=gain)
    page = tmp_path / "scan.rst"
    scan_main([config, str(folder), str(include), str(page)])
    assert "missed" not in page.read_text()


def test_scan_page_counts_the_misses_that_the_report_does_not_name(tmp_path, monkeypatch):
    nominal = {"tt": (48, 46.7, 0.988), "ss_hot": (54, 47.1, 0.87), "ff_cold": (44, 45.0, 1.04)}
    gain = ("missed", words(1.04, "mV/fC", "at least 0.9, at most 1", "ff_cold", [0.988, 0.87, 1.04], 2))
    config, folder, include = scan_folder(monkeypatch, tmp_path, nominal=nominal, gain=gain)
    page = tmp_path / "scan.rst"
    scan_main([config, str(folder), str(include), str(page)])
    flat = " ".join(page.read_text().split())
    assert ("Row gain (at least 0.9, at most 1 mV/fC) is missed at ff_cold (1.04 mV/fC), and at 1 of "
            "its 2 other cases, which the report does not name.") in flat
    assert "ss_hot (0.87" not in flat


@pytest.mark.parametrize("row", ["gain", "threshold_mismatch"])
def test_scan_page_refuses_a_report_without_a_row_status(tmp_path, row, monkeypatch):
    config, folder, include = scan_folder(monkeypatch, tmp_path)
    report = json.loads((folder / "report.json").read_text())
    spec = report["checks"]["spec"]
    spec["items"] = [entry for entry in spec["items"] if entry["name"] != row]
    spec["notes"] = [note for note in spec["notes"] if not note.startswith(f"stretch row {row},")]
    (folder / "report.json").write_text(json.dumps(report))
    with pytest.raises(MeasureError, match=f"no status of (stretch )?row {row}"):
        scan_main([config, str(folder), str(include), str(tmp_path / "scan.rst")])


@pytest.mark.parametrize("values", [[46, 50, 56, 48], [56, 50, 48, 46], [48, 56, 46, 50]])
def test_spread_in_any_order(values):
    least, greatest, mean, sigma = spread(values)
    assert (least, greatest, mean) == (46, 56, 50)
    assert sigma == pytest.approx(np.std(values, ddof=1))


def test_spread_of_one_sample_fails():
    with pytest.raises(MeasureError):
        spread([48])


def test_scan_page_refuses_a_short_sample_set(tmp_path, monkeypatch):
    config, folder, include = scan_folder(monkeypatch, tmp_path, {"ss_hot": [50, 46, 56], "ff_cold": [44, 48, 42, 46]})
    page = tmp_path / "scan.rst"
    with pytest.raises(MeasureError, match="3 samples at ss_hot"):
        scan_main([config, str(folder), str(include), str(page)])
    assert not page.exists()


def test_scan_page_refuses_a_changed_code(tmp_path, monkeypatch):
    config, folder, include = scan_folder(monkeypatch, tmp_path)
    include.write_text(".param code=13\n")
    with pytest.raises(MeasureError, match="changed"):
        committed_code(include, json.loads((folder / "report.json").read_text())["inputs"])


@pytest.mark.parametrize("text", ["", "* no code\n", ".param code=12\n.param code=13\n"])
def test_scan_page_refuses_an_include_without_one_code(tmp_path, text, monkeypatch):
    config, folder, include = scan_folder(monkeypatch, tmp_path, include_text=text)
    with pytest.raises(MeasureError):
        scan_main([config, str(folder), str(include), str(tmp_path / "scan.rst")])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_case_is_nearest_a_bound_in_either_order(order):
    from swathread.crossings import worst
    from swathread.specrun import Case, Row
    lower = Row("pm", "loop", "pm", "deg", 45, None, ["hot"], 0, False)
    upper = Row("cur", "dac", "cur", "uA", None, 6, ["hot"], 0, False)
    both = Row("step", "dac", "step", "mV", 1.2, 2.5, ["hot"], 0, False)
    found = [Case("hot", "", value, "schematic") for value in (1.3, 2.0, 2.45)][::order]
    assert worst(lower, found).value == 1.3
    assert worst(upper, found).value == 2.45
    assert worst(both, found).value == 2.45
    assert worst(both, [Case("hot", "", value, "") for value in (1.25, 2.0)][::order]).value == 1.25


def test_worst_case_of_nothing_fails():
    from swathread.crossings import worst
    from swathread.specrun import Row
    with pytest.raises(MeasureError):
        worst(Row("pm", "loop", "pm", "deg", 45, None, ["hot"], 0, False), [])
