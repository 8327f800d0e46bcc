import csv
import json
import os
import tomllib
from datetime import datetime, timezone
from pathlib import Path

import numpy as np
import pytest

from swathread import MeasureError
from swathread import records
from swathread.curves import main as curves_main, scan_share
from swathread.post import SCAN_FC
from swathread.records import (baselines, change_pct, error_pct, main as records_main, rate_record, read_card,
                               smallest_step, walk, width_record)
from judged import item, spec_report, stretch_note, words
from rst import list_rows

CONFIG = Path(__file__).resolve().parent.parent / "benches" / "records.toml"
STAMP = datetime(2025, 3, 4, 5, 6, tzinfo=timezone.utc).timestamp()
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
CARD = ("* swathread_model fitted at tt by swathread.fit\n"
        ".model swathread_fit swathread_model (gain_mv_fc=1.02 tau_r=1.1n tau_f=5.2e-9\n"
        "+ tau_ac=0.5u vth_zero=-12e-3 vth_step=1.75m vos=0.4m hyst=5e-3)\n")


# small measurements

@pytest.mark.parametrize("first, last, expected", [(20.0, 15.0, -25.0), (15.0, 20.0, 100 / 3)])
def test_width_change_in_either_order(first, last, expected):
    assert change_pct(first, last) == pytest.approx(expected)


@pytest.mark.parametrize("first, last", [(None, 15.0), (20.0, None), (0.0, 15.0)])
def test_width_change_without_a_width_fails(first, last):
    with pytest.raises(MeasureError):
        change_pct(first, last)


@pytest.mark.parametrize("model, transistor", [(11.0, 10.0), (9.0, 10.0)])
def test_model_error_is_against_the_transistors_either_side(model, transistor):
    assert error_pct(model, transistor) == pytest.approx(10.0)


def test_model_error_without_a_transistor_width_fails():
    with pytest.raises(MeasureError):
        error_pct(10.0, None)


def test_smallest_step_and_where():
    charges = [72, 74, 76, 78, 80]
    widths = [8.0, 8.4, 8.45, 9.0, 9.3]
    step, where = smallest_step(charges, widths)
    assert step == pytest.approx(0.05)
    assert where == 74


def test_smallest_step_is_negative_where_width_falls():
    step, where = smallest_step([72, 74, 76], [8.0, 8.3, 8.1])
    assert step == pytest.approx(-0.2)
    assert where == 74


@pytest.mark.parametrize("charges, widths", [
    ([72], [8.0]),
    ([72, 74, 76], [8.0, 8.3]),
    ([72, 76, 74], [8.0, 8.3, 8.1]),
    ([72, 74, 76], [8.0, float("nan"), 8.1]),
])
def test_smallest_step_refuses_a_bad_sweep(charges, widths):
    with pytest.raises(MeasureError):
        smallest_step(charges, widths)


def test_walk_is_the_spread_of_delays():
    assert walk([3.1, 4.4, 2.9]) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        walk([3.1, None])


def test_baseline_shift_against_the_first_pulse():
    time = np.linspace(0, 400e-9, 4001)
    din = 0.9 + np.where(time < 100e-9, 0.0, np.where(time < 200e-9, 4e-3, 7e-3))
    shifts = baselines(time, din, [90e-9, 190e-9, 290e-9])
    assert shifts == pytest.approx([0.0, 4.0, 7.0])


def test_baseline_shift_downwards_is_negative():
    time = np.linspace(0, 400e-9, 4001)
    din = 0.9 - 2e-3 * (time > 100e-9)
    assert baselines(time, din, [90e-9, 290e-9])[-1] == pytest.approx(-2.0)


def test_baseline_before_the_data_fails():
    time = np.linspace(0, 400e-9, 4001)
    with pytest.raises(MeasureError):
        baselines(time, 0.9 + 0 * time, [2e-9, 100e-9])


def test_model_card_with_units_and_continuation(tmp_path):
    path = tmp_path / "params.spice"
    path.write_text(CARD)
    card = read_card(path)
    assert card["tau_ac"] == pytest.approx(0.5e-6)
    assert card["tau_r"] == pytest.approx(1.1e-9)
    assert card["vth_step"] == pytest.approx(1.75e-3)
    assert card["hyst"] == pytest.approx(5e-3)


@pytest.mark.parametrize("text", [
    "",
    "* nothing\n",
    ".model other swathread_model (tau_ac=1u)\n",
    ".model swathread_fit swathread_model (tau_ac=fast)\n",
    ".model swathread_fit swathread_model (tau_ac=1u junk)\n",
    ".model swathread_fit swathread_model (tau_ac=1u)\n.model swathread_fit swathread_model (tau_ac=2u)\n",
])
def test_garbled_model_card_fails(tmp_path, text):
    path = tmp_path / "params.spice"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_card(path)


def test_missing_model_card_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_card(tmp_path / "params.spice")


# commands, on analytic waveforms from a stand-in simulator

def segments(*parts):
    return np.unique(np.concatenate([np.arange(start, stop, step) for start, stop, step in parts]))


def hit_table(path, time, pulses, din=None):
    """Trapezoid input pulses and HIT ramps whose VDD/2 crossings lie at the given times."""
    current = np.zeros_like(time)
    hit = np.zeros_like(time)
    ramp = 0.2e-9
    for start, charge, rise, fall in pulses:
        level = charge * 1e-15 / 0.8e-9
        current += np.interp(time, [start, start + 0.2e-9, start + 0.8e-9, start + 1e-9], [0, level, level, 0],
                             left=0, right=0)
        hit = np.maximum(hit, np.clip((time - rise) / ramp + 0.5, 0, 1) * np.clip((fall - time) / ramp + 0.5, 0, 1))
    columns = [time, -current, 1.8 * hit, 1.8 + 0 * time] + ([din] if din is not None else [])
    names = ["time", "i(vpix)", "v(hit)", "v(vdd)"] + (["din"] if din is not None else [])
    rows = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    Path(path).write_text("\n".join(rows) + "\n")


def model_width(charge):
    return 6.0 + 0.03 * charge - 0.5 * (charge == 240)


def model_delay(charge):
    return 4.0 - charge / 240


TRANSISTOR = {72: (9.0, 4.5), 240: (14.0, 3.0), 480: (21.0, 2.5)}


class Simulator:
    def __init__(self, card=CARD, skip=(), twentieth=15.0):
        self.card, self.skip, self.twentieth, self.decks = card, skip, twentieth, []

    def fit(self, folder):
        (folder / "params.spice").write_text(self.card)

    def run(self, folder, name, lines, buf=False):
        self.decks.append((name, lines, buf))
        if name == "model_width":
            for charge in records.WIDTH_FC:
                if charge in self.skip:
                    continue
                time = segments((18e-9, 70e-9, 0.01e-9))
                start = 20e-9
                rise = start + model_delay(charge) * 1e-9
                hit_table(folder / f"model_{charge}.dat", time, [(start, charge, rise, rise + model_width(charge) * 1e-9)])
        elif name == "transistor_width":
            starts = [24e-6, 29e-6, 34e-6]
            time = segments((23.9e-6, 34.1e-6, 1e-9), *[(start - 1e-9, start + 40e-9, 0.01e-9) for start in starts])
            pulses = []
            for start, (charge, (width, delay)) in zip(starts, TRANSISTOR.items()):
                rise = start + delay * 1e-9
                pulses.append((start, charge, rise, rise + width * 1e-9))
            hit_table(folder / "transistor_width.dat", time, pulses)
        elif name in ("model_rate", "transistor_rate"):
            count = 41 if name == "model_rate" else 20
            first = 20e-9 if name == "model_rate" else 24e-6
            starts = [first + number * 100e-9 for number in range(count)]
            time = segments((first - 20e-9, starts[-1] + 100e-9, 0.02e-9))
            # widths fall from 16 ns to the last one, baselines climb 0.25 mV a pulse
            last = self.twentieth if name == "transistor_rate" else 12.0
            widths = np.linspace(16.0, last, count)
            din = np.full_like(time, 0.9)
            for number, start in enumerate(starts):
                din[time > start + 60e-9] = 0.9 + 0.25e-3 * (number + 1)
            hit_table(folder / f"{name}.dat", time,
                      [(start, 240, start + 3e-9, start + 3e-9 + width * 1e-9) for start, width in zip(starts, widths)], din)
        else:
            raise AssertionError(name)
        return ""


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


@pytest.fixture
def short_sweep(monkeypatch):
    monkeypatch.setattr(records, "WIDTH_FC", (72, 74, 78, 240, 480))
    monkeypatch.setattr(records, "SPACING_TAU", 10)


def test_width_record_prints_errors_step_and_walk(tmp_path, capsys, short_sweep):
    simulator = Simulator()
    width_record(tmp_path, simulator.fit, simulator.run)
    found = figures(capsys.readouterr().out)
    assert found["model_width_72_ns"] == pytest.approx(8.16, abs=2e-3)
    assert found["transistor_width_72_ns"] == pytest.approx(9.0, abs=2e-3)
    assert found["err_72_pct"] == pytest.approx(100 * 0.84 / 9.0, abs=0.01)
    assert found["err_240_pct"] == pytest.approx(100 * 1.3 / 14.0, abs=0.01)
    assert found["err_480_pct"] == pytest.approx(100 * 0.6 / 21.0, abs=0.01)
    assert found["min_step_ns"] == pytest.approx(0.06, abs=2e-4)
    assert found["min_step_fc"] == 72
    assert found["model_walk_ns"] == pytest.approx(1.7, abs=2e-3)
    assert found["transistor_walk_ns"] == pytest.approx(2.0, abs=2e-3)
    record = json.loads((tmp_path / "record.json").read_text())
    assert record["model"]["charge_fc"] == [72, 74, 78, 240, 480]
    assert record["spacing_us"] == pytest.approx(5.0)
    assert all(buf for _name, _lines, buf in simulator.decks)
    deck = "\n".join(simulator.decks[1][1])
    assert ".param vstart=0 tramp=1u" in deck and "2.900000e-05 0" in deck


def test_width_record_with_a_missing_charge_fails(tmp_path, short_sweep):
    simulator = Simulator(skip=(74,))
    with pytest.raises(MeasureError, match="model_74.dat"):
        width_record(tmp_path, simulator.fit, simulator.run)
    assert not (tmp_path / "record.json").exists()


def test_width_record_with_a_far_apart_sweep_fails(tmp_path, short_sweep):
    simulator = Simulator(card=CARD.replace("tau_ac=0.5u", "tau_ac=5u"))
    with pytest.raises(MeasureError, match="apart"):
        width_record(tmp_path, simulator.fit, simulator.run)


def test_rate_record_prints_shift_and_change(tmp_path, capsys):
    simulator = Simulator()
    rate_record(tmp_path, simulator.fit, simulator.run)
    found = figures(capsys.readouterr().out)
    assert found["model_pulses"] == 41
    assert found["model_shift_mv"] == pytest.approx(10.0, abs=0.01)
    assert found["model_shift_20_mv"] == pytest.approx(4.75, abs=0.01)
    assert found["model_change_pct"] == pytest.approx(-25.0, abs=0.02)
    assert found["model_width_20_ns"] == pytest.approx(16.0 - 4.0 * 19 / 40, abs=2e-3)
    assert found["transistor_shift_mv"] == pytest.approx(4.75, abs=0.01)
    assert found["transistor_change_pct"] == pytest.approx(-100 / 16, abs=0.02)
    assert found["err_first_pct"] == pytest.approx(0.0, abs=0.02)
    assert found["err_20_pct"] == pytest.approx(100 * (15.0 - 14.1) / 15.0, abs=0.02)
    assert "nch#din" in "\n".join(simulator.decks[0][1])


def test_rate_record_with_widening_pulses(tmp_path, capsys):
    simulator = Simulator(twentieth=18.0)
    rate_record(tmp_path, simulator.fit, simulator.run)
    assert figures(capsys.readouterr().out)["transistor_change_pct"] == pytest.approx(12.5, abs=0.02)


def test_rate_record_that_cannot_settle_fails(tmp_path):
    simulator = Simulator(card=CARD.replace("tau_ac=0.5u", "tau_ac=10u"))
    with pytest.raises(MeasureError, match="settle"):
        rate_record(tmp_path, simulator.fit, simulator.run)
    assert len(simulator.decks) == 0


# pages and plots from a signoff run folder

def config_rows():
    config = tomllib.loads(CONFIG.read_text())
    corners = [corner["name"] for corner in config["corner"]]
    return config, [(spec, spec.get("corners", corners)) for spec in config["spec"]]


def width_json(corner, shift=0.0, charges=records.WIDTH_FC):
    return {"record": "width", "corner": corner, "commit": "0123456789abcdef", "changed": 2,
            "parameters": read_card_text(), "spacing_us": 10.0,
            "model": {"charge_fc": list(charges), "width_ns": [model_width(q) + shift for q in charges],
                      "delay_ns": [model_delay(q) for q in charges]},
            "transistor": {"charge_fc": list(TRANSISTOR), "width_ns": [w for w, _d in TRANSISTOR.values()],
                           "delay_ns": [d for _w, d in TRANSISTOR.values()]}}


def rate_json(corner):
    return {"record": "rate", "corner": corner, "commit": "0123456789abcdef", "changed": 0,
            "parameters": read_card_text(),
            "model": {"width_ns": list(np.linspace(16, 12, 41)), "shift_mv": list(np.linspace(0, 10, 41))},
            "transistor": {"width_ns": list(np.linspace(16, 15, 20)), "shift_mv": list(np.linspace(0, 4.75, 20))}}


def read_card_text():
    return {"gain_mv_fc": 1.02, "tau_r": 1.1e-9, "tau_f": 5.2e-9, "tau_ac": 1e-6, "hyst": 5e-3}


VALUES = {"width_72": 9.33, "width_240": 9.29, "width_480": 12.5, "width_step": 0.06, "walk": 2.0,
          "walk_model": 1.7, "rate_first": 0.0, "rate_twentieth": 6.0, "shift_model": 10.0, "change_model": -25.0,
          "shift_transistor": 4.75, "change_transistor": -6.25}


# as signoff judged VALUES, the same at every corner
STATUS = {"width_72": "met", "width_240": "met", "width_480": "missed", "width_step": "met", "walk": "met",
          "walk_model": "met", "rate_first": "met", "rate_twentieth": "met", "shift_model": "measured",
          "change_model": "measured", "shift_transistor": "measured", "change_transistor": "measured"}
LIMITS = {"width_step": "at least 0.001", "walk": "at most 4", "walk_model": "at most 4"}


def judged_report(rows, drop):
    items, notes = [], []
    for spec, corners in rows:
        if spec["name"] in drop:
            items.append(item(spec["name"], False, "4 of 4 runs gave no value: at tt, the command failed"))
            continue
        status = STATUS[spec["name"]]
        limits = LIMITS.get(spec["name"], "at most 10" if "max" in spec else "no limit")
        text = words(VALUES[spec["name"]], spec.get("unit", ""), limits, corners[0], [VALUES[spec["name"]]] * len(corners),
                     len(corners) * (status == "missed"))
        if spec.get("stretch"):
            notes.append(stretch_note(spec["name"], status, text))
        else:
            items.append(item(spec["name"], status == "met", text))
    return spec_report("records", items, notes)


def records_folder(root, drop=(), report=None):
    config, rows = config_rows()
    folder = root / "run"
    (folder / "spec").mkdir(parents=True)
    statuses = {spec["name"]: "not measured" if spec["name"] in drop else STATUS[spec["name"]] for spec, _corners in rows}
    (folder / "spec" / "table.md").write_text(HEADER + "".join(
        f"| {spec['about']} | x | x | x | x | x | x | {statuses[spec['name']]}{' (stretch)' * spec.get('stretch', False)} |\n"
        for spec, _corners in rows))
    with open(folder / "spec" / "values.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        for spec, corners in rows:
            if spec["name"] in drop:
                continue
            writer.writerows([spec["name"], corner, VALUES[spec["name"]], spec.get("unit", ""), "schematic"]
                             for corner in corners)
    for bench, make, corners in (("width", width_json, rows[0][1]), ("rate", rate_json, rows[6][1])):
        for corner in corners:
            run = folder / "spec" / bench / corner
            run.mkdir(parents=True)
            (run / "cells.spice").write_text(f"* The cells of bench {bench}\n* disc, extracted by Magic\n* csa\n")
            (run / "record.json").write_text(json.dumps(make(corner)))
    (folder / "report.json").write_text(json.dumps(report or judged_report(rows, drop)))
    (folder / "netlists").mkdir()
    for cell in ("disc", "csa.schematic", "acc.schematic"):
        (folder / "netlists" / f"{cell}.spice").write_text("*\n")
    os.utime(folder / "report.json", (STAMP, STAMP))
    return folder


def test_width_page_gives_model_and_transistors(tmp_path):
    folder = records_folder(tmp_path)
    page = tmp_path / "record_width.rst"
    records_main(["width-page", str(CONFIG), str(folder), str(page)])
    text = page.read_text()
    rows, flat = list_rows(text), " ".join(text.split())
    assert ["tt", "72", "8.16", "9", "-9.33", "3.7", "4.5"] in rows
    assert ["ss_hot", "240", "12.7", "14", "-9.29", "3", "3"] in rows
    assert ["ff_cold", "8.16", "20.4", "-0.44", "238 to 240", "1.7"] in rows
    assert rows[1][:4] == ["width_72", rows[1][1], "at most 10", "%"]
    assert rows[1][4:] == ["9.33 (met)"] * 5
    assert rows[3][4:] == ["12.5 (missed)"] * 5
    assert "The row width_480 (at most 10 %) is missed at tt (12.5 %), ss_hot (12.5 %)" in flat
    assert "commit 0123456789ab with 2 files changed or not yet committed" in flat
    assert "2025-03-04 05:06 UTC" in flat
    assert "generated by ``make record-width``" in flat
    assert "extracted layout" in flat
    assert ["tt", "1.02", "1.1", "5.2", "1", "none", "none", "none", "5"] in rows


def test_width_page_names_a_row_that_was_not_measured(tmp_path):
    folder = records_folder(tmp_path, drop=("walk",))
    page = tmp_path / "record_width.rst"
    records_main(["width-page", str(CONFIG), str(folder), str(page)])
    flat = " ".join(page.read_text().split())
    assert "Row walk was not measured: 4 of 4 runs gave no value: at tt, the command failed" in flat
    assert "not measured" in flat


def test_rate_page_gives_shift_and_change(tmp_path):
    folder = records_folder(tmp_path)
    page = tmp_path / "record_rate.rst"
    records_main(["rate-page", str(CONFIG), str(folder), str(page)])
    text = page.read_text()
    rows = list_rows(text)
    assert ["tt", "41", "10", "16", "12", "-25.00", "4.75", "14.1", "-11.88"] in rows
    assert ["ss_hot", "20", "4.75", "16", "15", "-6.25"] in rows
    assert [row[0] for row in rows if row[0] in ("ss_cold", "ff_cold")] == []
    assert "generated by ``make record-rate``" in " ".join(text.split())


@pytest.mark.parametrize("damage", ["no record", "garbled", "other kind", "unequal", "not a number", "short sweep"])
def test_pages_refuse_a_damaged_record(tmp_path, damage):
    folder = records_folder(tmp_path)
    path = folder / "spec" / "width" / "ss_cold" / "record.json"
    record = json.loads(path.read_text())
    if damage == "no record":
        path.unlink()
    elif damage == "garbled":
        path.write_text(path.read_text()[:50])
    elif damage == "other kind":
        path.write_text(json.dumps(rate_json("ss_cold")))
    elif damage == "unequal":
        record["model"]["delay_ns"].pop()
        path.write_text(json.dumps(record))
    elif damage == "not a number":
        record["transistor"]["width_ns"][1] = "wide"
        path.write_text(json.dumps(record))
    elif damage == "short sweep":
        path.write_text(json.dumps(width_json("ss_cold", charges=range(72, 481, 4))))
    page = tmp_path / "record_width.rst"
    with pytest.raises(MeasureError):
        records_main(["width-page", str(CONFIG), str(folder), str(page)])
    assert not page.exists()
    with pytest.raises(MeasureError):
        curves_main(["width", str(CONFIG), str(folder), str(tmp_path / "width.png")])
    assert not (tmp_path / "width.png").exists()


def test_rate_page_refuses_a_short_transistor_train(tmp_path):
    folder = records_folder(tmp_path)
    path = folder / "spec" / "rate" / "tt" / "record.json"
    record = json.loads(path.read_text())
    record["transistor"] = {key: values[:19] for key, values in record["transistor"].items()}
    path.write_text(json.dumps(record))
    with pytest.raises(MeasureError, match="20 pulses"):
        records_main(["rate-page", str(CONFIG), str(folder), str(tmp_path / "rate.rst")])


def test_plots_are_small_pngs(tmp_path):
    folder = records_folder(tmp_path)
    for kind in ("width", "walk"):
        target = tmp_path / f"{kind}.png"
        curves_main([kind, str(CONFIG), str(folder), str(target)])
        assert target.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        width, height = int.from_bytes(target.read_bytes()[16:20], "big"), int.from_bytes(target.read_bytes()[20:24], "big")
        assert (width, height) == (600, 360)


@pytest.mark.parametrize("kind, config, maker", [("width", CONFIG, "make record-width record-rate"),
                                                  ("walk", CONFIG, "make record-width record-rate"),
                                                  ("scan", CONFIG.parent / "scan.toml", "make scan")])
def test_plot_without_its_run_names_the_target_that_makes_it(tmp_path, kind, config, maker):
    folder = tmp_path / "records"
    with pytest.raises(MeasureError, match=f"records/report.json: no such report, so {maker} must run first"):
        curves_main([kind, str(config), str(folder), str(tmp_path / "plot.png")])
    assert not (tmp_path / "plot.png").exists()


def test_unknown_action_fails():
    with pytest.raises(MeasureError):
        records_main(["length"])


def scan_files(folder, threshold_fc):
    folder.mkdir(parents=True)
    time = segments((0, 80e-9, 0.05e-9))
    for charge in SCAN_FC:
        rise = 23e-9 if charge >= threshold_fc else 200e-9
        hit_table(folder / f"hit_{charge}f.dat", time, [(20e-9, charge, rise, rise + 8e-9)])


def test_scan_share_over_samples(tmp_path):
    base = tmp_path / "spec" / "scan"
    scan_files(base / "ss_hot", 50)
    for number, threshold in enumerate([46, 50, 52, 56], start=1):
        scan_files(base / f"ss_hot_sample_{number}", threshold)
    nominal, share, count = scan_share(tmp_path, "ss_hot")
    assert count == 4
    assert [nominal[charge] for charge in (48, 50)] == [0, 1]
    assert dict(zip(SCAN_FC, share))[44] == 0
    assert dict(zip(SCAN_FC, share))[46] == pytest.approx(0.25)
    assert dict(zip(SCAN_FC, share))[50] == pytest.approx(0.5)
    assert dict(zip(SCAN_FC, share))[54] == pytest.approx(0.75)
    assert dict(zip(SCAN_FC, share))[56] == 1


def test_scan_share_with_a_missing_charge_fails(tmp_path):
    base = tmp_path / "spec" / "scan"
    scan_files(base / "tt", 48)
    (base / "tt" / "hit_60f.dat").unlink()
    with pytest.raises(MeasureError, match="hit_60f.dat"):
        scan_share(tmp_path, "tt")
