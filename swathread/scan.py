"""Threshold-scan page, from a signoff spec run of benches/scan.toml.

    python3 -m swathread.scan CONFIG RUN_FOLDER INCLUDE PAGE

INCLUDE is the committed threshold code, which must be the file that the run read.
"""
import hashlib
import statistics
import sys
from pathlib import Path

from swathread import ConfigError, MeasureError
from swathread.cli import guarded
from swathread.code import read_code
from swathread.specrun import commit_words, figure, list_table, load, missed_where, run_words, source_commit

TITLE = "Threshold scan"
NOMINAL, SAMPLED, PEAK, GAIN = "threshold", "threshold_mismatch", "threshold_peak", "gain"
LEVEL, EXCESS = "dac_level", "threshold_excess"


def committed_code(include, inputs):
    include = Path(include)
    code = read_code(include)
    ran = inputs.get(include.as_posix())
    if ran is None:
        raise ConfigError(f"the report does not list {include} among its inputs")
    if ran != hashlib.sha256(include.read_bytes()).hexdigest():
        raise ConfigError(f"{include} has changed since the run")
    return code


def spread(values):
    if len(values) < 2:
        raise MeasureError("a spread needs two or more samples")
    return min(values), max(values), statistics.fmean(values), statistics.stdev(values)


def row_named(run, name):
    for row in run.rows:
        if row.name == name:
            return row
    raise MeasureError(f"{run.config} has no row {name}")


def nominal(run, row, corner):
    if corner not in row.corners:
        return ""
    values = [case.value for case in row.cases if case.corner == corner]
    if row.cases and len(values) != 1:
        raise MeasureError(f"row {row.name}: {len(values)} values at {corner}, expected one")
    return figure(values[0]) if values else "none"


def page(run, code, commit):
    threshold, sampled = row_named(run, NOMINAL), row_named(run, SAMPLED)
    peak, gain = row_named(run, PEAK), row_named(run, GAIN)
    level, excess = row_named(run, LEVEL), row_named(run, EXCESS)
    text = [TITLE, "=" * len(TITLE), "",
            "The effective threshold is the least charge of one pixel pulse that makes HIT fire, with",
            f"the committed threshold code ({code}) held at every corner. The scan bench applies one pulse",
            "from the operating point for each charge from 30 to 72 fC in 2 fC steps, so every threshold",
            "below is quantised to 2 fC. The peak at DIN is that of the least charge that fires, and",
            "the gain is the peak at DIN per fC at 72 fC. The DAC level is DIN minus VTH at rest",
            "over that gain, and the excess is the threshold minus the DAC level, which the code's",
            f"choice at typical holds within {figure(excess.high)} fC.", "",
            run_words(run, "scan"), "", commit_words(*commit), "",
            "Nominal runs", "------------", ""]

    netlists = {case.corner: case.netlist for case in threshold.cases}
    text += list_table(["Corner", "Threshold (fC)", "Peak at DIN (mV)", "Gain (mV/fC)", "DAC level (fC)",
                        "Excess (fC)", "Netlist"],
                       [[corner, nominal(run, threshold, corner), nominal(run, peak, corner),
                         nominal(run, gain, corner), nominal(run, level, corner), nominal(run, excess, corner),
                         netlists.get(corner, "")] for corner in threshold.corners])
    text += [""]
    for row in (threshold, peak, gain, level, excess):
        if not row.cases:
            text += [f"Row {row.name} was not measured: {row.fault}", ""]
        missed = [case for case in row.cases if case.status == "missed"]
        if missed and not row.stretch:
            text += [f"Row {row.name} ({row.limits} {row.unit}) is missed at {missed_where(row, missed)}.", ""]

    text += ["Mismatch", "--------", ""]
    if sampled.cases:
        lines = []
        for corner in sampled.corners:
            values = [case.value for case in sampled.cases if case.corner == corner]
            if len(values) != sampled.samples:
                raise MeasureError(f"row {sampled.name}: {len(values)} samples at {corner}, expected {sampled.samples}")
            least, greatest, mean, sigma = spread(values)
            lines.append([corner, len(values), *map(figure, (least, greatest, mean, sigma, mean + 3 * sigma)),
                          nominal(run, threshold, corner)])
        text += [f"Thresholds in fC over {sampled.samples} mismatch samples at each corner, with the nominal run beside them."]
        if sampled.high is not None:
            text += [f"The slow corners are budgeted at {figure(sampled.high)} fC or less with three sigma."]
        text += [""]
        text += list_table(["Corner", "Samples", "Least", "Greatest", "Mean", "Sigma", "Mean + 3 sigma", "Nominal"], lines)
        text += [""]
    else:
        text += [f"Row {sampled.name} was not measured: {sampled.fault}", ""]
    return "\n".join(text)


def main(argv):
    if len(argv) != 4:
        raise ConfigError("usage: python3 -m swathread.scan CONFIG RUN_FOLDER INCLUDE PAGE")
    config, folder, include, target = argv
    run = load(config, folder)
    text = page(run, committed_code(include, run.inputs), source_commit(run.inputs))
    Path(target).write_text(text)
    print(f"wrote {target}")


if __name__ == "__main__":
    sys.exit(guarded(main, sys.argv[1:]))
