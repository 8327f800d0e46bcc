import json

import pytest

from swathread import ConfigError, MeasureError
from swathread.results import check_lines, short, drawn_netlist, main, markers, rows_of, table

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin | at least 45 | 65 | deg | tt | 65 | 90 | met on the schematic |
| Offset | at most 5 | 1.2 | mV | ss_hot | 1.1 | 1.2 | met |
"""

CONFIG = """include = "{limits}"

[[bench]]
name = "loop"
deck = "benches/loop.sp"
"""

LIMITS = """kind = "models"

[[spec]]
name = "pm"
figure = "loop.pm_deg"
min = 45

[[spec]]
name = "offset_sigma"
figure = "offset.vos_mv"
max = 5
"""


def write_run(folder, cells):
    spec = folder / "spec"
    for bench, header in cells.items():
        run = spec / bench / "tt"
        run.mkdir(parents=True)
        (run / "cells.spice").write_text(f"* The cells of bench {bench}\n{header}\n.subckt x a\n.ends\n")
    (spec / "table.md").write_text(TABLE)
    (spec / "values.csv").write_text(
        "row,where,value,unit,netlist\npm,tt,65,deg,schematic\noffset_sigma,ss_hot,1.2,mV,configured\n")
    report = folder / "report.json"
    report.write_text(json.dumps({"name": "chan", "verdict": "OPEN"}))
    return report


def write_config(folder):
    limits = folder / "chan.limits.toml"
    limits.write_text(LIMITS)
    (folder / "chan.toml").write_text(CONFIG.format(limits=limits))
    return folder


def test_rows_follow_the_include(tmp_path):
    write_config(tmp_path)
    assert rows_of(tmp_path / "chan.toml") == {"pm": "loop", "offset_sigma": "offset"}


@pytest.mark.parametrize("header, kind", [
    ("* disc, extracted by Magic", "extracted"),
    ("* disc", "schematic"),
    ("* csa", "absent"),
    ("* discriminator notes", "absent"),
])
def test_drawn_netlist_is_read_from_the_cells_file(tmp_path, header, kind):
    write_run(tmp_path, {"offset": header})
    assert drawn_netlist(tmp_path / "spec", "offset") == kind


def test_drawn_netlist_without_a_run_fails(tmp_path):
    (tmp_path / "spec" / "offset").mkdir(parents=True)
    with pytest.raises(MeasureError):
        drawn_netlist(tmp_path / "spec", "offset")


def test_table_names_the_rows_of_each_netlist(tmp_path):
    report = write_run(tmp_path / "run", {"loop": "* csa", "offset": "* disc, extracted by Magic"})
    text = table(report, "from a test", write_config(tmp_path))
    begin, end = markers("chan")
    assert text.startswith(begin) and text.endswith(end)
    assert "verdict OPEN" in text and "from a test" in text
    assert "extracted layout (capacitance only) in the benches of rows offset_sigma." in text
    assert "The benches of rows pm contain no discriminator." in text
    assert "| Offset | at most 5 |" in text


def test_table_with_an_unknown_row_fails(tmp_path):
    report = write_run(tmp_path / "run", {"loop": "* csa", "offset": "* disc"})
    write_config(tmp_path)
    (tmp_path / "chan.limits.toml").write_text(LIMITS.replace('name = "offset_sigma"', 'name = "offset"'))
    with pytest.raises(MeasureError):
        table(report, "", tmp_path)


def test_missing_report_fails(tmp_path):
    with pytest.raises(MeasureError):
        table(tmp_path / "report.json")


def test_readme_without_markers_is_left_alone(tmp_path, monkeypatch):
    report = write_run(tmp_path / "run", {"loop": "* csa", "offset": "* disc"})
    write_config(tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "chan.toml").write_text((tmp_path / "chan.toml").read_text())
    monkeypatch.chdir(tmp_path)
    readme = tmp_path / "README.md"
    readme.write_text("# title\n")
    with pytest.raises(ConfigError, match="markers"):
        main([str(report), str(readme)])
    assert readme.read_text() == "# title\n"


def test_readme_block_of_the_run_is_replaced(tmp_path, monkeypatch):
    report = write_run(tmp_path / "run", {"loop": "* csa", "offset": "* disc"})
    write_config(tmp_path)
    begin, end = markers("chan")
    other = "\n".join(markers("other"))
    readme = tmp_path / "README.md"
    readme.write_text(f"# title\n{begin}\nold table\n{end}\n{other}\n")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "chan.toml").write_text((tmp_path / "chan.toml").read_text())
    monkeypatch.chdir(tmp_path)
    main([str(report), str(readme)])
    text = readme.read_text()
    assert "old table" not in text and "| Offset | at most 5 |" in text
    assert text.endswith(f"{end}\n{other}\n")


def test_checks_of_a_drawn_cell_are_listed():
    report = {"checks": {"lvs": {"status": "pass", "items": [{"name": "disc", "text": "30 devices match"}]},
                         "spec": {"status": "fail"}},
              "figures": {"disc.area_um2": 1270.55025, "spec.offset_sigma": 1.2}}
    lines = check_lines(report)
    assert lines == ["- LVS: pass (disc: 30 devices match)", "- Figures: disc.area_um2 = 1270.6", ""]


def test_a_run_without_drawn_checks_lists_nothing():
    assert check_lines({"checks": {"spec": {"status": "pass"}}, "figures": {"spec.pm": 65}}) == []


@pytest.mark.parametrize("text, words", [
    ("caught by lvs:disc: nfet_01v8: 12 in the layout, 11 in the schematic", "caught by lvs:disc"),
    ("caught by spec:pm: 34.78 deg (at least 45) at ff_cold", "caught by spec:pm"),
    ("166.2 fF and 0 resistors of wiring in build/signoff/disc/netlists/disc.spice", "166.2 fF and 0 resistors of wiring"),
    ("no violation", "no violation"),
])
def test_item_words_are_shortened(text, words):
    assert short(text) == words


@pytest.mark.parametrize("deck, kind", [
    ("stages\nxpre inp inn outp outn en enb ibd vdd 0 dpre\n.end\n", "halves"),
    ("stages\n* xout feeds dout\nxbuf hit 0 0 vdd vdd nc sky130_fd_sc_hd__buf_1\n.end\n", "absent"),
])
def test_a_bench_of_the_halves_is_told_from_one_without_them(tmp_path, deck, kind):
    write_run(tmp_path, {"stages": "* csa"})
    (tmp_path / "spec" / "stages" / "tt" / "run.sp").write_text(deck)
    assert drawn_netlist(tmp_path / "spec", "stages") == kind
