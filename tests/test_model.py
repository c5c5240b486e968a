# saruwb model tests

import math
from pathlib import Path

import numpy as np
import pytest
import skrf

from saruwb import model

CASES = Path(__file__).parent / "cases"
FREQUENCY = skrf.Frequency(4e9, 4e9, 1, unit="Hz")


def gm_only(gm, gmbs=0.0, gds=0.0):
    return model.Transistor(gm=gm, gmbs=gmbs, gds=gds, cgs=0, cgd=0, cgb=0, cdb=0, csb=0)


def two_port(parts):
    return model.amplifier(FREQUENCY, parts).s[0]


def element(network, *nodes):
    return model.Element(network, nodes)


def complete_operating_point():
    return "".join(f"{name} = 1.5e-3\n" for name, _ in model.operating_point_probes())


# Hybrid-pi stages

@pytest.mark.parametrize("gm", [0.02, 0.05])
def test_gm_stage_into_50_ohm(gm):
    # A 50 ohm shunt matches the gate, so the gate sees half the source's
    # voltage and the load gm x 25 ohm times it. S21 is twice that ratio.
    parts = [
        model.passive(FREQUENCY, "match", 1 / 50, ["rfin"], 290),
        element(model.hybrid_pi(FREQUENCY, gm_only(gm), "stage"), "rfin", "rfout", "gnd"),
    ]
    s = two_port(parts)
    assert s[1, 0] == pytest.approx(-2 * gm * 25, rel=1e-9)
    assert abs(s[0, 0]) == pytest.approx(0, abs=1e-9)
    assert abs(s[0, 1]) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("body, expected", [("ground", 0.03 / (0.03 + 0.006 + 0.001 + 0.02)), ("source", 0.03 / (0.03 + 0.001 + 0.02))])
def test_follower_body_term(body, expected):
    # The follower's gain is gm over all the conductance at its source, and
    # the body term counts there only while the body is not on the source.
    parts = [
        model.passive(FREQUENCY, "match", 1 / 50, ["rfin"], 290),
        element(model.hybrid_pi(FREQUENCY, gm_only(0.03, gmbs=0.006, gds=0.001), "follower", body), "rfin", "gnd", "rfout"),
    ]
    assert two_port(parts)[1, 0] == pytest.approx(expected, rel=1e-9)


def test_hybrid_pi_capacitances():
    # Cgs alone between a driven gate and a grounded source reads as jwCgs.
    device = model.Transistor(gm=0, gmbs=0, gds=0, cgs=200e-15, cgd=0, cgb=0, cdb=0, csb=0)
    network = model.hybrid_pi(FREQUENCY, device, "gate")
    assert network.y[0, 0, 0] == pytest.approx(2j * math.pi * 4e9 * 200e-15, rel=1e-9)


def test_hybrid_pi_rejects_unknown_body():
    with pytest.raises(model.ModelError):
        model.hybrid_pi(FREQUENCY, gm_only(0.01), "stage", body="well")


# Coil

@pytest.mark.parametrize("inductance", [2e-9, 6e-9])
def test_lossless_coil(inductance):
    values = {"l_inductance": inductance, "l_loss": 0.0, "l_port_capacitance": 0.0, "l_port_resistance": 25.0}
    s = two_port(model.coil(FREQUENCY, values, "l", "rfin", "rfout", 290))
    reactance = 2 * math.pi * 4e9 * inductance
    assert s[1, 0] == pytest.approx(100 / (100 + 1j * reactance), rel=1e-9)
    assert abs(s[0, 0]) ** 2 + abs(s[1, 0]) ** 2 == pytest.approx(1, rel=1e-9)


def test_lossy_coil_keeps_its_q():
    # With no port capacitance, the series branch's Q is wL/R.
    values = {"l_inductance": 5e-9, "l_loss": 2 * math.pi * 4e9 * 5e-9 / 8, "l_port_capacitance": 0.0, "l_port_resistance": 25.0}
    series, port = model.coil_branches(FREQUENCY, values, "l")
    impedance = 1 / series[0]
    assert impedance.imag / impedance.real == pytest.approx(8, rel=1e-9)
    assert port[0] == 0


# Noise figure

@pytest.mark.parametrize("resistance", [50.0, 150.0])
def test_noise_figure_of_series_resistor(resistance):
    # A series resistor between 50 ohm ports at 290 K has F = 1 + R/50.
    parts = [model.passive(FREQUENCY, "pad", 1 / resistance, ["rfin", "rfout"], 290)]
    figure = model.noise_figure(FREQUENCY, parts)[0]
    assert figure == pytest.approx(10 * math.log10(1 + resistance / 50), abs=1e-6)


def test_noiseless_stage_adds_no_noise():
    parts = [element(model.hybrid_pi(FREQUENCY, gm_only(0.02), "stage"), "rfin", "rfout", "gnd")]
    assert model.noise_figure(FREQUENCY, parts)[0] == pytest.approx(0, abs=1e-9)


# Operating-point file

def test_complete_operating_point_reads(tmp_path):
    path = tmp_path / "operating_point.txt"
    path.write_text(complete_operating_point())
    values = model.read_operating_point(path)
    assert values["m1_gm"] == 1.5e-3
    assert len(values) == len(model.operating_point_probes())


def test_missing_operating_point_fails(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.read_operating_point(tmp_path / "operating_point.txt")


@pytest.mark.parametrize("line", ["m1_gm 0.0663", "m1_gm = 6.6e-02x", "m1_gm = ", "m1_gm = nan", "= 0.0663"])
def test_garbled_operating_point_fails(tmp_path, line):
    path = tmp_path / "operating_point.txt"
    path.write_text(complete_operating_point().replace("m1_gm = 1.5e-3", line))
    with pytest.raises(model.ModelError):
        model.read_operating_point(path)


def test_operating_point_lacking_a_value_fails(tmp_path):
    path = tmp_path / "operating_point.txt"
    path.write_text(complete_operating_point().replace("m2_gmbs = 1.5e-3\n", ""))
    with pytest.raises(model.ModelError, match="m2_gmbs"):
        model.read_operating_point(path)


# Extracted wiring

def test_wiring_of_the_core():
    to_ground, between = model.read_wiring(CASES / "wiring_core.spice")
    assert to_ground == pytest.approx({"g1": 5e-15, "n3": 3e-15})
    assert between == pytest.approx({("g1", "lg1"): 2e-15})


def test_wiring_without_the_core_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt other a vss\nCw0 a vss 1e-15\n.ends\n")
    with pytest.raises(model.ModelError, match="no saruwb_core"):
        model.read_wiring(path)


def test_garbled_wiring_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text((CASES / "wiring_core.spice").read_text().replace("Cw0 g1 vss 1e-15", "Cw0 g1 vss 1e-1x"))
    with pytest.raises(model.ModelError, match="capacitance"):
        model.read_wiring(path)


# Drain noise files

def test_drain_noise_reads_density(tmp_path):
    for name in model.TRANSISTORS:
        (tmp_path / f"drain_noise_{name}.txt").write_text(" 4.0000000000e+09  2.0000000000e-11 \n")
    noise = model.read_drain_noise(tmp_path)
    assert noise["m1_drain_noise"] == pytest.approx(4e-22)


def test_drain_noise_at_another_frequency_fails(tmp_path):
    for name in model.TRANSISTORS:
        (tmp_path / f"drain_noise_{name}.txt").write_text(" 5.0000000000e+09  2.0000000000e-11 \n")
    with pytest.raises(model.ModelError):
        model.read_drain_noise(tmp_path)


def test_missing_drain_noise_fails(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.read_drain_noise(tmp_path)
