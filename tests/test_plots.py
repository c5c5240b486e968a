# saruwb plot tests

import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

# Put the repository root on the path so a bare `pytest` finds the package.
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from saruwb import plots  # noqa: E402


# Helpers

def write_views(folder):
    frequency = skrf.Frequency(0.1e9, 20e9, 200, unit="Hz")
    for number, corner in enumerate(plots.CORNERS):
        s = np.zeros((len(frequency), 2, 2), complex)
        s[:, 0, 0] = 0.3
        s[:, 1, 0] = 3.0 + 0.1 * number
        s[:, 1, 1] = 0.2
        network = skrf.Network(frequency=frequency, s=s, z0=50, name=corner)
        network.write_touchstone(str(folder / f"saruwb_{corner}.s2p"))
    return folder


def write_noise(folder):
    frequency = np.linspace(3e9, 5e9, 21)
    for number, corner in enumerate(plots.CORNERS):
        voltage = (0.8 + 0.05 * number) * 1e-9 * (1 + 0.1 * (frequency - 3e9) / 2e9)
        rows = "".join(f" {point:.10e}  {value:.10e} \n" for point, value in zip(frequency, voltage))
        (folder / f"noise_{corner}.txt").write_text(rows)
    return folder


def draw(capsys, name, source, target):
    status = plots.main([name, str(source), str(target)])
    return status, capsys.readouterr().err


WRITERS = {"sparameters": (write_views, "saruwb_ss_hot.s2p"), "noise": (write_noise, "noise_ss_hot.txt")}


# Figures

@pytest.mark.parametrize("name", sorted(WRITERS))
def test_figure_drawn(tmp_path, capsys, name):
    write, _ = WRITERS[name]
    target = tmp_path / "doc" / f"{name}.png"
    status, messages = draw(capsys, name, write(tmp_path), target)
    assert status == 0, messages
    assert target.read_bytes().startswith(b"\x89PNG")
    assert 0 < target.stat().st_size < 200_000


# Bad inputs

def cut_mid_row(path):
    path.write_text(path.read_text()[:-7])


def cut_last_row(path):
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:-1]))


def garble(path):
    lines = path.read_text().splitlines(keepends=True)
    lines[-3] = lines[-3].replace("e", "x", 1) if "e" in lines[-3] else lines[-3].replace(".", ",", 1)
    path.write_text("".join(lines))


@pytest.mark.parametrize("name", sorted(WRITERS))
@pytest.mark.parametrize("spoil, expected", [
    (Path.unlink, "cannot read"),
    (lambda path: path.write_text(""), "is empty"),
    (cut_mid_row, "does not end with a newline"),
    (cut_last_row, "do not share their frequencies|does not cover"),
    (garble, "not a number"),
], ids=["missing", "empty", "cut_mid_row", "cut_last_row", "garbled"])
def test_bad_input_fails(tmp_path, capsys, name, spoil, expected):
    write, victim = WRITERS[name]
    target = tmp_path / f"{name}.png"
    spoil(write(tmp_path) / victim)
    status, messages = draw(capsys, name, tmp_path, target)
    assert status == 2
    assert re.search(expected, messages), messages
    assert not target.exists()


def test_missing_input_exits_non_zero(tmp_path):
    write_views(tmp_path)
    (tmp_path / "saruwb_ff_cold.s2p").unlink()
    result = subprocess.run([sys.executable, "-m", "saruwb.plots", "sparameters", str(tmp_path), str(tmp_path / "s.png")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "saruwb_ff_cold.s2p" in result.stderr and "cannot read" in result.stderr


# Detector with its window

def write_window(folder, lower=8.0):
    levels = [-40, -35, -30, -25, -20]

    def run(scale):
        return {f"rise_mv_{index}": scale * 10 ** ((level + 30) / 10) for index, level in enumerate(levels, 1)}

    record = {"levels_dbm": levels, "test_dbm": -30, "lower_mv": lower,
              "runs": {"tt_typical_rc": run(30.0), "ss_high_rc": run(22.0), "ff_low_rc": run(40.0)},
              "low_gain_run": run(5.0)}
    (folder / "window.json").write_text(json.dumps(record))
    return folder


def test_detector_drawn(tmp_path, capsys):
    target = tmp_path / "detector.png"
    status, messages = draw(capsys, "detector", write_window(tmp_path), target)
    assert status == 0, messages
    assert target.read_bytes().startswith(b"\x89PNG")
    assert 0 < target.stat().st_size < 200_000


@pytest.mark.parametrize("spoil", [
    lambda path: path.unlink(),
    lambda path: path.write_text(path.read_text()[:-10]),
    lambda path: path.write_text(path.read_text().replace('"lower_mv"', '"lower"')),
    lambda path: path.write_text(path.read_text().replace("-40, ", "")),
], ids=["missing", "cut", "no_limit", "short_levels"])
def test_detector_bad_window_fails(tmp_path, capsys, spoil):
    spoil(write_window(tmp_path) / "window.json")
    status, messages = draw(capsys, "detector", tmp_path, tmp_path / "detector.png")
    assert status == 2
    assert "cannot read the window" in messages


def test_detector_falling_rise_fails(tmp_path, capsys):
    path = write_window(tmp_path) / "window.json"
    record = json.loads(path.read_text())
    record["runs"]["tt_typical_rc"]["rise_mv_2"] = -1.0
    path.write_text(json.dumps(record))
    status, messages = draw(capsys, "detector", tmp_path, tmp_path / "detector.png")
    assert status == 2
    assert "not positive" in messages
