import os
import re
import subprocess
from pathlib import Path

import pytest

from swathread import MeasureError
from swathread.code import main as code_main, read_code
from test_model_va import kit_header

ROOT = Path(__file__).resolve().parents[1]
REFUSAL = re.compile(r"Error: threshold code (\S+) is not an integer from 0 to 31")

# the code's bits, weighted back into the code, on a node that the deck prints
DECK = """code bits
{header}
.include {code_inc}
vbits bits 0 {{th0 + 2*th1 + 4*th2 + 8*th3 + 16*th4}}
rbits bits 0 1k
{devices}
.control
op
print v(bits)
.endc
{appended}
.end
"""


def include(folder, text):
    path = folder / "benches" / "threshold.inc"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# the committed code, read before the runs

@pytest.mark.parametrize("text, code", [(".param code=10\n", 10), ("* generated\n.param code=31\n", 31),
                                        (".param code = 0\n", 0), (".param code=1e1\n", 10)])
def test_code_is_read(tmp_path, text, code):
    assert read_code(include(tmp_path, text)) == code


@pytest.mark.parametrize("code", ["40", "10.5", "-1", "32"])
def test_code_outside_the_range_is_named(tmp_path, code):
    with pytest.raises(MeasureError, match=rf"threshold code {re.escape(code)} is not an integer from 0 to 31"):
        read_code(include(tmp_path, f".param code={code}\n"))


@pytest.mark.parametrize("text", ["", "* no code\n", ".param code=ten\n", ".param code=10\n.param code=12\n"])
def test_garbled_code_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        read_code(include(tmp_path, text))


def test_missing_include_fails(tmp_path):
    with pytest.raises(MeasureError):
        code_main([str(tmp_path / "threshold.inc")])


def test_committed_code_is_in_range():
    assert read_code(ROOT / "benches" / "threshold.inc") in range(32)


# the same check inside every deck that includes benches/code.inc

# kit devices whose models read the kit's own parameters, which a netlist .if can upset
KIT_DEVICES = """xres bits mid 0 sky130_fd_pr__res_high_po_0p35 l=10
xcap mid 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xfet mid mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58"""


def run_deck(folder, appended="", kit=False):
    header = devices = ""
    if kit:
        if not os.environ.get("PDK_ROOT"):
            pytest.fail("PDK_ROOT is not set")
        header, devices = kit_header(os.environ["PDK_ROOT"]), KIT_DEVICES
    deck = folder / "bits.sp"
    deck.write_text(DECK.format(header=header, code_inc=ROOT / "benches" / "code.inc", devices=devices,
                                appended=appended))
    return subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=dict(os.environ, ROOT=str(folder)),
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("code, kit", [(0, False), (10, True), (21, False), (31, False)])
def test_deck_runs_a_good_code_as_its_bits(tmp_path, code, kit):
    include(tmp_path, f".param code={code}\n")
    done = run_deck(tmp_path, kit=kit)
    assert done.returncode == 0, done.stdout + done.stderr
    printed = re.search(r"v\(bits\) = (\S+)", done.stdout)
    assert printed and float(printed.group(1)) == pytest.approx(code, abs=1e-9)


@pytest.mark.parametrize("code, kit", [(40, True), (10.5, False), (-1, False), (32, False)])
def test_deck_stops_on_a_bad_code_and_names_it(tmp_path, code, kit):
    include(tmp_path, f".param code={code}\n")
    done = run_deck(tmp_path, kit=kit)
    assert done.returncode != 0
    named = REFUSAL.search(done.stdout + done.stderr)
    assert named and float(named.group(1)) == code
    assert "v(bits) =" not in done.stdout


def test_deck_stops_on_a_bad_code_given_after_the_include(tmp_path):
    include(tmp_path, ".param code=10\n")
    done = run_deck(tmp_path, ".param code=40")
    assert done.returncode != 0
    named = REFUSAL.search(done.stdout + done.stderr)
    assert named and float(named.group(1)) == 40
