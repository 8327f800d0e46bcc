import subprocess
import sys
from pathlib import Path

import pytest

from swathread import ConfigError, MeasureError
from swathread.cli import guarded

ROOT = Path(__file__).resolve().parents[1]


def run(*args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", *args], cwd=cwd, capture_output=True, text=True, timeout=60)


def refused(done, words, kind="configuration error"):
    assert done.returncode == (2 if kind == "configuration error" else 1)
    assert done.stdout == ""
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1
    assert lines[0].startswith(f"{kind}: ")
    assert words in lines[0]


def test_guarded_tells_the_two_apart(capsys):
    def configuration(argv):
        raise ConfigError("no such report")

    def measurement(argv):
        raise MeasureError("HIT never falls")

    assert guarded(configuration, []) == 2
    assert capsys.readouterr().err == "configuration error: no such report\n"
    assert guarded(measurement, []) == 1
    assert capsys.readouterr().err == "measurement failed: HIT never falls\n"
    assert guarded(lambda argv: None, []) == 0


def test_a_command_that_fails_part_way_prints_no_figure(capsys):
    def partial(argv):
        print("width_72_ns = 6.000")
        raise MeasureError("width_480_ns has no value")

    assert guarded(partial, []) == 1
    out, err = capsys.readouterr()
    assert out == "" and err == "measurement failed: width_480_ns has no value\n"

    def whole(argv):
        print("width_72_ns = 6.000")

    assert guarded(whole, []) == 0
    assert capsys.readouterr().out == "width_72_ns = 6.000\n"


@pytest.mark.parametrize("text, words", [(".param code=40\n", "threshold code 40 is not an integer from 0 to 31"),
                                         ("* none\n", "no single '.param code=N' line")])
def test_bad_threshold_code_is_a_configuration_error(tmp_path, text, words):
    include = tmp_path / "threshold.inc"
    include.write_text(text)
    refused(run("swathread.code", str(include)), words)


@pytest.mark.parametrize("code", ["32", "-1", "1e1", "12.5", "twelve", ""])
def test_code_given_in_place_of_the_committed_one_is_refused(code):
    refused(run("swathread.code", "--code", code), "is not")


def test_code_given_in_place_of_the_committed_one_is_taken():
    done = run("swathread.code", "--code", "31")
    assert done.returncode == 0 and "threshold code 31" in done.stdout


@pytest.mark.parametrize("command, words", [
    (["swathread.results", "{tmp}/report.json", "README.md"], "no such report"),
    (["swathread.datasheet", "{tmp}", "signoff/swathread.toml", "doc/datasheet.rst"], "no such report"),
    (["swathread.scan", "signoff/absent.toml", "{tmp}", "benches/threshold.inc", "{tmp}/scan.rst"], "no such configuration"),
    (["swathread.crossings", "signoff/absent.toml", "{tmp}", "{tmp}/crossings.rst"], "no such configuration"),
    (["swathread.records", "width-page", "signoff/absent.toml", "{tmp}", "{tmp}/width.rst"], "no such configuration"),
    (["swathread.records", "depth"], "first argument must be one of"),
    (["swathread.curves", "scan", "benches/scan.toml", "{tmp}", "{tmp}/scan.png"], "no such report"),
    (["swathread.threshold", "signoff/swathread.toml", "benches/threshold.inc"], "usage"),
    (["swathread.post", "depth", "{tmp}"], "first argument must be one of"),
    (["swathread.post", "channel", "{tmp}/absent"], "not a folder"),
    (["swathread.corners", "signoff/swathread.toml", "typical"], "is not one of tt, ss_hot, ss_cold, ff_cold, ss_rclow_cold"),
    (["swathread.plot", "{tmp}/absent", "{tmp}/channel.png"], "no such folder"),
])
def test_missing_configuration_or_report_is_a_configuration_error(tmp_path, command, words):
    refused(run(*[part.format(tmp=tmp_path) for part in command]), words)


def test_results_without_the_readme_is_a_configuration_error(tmp_path):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text('{"name": "swathread", "verdict": "OPEN"}')
    refused(run("swathread.results", str(folder / "report.json"), str(tmp_path / "README.md")), "no such file")


def test_results_of_a_run_without_its_table_is_a_failed_measurement(tmp_path):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text('{"name": "swathread", "verdict": "OPEN"}')
    refused(run("swathread.results", str(folder / "report.json"), "README.md"), "table.md: no such file",
            "measurement failed")


def test_garbled_bench_file_is_a_failed_measurement(tmp_path):
    (tmp_path / "hit.dat").write_text("time v(hit)\n0 0\n1 x\n")
    refused(run("swathread.post", "channel", str(tmp_path)), "not a number", "measurement failed")


def test_missing_bench_file_is_a_failed_measurement(tmp_path):
    refused(run("swathread.post", "yield", str(tmp_path)), "hit.dat: no such file", "measurement failed")
