import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from swathread import ConfigError, MeasureError
from swathread.code import read_code
from swathread.plot import INCLUDE, main as plot_main, note, run_code
from swathread.pulse import analyse

ROOT = Path(__file__).resolve().parents[1]
STARTS, CHARGES = [24e-6, 24.5e-6, 25e-6, 25.5e-6], [24, 72, 240, 480]


def hit_table(path):
    """The channel bench's four pulses over its 2.1 us, HIT 3 ns after each pulse that fires, for 5 to 20 ns."""
    time = np.linspace(23.9e-6, 26e-6, 21001)
    current = np.zeros_like(time)
    din = np.full_like(time, 0.9)
    hit = np.zeros_like(time)
    for start, charge, width in zip(STARTS, CHARGES, [0, 5e-9, 12e-9, 20e-9]):
        current += np.interp(time, start + np.array([0, 0.2e-9, 0.8e-9, 1e-9]),
                             [0, charge * 1.25e-6, charge * 1.25e-6, 0], left=0, right=0)
        din -= charge * 1e-3 * np.interp(time, start + np.array([0, 2e-9, 30e-9]), [0, 1, 0], left=0, right=0)
        if width:
            hit += 1.8 * np.interp(time, start + np.array([3e-9, 3.1e-9, 3e-9 + width, 3.1e-9 + width]),
                                   [0, 1, 1, 0], left=0, right=0)
    columns = {"time": time, "i(vpix)": -current, "v(hit)": hit, "v(vdd)": np.full_like(time, 1.8),
               "din": din, "vth": np.full_like(time, 0.86), "headroom": np.full_like(time, 0.4)}
    path.write_text(" ".join(columns) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row)
                                                        for row in zip(*columns.values())) + "\n")
    return columns


def channel_run(folder, corner="tt", given=None, committed=None):
    committed = read_code(INCLUDE) if committed is None else committed
    run = folder / "spec" / "channel" / (corner + (f"_code_{given}.0" if given is not None else ""))
    run.mkdir(parents=True)
    hit_table(run / "hit.dat")
    (run / "cells.spice").write_text("* The cells of bench channel\n* disc, extracted by Magic\n")
    (run / "run.sp").write_text(f"swathread channel\n.param code={committed}\n.end\n.param vdd=1.62\n"
                                + (f".param code={given}.0\n" if given is not None else ""))
    return run


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def test_plot_of_a_channel_run_is_a_small_png(tmp_path):
    channel_run(tmp_path)
    target = tmp_path / "channel.png"
    plot_main([str(tmp_path / "spec" / "channel"), str(target)])
    assert png_size(target) == (800, 400)
    assert target.stat().st_size < 200_000


def test_each_pulse_has_its_own_delay_and_width(tmp_path):
    from swathread.table import read_table
    run = channel_run(tmp_path)
    notes = [note(pulse) for pulse in analyse(read_table(run / "hit.dat"))]
    assert notes == ["no hit", "delay 3.05 ns, width 5.00 ns", "delay 3.05 ns, width 12.00 ns",
                     "delay 3.05 ns, width 20.00 ns"]


def test_code_of_the_run_is_the_one_given_or_the_committed_one(tmp_path):
    include = tmp_path / "threshold.inc"
    include.write_text(".param code=17\n")
    assert run_code(channel_run(tmp_path / "a", "ss_hot", 12, 17), include) == (12, True)
    assert run_code(channel_run(tmp_path / "b", "ff_cold", committed=17), include) == (17, False)
    include.write_text(".param code=12\n")
    with pytest.raises(MeasureError, match="commits 12"):
        run_code(channel_run(tmp_path / "c", "tt", committed=17), include)


@pytest.mark.parametrize("damage", ["garbled", "no pulse", "no din", "two runs", "no run"])
def test_plot_of_a_damaged_run_fails_and_writes_nothing(tmp_path, damage):
    run = channel_run(tmp_path)
    path = run / "hit.dat"
    if damage == "garbled":
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:1000] + ["2.4e-05 x 0 1.8 0.9 0.86 0.4"] + lines[1000:]) + "\n")
    elif damage == "no pulse":
        path.write_text("time i(vpix) v(hit) v(vdd) din vth\n0 0 0 1.8 0.9 0.86\n1e-9 0 0 1.8 0.9 0.86\n"
                        "2e-9 0 0 1.8 0.9 0.86\n")
    elif damage == "no din":
        lines = path.read_text().splitlines()
        path.write_text("\n".join(" ".join(line.split()[:4]) for line in lines) + "\n")
    elif damage == "two runs":
        channel_run(tmp_path, "ss_hot")
    elif damage == "no run":
        path.unlink()
    target = tmp_path / "channel.png"
    with pytest.raises(MeasureError):
        plot_main([str(tmp_path / "spec" / "channel"), str(target)])
    assert not target.exists()


def test_plot_command_of_a_garbled_run_says_the_measurement_failed(tmp_path):
    run = channel_run(tmp_path)
    (run / "hit.dat").write_text("time v(hit)\n0 0\n1 nan\n")
    done = subprocess.run([sys.executable, "-m", "swathread.plot", str(tmp_path / "spec" / "channel"),
                           str(tmp_path / "channel.png")], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert done.stderr.startswith("measurement failed: ")
    assert not (tmp_path / "channel.png").exists()


def test_plot_without_a_run_folder_is_a_configuration_error(tmp_path):
    with pytest.raises(ConfigError):
        plot_main([str(tmp_path / "spec" / "channel"), str(tmp_path / "channel.png")])
