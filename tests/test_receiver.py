# saruwb receiver-figure tests

import json
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from saruwb import receiver  # noqa: E402

LEVELS = list(range(-40, -9, 2))
DWELL = 10e-9
READ = 2e-9


def figures_of(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def run(capsys, *arguments):
    status = receiver.main([str(argument) for argument in arguments])
    output = capsys.readouterr()
    return status, figures_of(output.out), output.err


@pytest.fixture
def supply(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    path = tmp_path / "supply.txt"
    path.write_text("0.0088\n")
    return path


def write_trace(path, time, values):
    path.write_text("".join(f" {moment:.9e}  {value:.9e} \n" for moment, value in zip(time, values)))


# Numbers and netlists

@pytest.mark.parametrize("text, value", [("200f", 200e-15), ("2.63n", 2.63e-9), ("-30.0", -30.0), ("1meg", 1e6),
                                         ("4.5e-3", 4.5e-3), ("10pF", 10e-12)])
def test_spice_numbers(text, value):
    assert receiver.spice_number(text) == pytest.approx(value, rel=1e-12)


def test_spice_number_refuses_words():
    with pytest.raises(receiver.ReceiverError):
        receiver.spice_number("{l_lg1}")


def test_lg1_steps_follow_the_netlist():
    nominal, values = receiver.lg1_values()
    assert nominal == receiver.read_param(ROOT / "ip/saruwb.spice", "l_lg1")
    assert values[receiver.LG1_FACTORS.index(1.0)] == pytest.approx(nominal * 1e9, abs=1e-4)
    assert values == sorted(values)


def test_later_param_replaces_the_earlier(tmp_path):
    print("receiver test: running ngspice on a deck that gives one .param twice")
    shutil.copy(CASES / "receiver_last_param.sp", tmp_path)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "receiver_last_param.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert float((tmp_path / "current.txt").read_text()) == pytest.approx(0.25, rel=1e-9)


def test_sink_of_the_schematic():
    sink = receiver.sink_in_schematic()
    assert (sink.model, sink.gate, sink.source) == ("sky130_fd_pr__nfet_01v8", "vb3", "vss")
    assert sink.width_um == 60 and sink.length_um == 0.25


def test_sink_found_by_gate_source_and_width():
    sink = receiver.sink_in_netlist(CASES / "receiver_core.spice", receiver.sink_in_schematic())

    # Either order of drain and source, not the replica nor the detector's device
    assert sink.instances == ["x1", "x2", "x4"]


def test_sink_of_another_width_is_not_taken(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text((CASES / "receiver_core.spice").read_text().replace("w=20 l=0.25 nf=2", "w=10 l=0.25 nf=2"))
    with pytest.raises(receiver.ReceiverError, match="found 0"):
        receiver.sink_in_netlist(netlist, receiver.sink_in_schematic())


def test_buffer_deck_takes_the_configured_netlist():
    deck = receiver.buffer_deck(ROOT / "bench/receiver/buffer.sp", "header.spice", "cells.spice", "top.spice",
                                ["@m.x1.xcore.x1.msky130_fd_pr__nfet_01v8[id]"])
    lines = deck.splitlines()
    assert lines[0].startswith("* ")
    assert lines[1:4] == [".include header.spice", ".include cells.spice", ".include top.spice"]
    assert "ip/saruwb.spice" not in deck
    assert lines[-1] == ".end" and lines.count(".end") == 1
    assert "let sink = abs(@m.x1.xcore.x1.msky130_fd_pr__nfet_01v8[id])" in lines


def test_fingers_must_agree_in_direction(tmp_path):
    path = tmp_path / "fingers.txt"
    path.write_text("finger0 = 2.5e-04\nfinger1 = -2.5e-04\n")
    with pytest.raises(receiver.ReceiverError, match="same way"):
        receiver.read_fingers(path, 2)


# Compression

def compression_trace(path, gains, moving=None):
    """Write rfout for each level at its gain, one level's amplitude moving if asked."""
    time = np.arange(0, len(LEVELS) * DWELL + 1e-15, 2.5e-12)
    envelope = np.zeros(time.shape)
    for index, (level, gain) in enumerate(zip(LEVELS, gains)):
        inside = (time >= index * DWELL) & (time <= (index + 1) * DWELL + 1e-15)
        amplitude = receiver.source_peak(level, 50) / 2 * 10 ** (gain / 20)
        if index == moving:
            amplitude = amplitude * (1 + 0.05 * (time[inside] - index * DWELL) / DWELL)
        envelope[inside] = amplitude
    write_trace(path, time, envelope * np.sin(2 * np.pi * 4e9 * time))


def compression(capsys, path, supply):
    return run(capsys, "compression", path, "--freq", 4e9, "--dwell", DWELL, "--read", READ, "--levels", *LEVELS,
               "--supply", supply)


def test_compression_point_between_two_levels(tmp_path, capsys, supply):
    gains = [15.0, 14.98, 14.9, 14.6, 14.2, 13.6, 12.0, 10.0] + [8.0] * 8
    compression_trace(tmp_path / "compression.txt", gains)
    status, figures, _ = compression(capsys, tmp_path / "compression.txt", supply)
    assert status == 0
    # Resampling a 2.5 ps trace reads a sine's amplitude 0.003 dB low
    assert figures["small_signal_gain_db"] == pytest.approx(15.0, abs=0.01)

    # 14.0 dB lies a third of the way from -32 dBm (14.2 dB) to -30 dBm (13.6 dB)
    assert figures["p1db_dbm"] == pytest.approx(-32 + 2 / 3, abs=0.01)
    assert figures["op1db_dbm"] == pytest.approx(-32 + 2 / 3 + 14.0, abs=0.01)
    assert figures["gain_db_7"] == pytest.approx(12.0, abs=0.01)
    assert figures["top_dbm"] == -10


def test_compression_that_never_comes_fails(tmp_path, capsys, supply):
    compression_trace(tmp_path / "compression.txt", [15.0] * 15 + [14.5])
    status, figures, error = compression(capsys, tmp_path / "compression.txt", supply)
    assert status == 2 and not figures
    assert "falls only" in error


def test_compressed_lowest_level_fails(tmp_path, capsys, supply):
    compression_trace(tmp_path / "compression.txt", [15.0, 14.7] + [13.0] * 14)
    status, _, error = compression(capsys, tmp_path / "compression.txt", supply)
    assert status == 2 and "not small-signal" in error


def test_compression_level_still_moving_fails(tmp_path, capsys, supply):
    gains = [15.0, 14.98, 14.9, 14.6, 14.2, 13.6, 12.0, 10.0] + [8.0] * 8
    compression_trace(tmp_path / "compression.txt", gains, moving=3)
    status, _, error = compression(capsys, tmp_path / "compression.txt", supply)
    assert status == 2 and "still moves" in error


def test_compression_with_a_dead_bias_is_withheld(tmp_path, capsys, supply):
    compression_trace(tmp_path / "compression.txt", [15.0, 14.98, 14.0, 12.0] + [10.0] * 12)
    supply.write_text("0.0001\n")
    status, figures, error = compression(capsys, tmp_path / "compression.txt", supply)
    assert status == 2 and not figures and "withheld" in error


def test_deck_levels_agree_with_the_post():
    with open(ROOT / receiver.CONFIGURATION, "rb") as stream:
        benches = {bench["name"]: bench for bench in tomllib.load(stream)["bench"]}
    options = receiver.post_options("compression")
    levels, dwell = options["levels"], options["dwell"][0]
    assert levels == LEVELS and dwell == DWELL and options["read"] == [READ]
    deck = (ROOT / benches["compression"]["deck"]).read_text()
    envelope = re.search(r"pwl\((.*?)\)", deck.replace("\n+", " "), re.DOTALL).group(1).split()
    points = [(receiver.spice_number(moment), receiver.spice_number(value))
              for moment, value in zip(envelope[::2], envelope[1::2])]

    # Each level holds its peak until the end of its dwell, where the run ends after the last
    for index, level in enumerate(levels):
        moment, value = points[2 * index + 1]
        assert moment == pytest.approx((index + 1) * dwell, rel=1e-9)
        assert value == pytest.approx(receiver.source_peak(level, 50), rel=1e-4)
    stop = re.search(r"^tran \S+ (\S+)", deck, re.MULTILINE).group(1)
    assert receiver.spice_number(stop) == pytest.approx(len(levels) * dwell, rel=1e-9)


# Blocking

def blocking_trace(path, tone, blocker, moving=0.0):
    time = np.arange(0, 30e-9 + 1e-15, 2.5e-12)
    amplitude = tone * (1 + moving * time / 30e-9)
    values = amplitude * np.sin(2 * np.pi * 4e9 * time) + blocker * np.sin(2 * np.pi * 5.8e9 * time)
    write_trace(path, time, values)


def blocking(capsys, path, supply):
    return run(capsys, "blocking", path, "--freq", 4e9, "--blocker-freq", 5.8e9, "--from", 20e-9, "--to", 30e-9,
               "--source-peak", 6.3246e-3, "--supply", supply)


def test_tone_gain_beside_a_blocker(tmp_path, capsys, supply, monkeypatch):
    monkeypatch.setenv("SIGNOFF_BLOCKER_DBM", "-20.0")
    blocking_trace(tmp_path / "blocking.txt", 6.3246e-3 / 2 * 10 ** (9.5 / 20), 0.2)
    status, figures, _ = blocking(capsys, tmp_path / "blocking.txt", supply)
    assert status == 0
    assert figures["tone_gain_db"] == pytest.approx(9.5, abs=0.01)
    assert figures["blocker_dbm"] == -20
    assert figures["blocker_out_dbm"] == pytest.approx(10 * math.log10(0.2 ** 2 / 100 / 1e-3), abs=0.01)


def test_tone_still_moving_fails(tmp_path, capsys, supply):
    blocking_trace(tmp_path / "blocking.txt", 10e-3, 0.2, moving=0.05)
    status, _, error = blocking(capsys, tmp_path / "blocking.txt", supply)
    assert status == 2 and "still moves" in error


# Group delay and pads

def test_group_delay_of_a_written_file(capsys, supply, monkeypatch):
    monkeypatch.setenv("SIGNOFF_PAD_C", "200f")
    status, figures, _ = run(capsys, "sparam", CASES / "receiver_delay.s2p", "--delay-at", 4e9, "--supply", supply)
    assert status == 0
    assert figures["gd_at_ps"] == pytest.approx(140.0, abs=1e-3)
    assert figures["gd_spread_ps"] == pytest.approx(20.0, abs=1e-3)
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(0.3), abs=1e-4)
    assert figures["s21_min_db"] == pytest.approx(20 * math.log10(4), abs=1e-4)
    assert figures["s21_at_db"] == pytest.approx(20 * math.log10(4), abs=1e-4)
    assert figures["pad_c_ff"] == pytest.approx(200)


def test_group_delay_off_the_grid_fails(capsys, supply):
    status, _, error = run(capsys, "sparam", CASES / "receiver_delay.s2p", "--delay-at", 4.05e9, "--supply", supply)
    assert status == 2 and "no inner point" in error


def test_limits_of_the_specification():
    assert receiver.spec_limit("s11", "max") == -7.0
    assert receiver.spec_limit("nf", "max") == 5.5
    with pytest.raises(receiver.ReceiverError, match="no_such_row"):
        receiver.spec_limit("no_such_row", "max")


def pad_rows(values):
    return {pad: {"s11_max_db": value} for pad, value in zip(receiver.PAD_FF, values)}


@pytest.mark.parametrize("values, held, crossing", [
    ([-8.5, -8.1, -7.6, -7.2, -6.8, -6.5, -6.2], 150, 150 + 50 * 0.2 / 0.4),
    ([-6.9, -6.5, -6.1, -5.8, -5.5, -5.2, -4.9], None, None),
    ([-9.0, -8.8, -8.6, -8.4, -8.2, -8.0, -7.8], 300, None),
    ([-8.0, -6.9, -7.1, -7.2, -7.3, -7.4, -7.5], 0, 0 + 50 * 1.0 / 1.1),
])
def test_largest_pad_that_holds(values, held, crossing):
    found, between = receiver.pad_limit(pad_rows(values), -7.0)
    assert found == held
    assert between == (None if crossing is None else pytest.approx(crossing, abs=1e-9))


# Page

def write_post(path, figures):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def sparam_figures(s11, s21=14.0, delay=126.0):
    return {"s11_max_db": s11, "s21_min_db": s21, "s21_at_db": 15.5, "gd_at_ps": delay, "gd_min_ps": delay - 14,
            "gd_max_ps": delay + 180, "gd_spread_ps": 194.0}


def write_runs(folder):
    """Write every run that `make receiver` reads, each with one figure set."""
    nominal, values = receiver.lg1_values()
    for corner in receiver.SIGNOFF_CORNERS:
        write_post(folder / f"compression/{corner}/spec/compression/{corner}/post.log", {
            "small_signal_gain_db": 15.4, "p1db_dbm": -25.7, "op1db_dbm": -11.3, "drift_max_db": 0.006,
            "top_dbm": -10, "top_out_dbm": -8.3, "swing_low_mv": 139, "swing_high_mv": 349})
        write_post(folder / f"buffer/{corner}/spec/buffer/{corner}/command.log",
                   {"sink_fingers": 12, "sink_ma": 2.98, "clip_mv": 148.8, "clip_dbm": -6.55})
        pad = folder / f"pad/{corner}/spec/sparam"
        for value, s11 in zip(receiver.PAD_FF, (-8.5, -8.1, -7.7, -7.3, -6.8, -6.5, -6.2)):
            write_post(pad / f"{corner}_pad_c_{value}/post.log", dict(sparam_figures(s11), pad_c_ff=value))
        for value in receiver.RETUNE_PAD_FF:
            retune = folder / f"retune/pad_{value}/{corner}/spec/sparam"
            for lg1 in values:
                # S11 is best at the fourth step at every corner, and worst at ss_cold
                s11 = -9.0 + abs(lg1 - values[3]) + (0.2 if corner == "ss_cold" else 0.0)
                write_post(retune / f"{corner}_{lg1}/post.log",
                           dict(sparam_figures(s11, s21=14.0 - lg1 / 10), pad_c_ff=value, l_lg1_nh=lg1))
    retune = {pad: {"best": values[3]} for pad in receiver.RETUNE_PAD_FF}
    for run in receiver.noise_runs(folder, retune):
        write_post(run.out / f"spec/noise/{run.corner}/post.log", {"nf_max_db": 4.0})
        (run.out / "timing.json").write_text(json.dumps({"wall_s": 6.0, "bench": "noise", "corner": run.corner,
                                                         "at": run.at}))
    for corner in receiver.DELAY_CORNERS:
        run = folder / f"delay/{corner}/spec/sparam/{corner}"
        write_post(run / "post.log", sparam_figures(-8.5, delay=140.0))
        shutil.copy(CASES / "receiver_delay.s2p", run / "sparam.s2p")
    for corner in receiver.BLOCKING_CORNERS:
        write_post(folder / f"blocking/{corner}/alone/spec/blocking/{corner}_blocker_0/post.log",
                   {"blocker": 0, "tone_gain_db": 15.4})
        for level, gain in zip(receiver.BLOCKER_DBM, (14.7, 9.6)):
            write_post(folder / f"blocking/{corner}/blocked/spec/blocking/{corner}_blocker_dbm_{level}/post.log",
                       {"blocker_dbm": level, "tone_gain_db": gain, "swing_low_mv": 140})
    (folder / "compression/tt/timing.json").write_text(json.dumps(
        {"wall_s": 64.0, "bench": "compression", "corner": "tt", "at": []}))
    (folder / "circuit.json").write_text(json.dumps({stage: "commit abc1234" for stage in receiver.STAGES}))
    return values


def test_page_from_written_runs(tmp_path, capsys):
    values = write_runs(tmp_path / "runs")
    page = tmp_path / "receiver.md"
    assert receiver.main([str(tmp_path / "runs"), "--page", str(page)]) == 0
    text = page.read_text()
    assert "The runs were made on commit abc1234." in text
    assert "| tt | 15.40 | 15.50 | -25.7 | -11.3 |" in text
    assert "| tt | 15.40 | 0.70 | 5.80 | 140 |" in text
    assert "| tt | 140.0 | 126.0 | 320.0 | 194.0 |" in text

    # The written delays are the same at both ends, so no process moves
    assert "| tt | tt_cold, tt_hot | 140.0 | 140.0 | +0.00 | +0.00 | +0.00 | +0.00 |" in text
    assert "150 fF (crossing near 180 fF)" in text
    assert f"| {values[3]:g} (best) | -8.80 | ss_cold |" in text
    assert "made 16 runs" in text and "The longest took 64 s (compression at tt)." in text
    assert "stays within the specification's limit of 5.5 dB" in text
    nominal, _ = receiver.lg1_values()
    assert f"| none | {nominal * 1e9:g} | -8.50 (holds) | 4.00 |" in text


def test_missing_run_fails(tmp_path, capsys):
    write_runs(tmp_path / "runs")
    (tmp_path / "runs/noise/pad_300/ff_hot/spec/noise/ff_hot/post.log").unlink()
    assert receiver.main([str(tmp_path / "runs"), "--page", str(tmp_path / "receiver.md")]) == 2
    assert not (tmp_path / "receiver.md").exists()


def test_sweep_lacking_a_step_fails(tmp_path, capsys):
    write_runs(tmp_path / "runs")
    shutil.rmtree(tmp_path / "runs/pad/ss_hot/spec/sparam/ss_hot_pad_c_250")
    assert receiver.main([str(tmp_path / "runs"), "--page", str(tmp_path / "receiver.md")]) == 2
    assert "0 runs with pad_c_ff = 250" in capsys.readouterr().err


def test_noise_at_a_stale_lg1_fails(tmp_path, capsys):
    values = write_runs(tmp_path / "runs")
    timing = tmp_path / "runs/noise/pad_200/tt/timing.json"
    record = json.loads(timing.read_text())
    record["at"][1] = f"l_lg1={values[4]:g}n"
    timing.write_text(json.dumps(record))
    assert receiver.main([str(tmp_path / "runs"), "--page", str(tmp_path / "receiver.md")]) == 2
    assert "not at" in capsys.readouterr().err


def test_unknown_circuit_fails(tmp_path, capsys):
    write_runs(tmp_path / "runs")
    (tmp_path / "runs/circuit.json").unlink()
    assert receiver.main([str(tmp_path / "runs"), "--page", str(tmp_path / "receiver.md")]) == 2
