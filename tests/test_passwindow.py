# saruwb pass-window tests

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from saruwb import passwindow  # noqa: E402


def run(floor, rises, outputs):
    figures = {"no_tone_mv": 150.0, "floor_rise_mv": floor}
    for index, (rise, output) in enumerate(zip(rises, outputs), 1):
        figures.update({f"rise_mv_{index}": rise, f"output_dbm_{index}": output, f"gain_db_{index}": output + 30,
                        f"tone_settle_ns_{index}": 50.0})
    return figures


OUTPUTS = [-24.0, -19.0, -14.0]


def samples(floors):
    return [run(floor, [5.0, 10.0, 30.0], OUTPUTS) for floor in floors]


def test_lower_limit_from_the_greatest_floor(monkeypatch):
    runs = {"weak": run(8.0, [5.0, 10.0, 20.0], OUTPUTS), "strong": run(10.0, [6.0, 12.0, 40.0], OUTPUTS)}
    spread = samples([9.0, 9.0 * math.exp(0.1), 9.0 * math.exp(-0.1)])
    copy = ("strong", run(7.0, [2.0, 4.0, 7.0], [-30.0, -25.0, -21.0]))
    window = passwindow.derive(runs, spread, copy, test=3)

    # The log of the floors spreads by 0.1, and three sigma of it multiply the greatest floor
    assert window["sigma_log_rise"] == pytest.approx(0.1, rel=1e-9)
    assert window["lower_mv"] == pytest.approx(10.0 * math.exp(0.3), rel=1e-9)
    assert window["binding_corner"] == "strong"
    assert window["good_least_mv"] == pytest.approx(20.0 * math.exp(-0.3), rel=1e-9)
    assert window["good_least_corner"] == "weak"
    assert window["good_fails"] == []
    assert window["low_gain_fails"]


def test_good_part_below_the_limit_is_named():
    runs = {"weak": run(8.0, [5.0, 10.0, 9.0], OUTPUTS), "strong": run(10.0, [6.0, 12.0, 40.0], OUTPUTS)}
    copy = ("strong", run(7.0, [2.0, 4.0, 7.0], [-30.0, -25.0, -21.0]))
    window = passwindow.derive(runs, samples([9.0, 9.1, 8.9]), copy, test=3)
    assert window["good_fails"] == ["weak"]


def test_low_gain_copy_that_passes_is_caught():
    runs = {"only": run(10.0, [6.0, 12.0, 40.0], OUTPUTS)}
    copy = ("only", run(7.0, [4.0, 8.0, 14.0], [-30.0, -25.0, -21.0]))
    window = passwindow.derive(runs, samples([9.0, 9.1, 8.9]), copy, test=3)
    assert not window["low_gain_fails"]


def test_post_log_lacking_a_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(passwindow, "tones", lambda: ([-40.0, -35.0, -30.0], 3))
    path = tmp_path / "post.log"
    text = "".join(f"{name} = {value}\n" for name, value in run(8.0, [5.0, 10.0, 20.0], OUTPUTS).items())
    path.write_text(text.replace("floor_rise_mv = 8.0\n", ""))
    with pytest.raises(passwindow.WindowError, match="floor_rise_mv"):
        passwindow.production_figures(path)


def test_missing_post_log_fails(tmp_path):
    with pytest.raises(passwindow.WindowError, match="cannot read"):
        passwindow.read_figures(tmp_path / "post.log", ["no_tone_mv"])


def test_too_few_mismatch_samples_fail(tmp_path):
    with pytest.raises(passwindow.WindowError, match="mismatch samples"):
        passwindow.read_samples(tmp_path)


def test_tones_of_the_bench():
    levels, test = passwindow.tones()
    assert levels[test - 1] == -30.0
    assert levels == sorted(levels)
