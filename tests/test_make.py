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
