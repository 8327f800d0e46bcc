"""A signoff spec run as its report leaves it, checked against the configuration that made it."""
import csv
import hashlib
import json
import math
import re
import subprocess
import textwrap
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

from swathread import ConfigError, MeasureError
from swathread.results import drawn_netlist

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "configured", "layout")
# signoff calls a bench "schematic" when any of its cells is, so each case names the drawn cell's netlist instead
DRAWN_WORDS = {"extracted": "disc extracted", "schematic": "schematic", "absent": "schematic"}


# a row's result as signoff words it: worst value, limits, where, and the spread of several values
RESULT = re.compile(r"^(?P<value>\S+)(?: [^(]*)? \((?P<limits>[^()]*)\) at (?P<where>.+?)"
                    r"(?:; (?P<count>\d+) values from \S+ to \S+?(?:, (?P<outside>\d+) outside)?)?$")
STRETCH_NOTE = re.compile(r"^stretch row ([\w.+-]+), ([^:]*): (.*)$")
WORDS = ("met", "missed", "measured", "not measured")


@dataclass
class Case:
    corner: str
    condition: str
    value: float
    netlist: str
    status: str = ""

    @property
    def where(self):
        return f"{self.corner} {self.condition}".strip()


@dataclass
class Row:
    name: str
    bench: str
    about: str
    unit: str
    low: float | None
    high: float | None
    corners: list
    samples: int
    stretch: bool
    fault: str = ""
    status: str = ""
    cases: list = field(default_factory=list)
    # missed cases that the report counts but does not name
    unnamed: int = 0

    @property
    def limits(self):
        words = [f"at {word} {bar:g}" for word, bar in (("least", self.low), ("most", self.high)) if bar is not None]
        return ", ".join(words) or "none"


@dataclass
class SpecRun:
    config: str
    name: str
    verdict: str
    stamp: datetime
    spec_status: str
    corners: list
    rows: list
    cells: dict
    inputs: dict


def read_config(path):
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"{path}: no such configuration")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: not TOML ({error})") from None
    if "include" in config:
        raise ConfigError(f"{path}: includes another file, which this reader does not follow")
    if not config.get("corner") or not config.get("spec"):
        raise ConfigError(f"{path}: needs [[corner]] and [[spec]] entries")
    return config


def table_cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        raise MeasureError(f"not a table line: {line}")
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def read_table(path, rows):
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or table_cells(lines[0]) != TABLE_HEADER:
        raise MeasureError(f"{path}: no results table header")
    body = lines[2:]
    if len(body) != len(rows):
        raise MeasureError(f"{path}: {len(body)} rows, the configuration has {len(rows)}")
    statuses = {}
    for row, line in zip(rows, body):
        cells = table_cells(line)
        if len(cells) != len(TABLE_HEADER):
            raise MeasureError(f"{path}: {len(cells)} columns in: {line}")
        if cells[0] != row.about:
            raise MeasureError(f"{path}: row {cells[0]!r} where the configuration has {row.about!r}")
        statuses[row.name] = cells[-1]
    return statuses


def read_values(path, rows, corners):
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    by_name = {row.name: row for row in rows}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != VALUES_HEADER:
            raise MeasureError(f"{path}: header is not {','.join(VALUES_HEADER)}")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(VALUES_HEADER):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields")
            name, where, text, _unit, netlist = fields
            if name not in by_name:
                raise MeasureError(f"{path}:{number}: row {name!r} is not in the configuration")
            corner, _, condition = where.partition(" ")
            if corner not in corners:
                raise MeasureError(f"{path}:{number}: corner {corner!r} is not in the configuration")
            if netlist not in NETLISTS:
                raise MeasureError(f"{path}:{number}: netlist {netlist!r} is unknown")
            try:
                value = float(text)
            except ValueError:
                raise MeasureError(f"{path}:{number}: value {text!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: value is not finite")
            by_name[name].cases.append(Case(corner, condition, value, netlist))


def row_word(row, table_status):
    """The row's status in the results table, without the netlist and stretch remarks."""
    word = table_status.removesuffix(" (stretch)").removesuffix(" on the schematic")
    if word not in WORDS or table_status.endswith(" (stretch)") != row.stretch:
        raise MeasureError(f"row {row.name}: status {table_status!r} in the results table is not signoff's")
    return word


def judge(report, rows, statuses):
    """Each row's and each case's status, as the run's report gives them.

    signoff judges a row and names its worst case with the count of cases
    outside the limits, so a case's status is known where the row is met, where
    every case is missed, or where the worst case alone is. Where some but not
    all of the others are missed too, they are "not named" and the row counts
    them in unnamed.
    """
    spec = report["checks"]["spec"]
    items = {item.get("name"): item for item in spec.get("items", []) if isinstance(item, dict)}
    notes = {}
    for note in spec.get("notes", []):
        match = STRETCH_NOTE.match(note)
        if match:
            notes[match.group(1)] = (match.group(2), match.group(3))

    for row in rows:
        word = row_word(row, statuses[row.name])
        if row.stretch:
            if row.name not in notes:
                raise MeasureError(f"the report gives no status of stretch row {row.name}")
            said, text = notes[row.name]
            if said.removesuffix(" on the schematic") != word:
                raise MeasureError(f"row {row.name}: the report says {said!r}, the results table {word!r}")
        else:
            item = items.get(row.name)
            if item is None or item.get("status") not in ("pass", "fail"):
                raise MeasureError(f"the report gives no status of row {row.name}")
            text = item.get("text", "")
            if (item["status"] == "pass") != (word == "met"):
                raise MeasureError(f"row {row.name}: the report says {item['status']}, the results table {word!r}")
        row.status = word

        if word == "not measured" or not row.cases:
            if row.cases or word != "not measured":
                raise MeasureError(f"row {row.name} is {word} in the report, with {len(row.cases)} values")
            row.fault = text or "no value and no reason in the report"
            continue

        found = RESULT.match(text)
        if not found:
            raise MeasureError(f"row {row.name}: the report's words {text!r} give no worst case")
        count = int(found.group("count") or 1)
        if count != len(row.cases):
            raise MeasureError(f"row {row.name}: the report counts {count} values, the run has {len(row.cases)}")
        worst = [case for case in row.cases if case.where == found.group("where")]
        if len(worst) != 1:
            raise MeasureError(f"row {row.name}: the report's worst case {found.group('where')!r} is not one of the run's")
        if word != "missed":
            for case in row.cases:
                case.status = word
            continue
        outside = int(found.group("outside") or 0) if count > 1 else 1
        if outside == 0:
            raise MeasureError(f"row {row.name} is missed, but the report counts no case outside its limits")
        if outside == count:
            for case in row.cases:
                case.status = "missed"
        elif outside == 1:
            for case in row.cases:
                case.status = "missed" if case is worst[0] else "met"
        else:
            # the report names only the worst miss, so the others keep no status of their own
            for case in row.cases:
                case.status = "missed" if case is worst[0] else "not named"
            row.unnamed = outside - 1


def cell_netlists(folder, cells):
    """Which netlist each listed cell was simulated from, by the files that the run kept."""
    found = {}
    for cell in cells:
        if (folder / "netlists" / f"{cell}.spice").is_file():
            found[cell] = "extracted"
        elif (folder / "netlists" / f"{cell}.schematic.spice").is_file():
            found[cell] = "schematic"
    if not found:
        raise MeasureError(f"{folder / 'netlists'}: no netlist of {', '.join(cells)}")
    return found


def load(config_path, folder):
    config = read_config(config_path)
    folder = Path(folder)
    report_path = folder / "report.json"
    if not report_path.is_file():
        raise ConfigError(f"{report_path}: no such report")
    try:
        report = json.loads(report_path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{report_path}: not JSON ({error})") from None
    if not isinstance(report, dict):
        raise MeasureError(f"{report_path}: not a report")
    for key in ("name", "verdict", "checks"):
        if key not in report:
            raise MeasureError(f"{report_path}: no {key!r}")
    name = config.get("name", Path(config_path).stem)
    if report["name"] != name:
        raise ConfigError(f"{report_path}: a run of {report['name']!r}, not of {name!r}")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or "status" not in spec:
        raise MeasureError(f"{report_path}: no spec check")

    corners = {corner["name"]: corner for corner in config["corner"]}
    typical = [name for name, corner in corners.items()
               if corner.get("process", "tt") == "tt" and "res" not in corner and "cap" not in corner]
    rows = []
    for entry in config["spec"]:
        # sampled rows without corners of their own run at the typical corner alone
        named = entry.get("corners") or (typical[:1] if entry.get("samples") else list(corners))
        rows.append(Row(entry["name"], entry["figure"].split(".")[0], entry.get("about", entry["name"]), entry.get("unit", ""),
                        entry.get("min"), entry.get("max"), named,
                        entry.get("samples", 0), entry.get("stretch", False)))
    statuses = read_table(folder / "spec" / "table.md", rows)
    read_values(folder / "spec" / "values.csv", rows, corners)
    judge(report, rows, statuses)
    for row in rows:
        if row.cases:
            words = DRAWN_WORDS[drawn_netlist(folder / "spec", row.bench)]
            for case in row.cases:
                case.netlist = words
    for row in rows:
        if row.cases and {case.corner for case in row.cases} != set(row.corners):
            raise MeasureError(f"row {row.name}: values at {sorted({c.corner for c in row.cases})}, "
                               f"the configuration names {row.corners}")

    stamp = datetime.fromtimestamp(report_path.stat().st_mtime, timezone.utc)
    cells = cell_netlists(folder, config.get("library", {}).get("cells", []))
    return SpecRun(str(config_path), name, report["verdict"], stamp, spec["status"],
                   list(corners.values()), rows, cells, report.get("inputs", {}))


def netlist_words(run):
    words = {"schematic": "schematic", "extracted": "extracted layout"}
    return " ".join(f"Cells simulated from their {words[kind]}: "
                    f"{', '.join(sorted(cell for cell, used in run.cells.items() if used == kind))}."
                    for kind in ("schematic", "extracted") if kind in run.cells.values())


def run_words(run, target):
    text = (f"Run: ``signoff run {run.config} --only spec``, report of {run.stamp:%Y-%m-%d %H:%M} UTC, "
            f"verdict {run.verdict}, spec check {run.spec_status}. {netlist_words(run)} "
            f"This page is generated by ``make {target}`` and must not be edited.")
    return textwrap.fill(text, 90, break_on_hyphens=False, break_long_words=False)


def source_commit(inputs, root="."):
    """The commit checked out where the run was made, and the run's inputs that differ from it.

    Inputs that the commit does not hold (build products) are not compared.
    """
    if not inputs:
        raise MeasureError("the report lists no inputs, so the run's commit can't be named")
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise MeasureError(f"git can't name the commit of {root} ({error})") from None
    commit = head.stdout.strip()
    compared, differ = 0, []
    for path, digest in sorted(inputs.items()):
        shown = subprocess.run(["git", "show", f"{commit}:{path}"], cwd=root, capture_output=True)
        if shown.returncode != 0:
            continue
        compared += 1
        if hashlib.sha256(shown.stdout).hexdigest() != digest:
            differ.append(path)
    if not compared:
        raise MeasureError(f"none of the run's inputs is in commit {commit[:12]}, so the run's commit can't be named")
    return commit, differ


def commit_words(commit, differ):
    text = f"The run read the files of commit {commit[:12]}"
    if differ:
        text += f", except {', '.join(differ[:-1]) + ' and ' if len(differ) > 1 else ''}{differ[-1]}, which differ from it"
    return textwrap.fill(text + ".", 90, break_on_hyphens=False, break_long_words=False)


def list_table(header, lines, widths=None):
    out = [".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append("   :widths: " + " ".join(str(width) for width in widths))
    out.append("")
    for cells in [header, *lines]:
        for number, cell in enumerate(cells):
            out.append((("   * -" if number == 0 else "     -") + f" {cell}").rstrip())
    return out


def figure(value):
    return f"{value:.4g}"


def missed_where(row, missed):
    """Where a row is missed, with the misses that the report counts but does not name."""
    where = ", ".join(f"{case.corner} ({figure(case.value)} {row.unit})" for case in missed)
    if row.unnamed:
        others = len(row.cases) - len(missed)
        where += f", and at {row.unnamed} of its {others} other cases, which the report does not name"
    return where
