# saruwb power-down measurement tests

import math

import numpy as np
import pytest

from test_measure import expect_error, run, uneven_time, write_traces

FALLS = (0.5e-6, 13.5e-6)
RISES = (10.5e-6, 16.5e-6)
TEST_HIGH = (3e-6, 6e-6)
END = 19.5e-6
AWAKE = 8.5e-3


def write_powerdown(path, asleep=0.3e-6, asleep_test=0.25e-6, constants=(0.2e-6, 0.2e-6),
                    finals=(AWAKE, AWAKE), returned=-2e-6, atest_off=5e-6):
    """Write a supply current that sleeps, wakes as 1 - exp(-t / constant), and sleeps again."""
    marks = list(FALLS) + list(RISES) + list(TEST_HIGH)
    time = uneven_time(END, 2e-9, 8e-9, seed=11, marks=marks)
    supply = np.full_like(time, AWAKE)
    atest = np.zeros_like(time)
    for fall, rise, constant, final in zip(FALLS, RISES, constants, finals):
        sleeping = (time > fall) & (time <= rise)
        since = time[sleeping] - fall

        # The bypass capacitors give back charge for a while after en falls.
        supply[sleeping] = asleep + returned * np.exp(-since / 0.3e-6)
        waking = time > rise
        supply[waking] = final * (1 - np.exp(-(time[waking] - rise) / constant))
    testing = (time >= TEST_HIGH[0]) & (time <= TEST_HIGH[1])
    supply[testing] += asleep_test - asleep
    atest[testing] = atest_off
    return write_traces(path, time, supply, atest)


def powerdown_arguments(path, corner="tt"):
    return ["powerdown", path, "--corner", corner, "--falls", *FALLS, "--rises", *RISES,
            "--test-from", TEST_HIGH[0], "--test-to", TEST_HIGH[1]]


def test_powerdown_known_figures(tmp_path, capsys):
    path = write_powerdown(tmp_path / "powerdown.txt", constants=(0.2e-6, 0.3e-6), finals=(AWAKE, 8.55e-3))
    status, figures, _ = run(capsys, *powerdown_arguments(path))
    assert status == 0
    assert figures["idd_ma"] == pytest.approx(8.5, rel=1e-4)
    assert figures["pd_ua"] == pytest.approx(0.3, abs=2e-3)
    assert figures["pd_test_ua"] == pytest.approx(0.25, abs=2e-3)
    assert figures["atest_off_mv"] == pytest.approx(5e-3, rel=1e-4)
    assert figures["wake_us"] == pytest.approx(0.3 * math.log(20), abs=0.005)
    assert figures["settled_ratio"] == pytest.approx(8.55 / 8.5, rel=5e-4)


def test_powerdown_greatest_sleep(tmp_path, capsys):
    # TEST high costs more than the plain sleep, so it sets the figure.
    path = write_powerdown(tmp_path / "powerdown.txt", asleep_test=4e-6)
    _, figures, _ = run(capsys, *powerdown_arguments(path))
    assert figures["pd_ua"] == pytest.approx(4.0, abs=2e-3)


def test_powerdown_charge_still_returning(tmp_path, capsys):
    # A slow discharge keeps the late reading below zero.
    path = write_powerdown(tmp_path / "powerdown.txt", returned=-2e-3)
    assert "not settled" in expect_error(capsys, *powerdown_arguments(path))


def test_powerdown_slow_wake(tmp_path, capsys):
    # With a 1.2 us constant the current still climbs while it is read.
    path = write_powerdown(tmp_path / "powerdown.txt", constants=(0.2e-6, 1.2e-6))
    assert "still drifts" in expect_error(capsys, *powerdown_arguments(path))


@pytest.mark.parametrize("final, corner", [(2e-3, "tt"), (30e-3, "ff_hot")], ids=["dead", "runaway"])
def test_powerdown_bias_check_withholds_all(final, corner, tmp_path, capsys):
    path = write_powerdown(tmp_path / "powerdown.txt", finals=(final, final))
    status, figures, messages = run(capsys, *powerdown_arguments(path, corner))
    assert status == 0
    assert figures == {}
    assert "withheld" in messages


def test_powerdown_edges_in_turn(tmp_path, capsys):
    path = write_powerdown(tmp_path / "powerdown.txt")
    arguments = powerdown_arguments(path)
    arguments[arguments.index("--rises") + 1] = 0.4e-6
    assert "in turn" in expect_error(capsys, *arguments)


def test_powerdown_garbled(tmp_path, capsys):
    path = write_powerdown(tmp_path / "powerdown.txt")
    lines = path.read_text().splitlines(keepends=True)
    lines[500] = lines[500].replace("e-", "x-", 1)
    path.write_text("".join(lines))
    assert "not a number" in expect_error(capsys, *powerdown_arguments(path))


def test_powerdown_missing_file(tmp_path, capsys):
    assert "cannot read" in expect_error(capsys, *powerdown_arguments(tmp_path / "absent.txt"))
