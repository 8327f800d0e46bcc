"""Crossing-corner page, from a signoff spec run of benches/crossings.toml.

    python3 -m swathread.crossings CONFIG RUN_FOLDER PAGE
"""
import sys
from pathlib import Path

from swathread import ConfigError, MeasureError
from swathread.cli import guarded
from swathread.specrun import figure, list_table, load, run_words

TITLE = "Crossing corners"


def passives(corner):
    res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
    return res if res == cap else f"res {res}, cap {cap}"


def verdict(row, case):
    return case.status + " (stretch)" * row.stretch


def worst(row, found):
    """The case nearest to failing: least against a lower bound, greatest against an upper one."""
    if not found:
        raise MeasureError(f"row {row.name}: no case to pick a worst from")
    def margin(case):
        sides = [case.value - row.low if row.low is not None else None,
                 row.high - case.value if row.high is not None else None]
        return min(side for side in sides if side is not None)
    if row.low is None and row.high is None:
        raise MeasureError(f"row {row.name} has no bound, so it has no worst case")
    return min(found, key=margin)


def summary(run):
    """Worst figure of each measured row at each corner, with its condition where there are several."""
    lines = []
    for row in run.rows:
        if not row.cases:
            continue
        cells = []
        for corner in run.corners:
            found = [case for case in row.cases if case.corner == corner["name"]]
            if not found:
                cells.append("")
                continue
            case = worst(row, found)
            text = figure(case.value) + (f" ({case.condition})" if len(found) > 1 else "")
            cells.append(f"missed: {text}" if case.status == "missed" else text)
        lines.append([f"{row.name} ({row.unit})" if row.unit else row.name, *cells])
    return lines


def cases(run):
    lines, missed, unmeasured = [], [], []
    for row in run.rows:
        if not row.cases:
            unmeasured.append(row)
            lines += [[row.name, corner, "", "none", row.unit, "not measured", ""] for corner in row.corners]
            continue
        order = {name: number for number, name in enumerate(row.corners)}
        for case in sorted(row.cases, key=lambda case: order[case.corner]):
            lines.append([row.name, case.corner, case.condition, figure(case.value), row.unit,
                          verdict(row, case), case.netlist])
            if case.status == "missed" and not row.stretch:
                where = " ".join(filter(None, [case.corner, case.condition]))
                missed.append(f"{row.name} at {where}: {figure(case.value)} {row.unit}".rstrip())
        if row.unnamed and not row.stretch:
            missed.append(f"{row.name} at {row.unnamed} more of its cases, which the report does not name")
    return lines, missed, unmeasured


def page(run):
    lines, missed, unmeasured = cases(run)
    total = len(lines)
    text = [TITLE, "=" * len(TITLE), "",
            "The locked corners pair slow transistors with high resistors and capacitors at 1.62 V,",
            "and fast transistors with low ones at 1.98 V. The corners below take the combinations",
            "that those corners skip: fast transistors at the low supply, slow transistors at the",
            "high supply, and passives at the extreme opposite to the transistors. The shortest bench",
            "of each block is run once at each of them, without mismatch, outside CI.", ""]
    text += list_table(["Corner", "Transistors", "Resistors and capacitors", "VDD (V)", "Temperature (C)"],
                       [[c["name"], c.get("process", "tt"), passives(c), f"{c['vdd']:g}", f"{c['temp']:g}"]
                        for c in run.corners])
    text += ["", run_words(run, "crossings"), "",
             "Rows", "----", ""]
    text += list_table(["Row", "Description", "Limit", "Unit"],
                       [[row.name, row.about, row.limits, row.unit] for row in run.rows], [12, 60, 20, 8])
    text += ["", "Cases", "-----", ""]
    if not missed and not unmeasured:
        text += [f"All {total} cases are met.", ""]
    else:
        if missed:
            text += [f"{len(missed)} of {total} cases are missed:", ""] + [f"- {case}" for case in missed] + [""]
        for row in unmeasured:
            text += [f"Row {row.name} was not measured: {row.fault}", ""]
    text += ["The worst case of each row at each corner:", ""]
    text += list_table(["Row", *[corner["name"] for corner in run.corners]], summary(run))
    text += ["", "Every case:", ""]
    text += list_table(["Row", "Corner", "Condition", "Figure", "Unit", "Result", "Netlist"], lines,
                       [12, 14, 14, 10, 6, 12, 10])
    return "\n".join(text) + "\n"


def main(argv):
    if len(argv) != 3:
        raise ConfigError("usage: python3 -m swathread.crossings CONFIG RUN_FOLDER PAGE")
    config, folder, target = argv
    text = page(load(config, folder))
    Path(target).write_text(text)
    print(f"wrote {target}")


if __name__ == "__main__":
    sys.exit(guarded(main, sys.argv[1:]))
