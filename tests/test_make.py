import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def make_layout(pdk_root):
    return subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "layout", f"PDK_ROOT={pdk_root}"],
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("kit", ["unset", "empty folder"])
def test_layout_names_a_missing_kit_before_magic_runs(tmp_path, kit):
    gds = ROOT / "build" / "gds" / "disc.gds"
    before = gds.stat().st_mtime_ns if gds.is_file() else None
    done = make_layout("" if kit == "unset" else tmp_path)
    assert done.returncode != 0
    if kit == "unset":
        assert "PDK_ROOT is not set" in done.stderr
    else:
        assert f"no {tmp_path}/sky130A/libs.tech/magic/sky130A.magicrc" in done.stderr
    assert "magic -dnull" not in done.stdout
    assert (gds.stat().st_mtime_ns if gds.is_file() else None) == before


def make(*words):
    return subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), *words],
                          capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("words, refusal", [
    (["CORNER=typical"], "corner 'typical' is not one of tt, ss_hot, ss_cold, ff_cold, ss_rclow_cold"),
    (["CORNER=ss_hot", "CODE=32"], "threshold code 32 is not an integer from 0 to 31"),
    (["CODE=-1"], "threshold code '-1' is not an integer from 0 to 31"),
    (["CODE=12.5"], "threshold code '12.5' is not an integer from 0 to 31"),
])
def test_sim_refuses_a_corner_or_code_before_it_runs(words, refusal):
    done = make("sim", *words)
    assert done.returncode != 0
    assert f"configuration error: {refusal}" in done.stderr
    assert "signoff sim" not in done.stdout and "magic" not in done.stdout


@pytest.mark.parametrize("words, corner, given, plot", [
    ([], "tt", None, "build/channel_tt.png"),
    (["CORNER=ss_rclow_cold"], "ss_rclow_cold", None, "build/channel_ss_rclow_cold.png"),
    (["CORNER=ss_hot", "CODE=12"], "ss_hot", "12", "build/channel_ss_hot_code12.png"),
])
def test_sim_runs_the_corner_and_code_that_it_is_given(words, corner, given, plot):
    done = make("-n", "sim", *words)
    assert done.returncode == 0, done.stderr
    run = [line.strip() for line in done.stdout.splitlines() if line.startswith("signoff sim ")]
    at = f" --at 'code={given}'" if given else ""
    assert run == [f"signoff sim signoff/swathread.toml channel --corner '{corner}'{at}"]
    assert f"python3 -m swathread.plot build/signoff/swathread.sim.channel/spec/channel '{plot}'" in done.stdout


@pytest.mark.parametrize("target", ["threshold", "scan", "crossings", "records-run"])
def test_long_runs_take_their_job_count_from_jobs(target):
    done = make("-n", target, "JOBS=3")
    assert done.returncode == 0, done.stderr
    assert re.search(r" -j 3\b", done.stdout) and not re.search(r" -j (?!3\b)", done.stdout)
