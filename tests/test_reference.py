# saruwb reference-run tests

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from saruwb import reference  # noqa: E402

CROSSINGS = ["ss_cold_typical_rc", "ff_hot_low_supply", "ss_low_rc_cold", "ss_low_rc_hot", "ff_high_rc_cold",
             "ff_high_rc_hot"]


def write_post(path, steps, extra=()):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"slope_mv_per_db_{index} = {value}" for index, value in enumerate(steps, 1)]
    lines.append(f"slope_min_mv_per_db = {min(steps)}")
    path.write_text("\n".join(lines + list(extra)) + "\n")


def write_tight_atest(path, constant):
    """Write atest stepping by 30 mV at each level of the tight timing, settling as one exponential."""
    time = np.arange(0, reference.TIGHT_START + 6 * reference.TIGHT_DWELL + 1e-12, 20e-12)
    values = np.full(time.shape, 0.15)
    for index in range(6):
        begin = reference.TIGHT_START + index * reference.TIGHT_DWELL
        later = time >= begin
        values[later] = 0.18 + 0.03 * index - 0.03 * np.exp(-(time[later] - begin) / constant)
    path.write_text("".join(f" {moment:.8e}  {value:.8e} \n" for moment, value in zip(time, values)))


def write_runs(folder, shift):
    """Write the cheaper bench's runs and the reference's, the reference's first step moved by shift."""
    steps = [8.0, 11.5, 15.2, 18.4, 22.0]
    cheap = folder / "cheap"
    write_post(cheap / "tt" / "spec/detector/tt/post.log", steps)
    write_post(cheap / "ss_hot" / "spec/detector/ss_hot/post.log", [6.0] + steps[1:])
    for index in range(1, reference.SAMPLES + 1):
        least = 7.0 if index == 4 else 7.5 + index / 100
        write_post(cheap / "tt" / f"spec/detector/tt_sample_{index}/post.log", [least] + steps[1:])
    for number, corner in enumerate(CROSSINGS):
        least = 5.0 if corner == "ss_low_rc_hot" else 6.0 + number / 10
        write_post(cheap / corner / f"spec/detector/{corner}/post.log", [least] + steps[1:])
    tight = folder / "tight"
    write_post(tight / "tt" / "spec/detector_tight/tt/post.log", [8.0 + shift] + steps[1:])
    write_post(tight / "tt_samples" / "spec/detector_tight/tt_sample_4/post.log", [7.05] + steps[1:])
    write_post(tight / "ss_hot" / "spec/detector_tight/ss_hot/post.log", [6.1] + steps[1:])
    write_post(tight / "ss_low_rc_hot" / "spec/detector_tight/ss_low_rc_hot/post.log", [4.9] + steps[1:])
    for corner in ("tt", "ss_hot", "ss_low_rc_hot"):
        write_tight_atest(tight / corner / f"spec/detector_tight/{corner}/atest.txt", 10e-9)
    for bench, present, corner, figure in reference.PAIRS:
        for name, value, wall in ((bench, 1.0, 60.0), (present, 1.01, 300.0)):
            run = folder / "pairs" / corner / name
            write_post(run / f"spec/{name}/{corner}/post.log", steps, [f"{figure} = {value}"])
            (run / "timing.json").write_text(json.dumps({"wall_s": wall, "cpu_s": wall}))
    (folder / "circuit.json").write_text(json.dumps({stage: "commit abc1234" for stage in reference.STAGES}))


@pytest.fixture
def crossings(monkeypatch):
    monkeypatch.setattr(reference, "crossing_corners", lambda: CROSSINGS)


@pytest.mark.parametrize("shift, status, words", [(0.1, 0, "within"), (-0.3, 1, "outside")])
def test_page_judges_the_least_slopes(shift, status, words, tmp_path, crossings):
    write_runs(tmp_path / "runs", shift)
    page = tmp_path / "page.md"
    assert reference.main([str(tmp_path / "runs"), "--page", str(page)]) == status
    text = page.read_text()
    assert f"differ by at most {abs(shift):.3f} mV/dB, {words}" in text

    # The least sample and the least crossing are the ones compared
    assert "| tt, mismatch sample 4 | reference |" in text
    assert "| ss_low_rc_hot | sign-off |" in text
    assert "runs 5.0 times faster" in text

    # A 30 mV step with a 10 ns time constant comes within 0.1 mV after 10 ln(300) ns
    settled = f"{10 * math.log(300):.0f}"
    assert f"| ss_low_rc_hot | {settled} | {settled} |" in text


def test_least_picks_the_lowest_slope():
    runs = {"a": {"least": 3.0}, "b": {"least": 2.0}, "c": {"least": 4.0}}
    assert reference.least(runs) == "b"
    assert reference.least(dict(reversed(list(runs.items())))) == "b"


def test_missing_slope_fails(tmp_path, crossings):
    write_runs(tmp_path / "runs", 0.0)
    post = tmp_path / "runs/tight/ss_hot/spec/detector_tight/ss_hot/post.log"
    post.write_text("\n".join(line for line in post.read_text().splitlines() if "_3 =" not in line))
    assert reference.main([str(tmp_path / "runs"), "--page", str(tmp_path / "page.md")]) == 2
    assert not (tmp_path / "page.md").exists()


def test_unknown_circuit_fails(tmp_path, crossings):
    write_runs(tmp_path / "runs", 0.0)
    (tmp_path / "runs/circuit.json").unlink()
    assert reference.main([str(tmp_path / "runs"), "--page", str(tmp_path / "page.md")]) == 2


def test_level_still_moving_in_its_reading_fails(tmp_path, crossings):
    write_runs(tmp_path / "runs", 0.0)
    write_tight_atest(tmp_path / "runs/tight/ss_hot/spec/detector_tight/ss_hot/atest.txt", 40e-9)
    assert reference.main([str(tmp_path / "runs"), "--page", str(tmp_path / "page.md")]) == 2
