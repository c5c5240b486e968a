# saruwb small-signal model

import argparse
import math
import os
import re
import subprocess
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf
from skrf.circuit import Circuit

from saruwb.measure import MeasureError, read_number, resolve_corner, supply_fault

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23
REFERENCE_TEMPERATURE = 290.0
PORT_IMPEDANCE = 50.0
MODEL_FREQUENCY = 4e9

# Nets of the extracted core that carry the signal. Every other net of the
# core (supplies, bias lines, logic) is at AC ground in the model.
SIGNAL_NETS = {
    "lg1": "lg1", "g1": "g1", "s1": "s1", "n1": "n1", "d1": "d1",
    "cs1": "cs1", "g2": "g2", "s2": "s2", "d2": "d2", "ld": "ld",
    "rfout": "rfout", "vb1c": "vb1c",
    "xbuffer_n3": "n3", "xdetector_gate": "det_gate",
}

# RF transistors and the detector's input devices, by schematic instance
TRANSISTORS = {
    "m1": "x1.xcore.xinput.xm1",
    "m1c": "x1.xcore.xinput.xm1c",
    "m2": "x1.xcore.xreuse.xm2",
    "m3": "x1.xcore.xbuffer.xm3",
    "m4": "x1.xcore.xbuffer.xm4",
    "det": "x1.xcore.xdetector.xdet",
    "clamp": "x1.xcore.xdetector.xgateoff",
}
TRANSISTOR_VALUES = (
    "gm", "gmbs", "gds", "cgs", "cgd", "cgb", "cbd", "cbs",
    "cgso", "cgdo", "cgbo", "capbd", "capbs",
)
BIAS_VALUES = ("vgs", "vds", "vbs")
GEOMETRY_VALUES = {"w": 1e6, "l": 1e6, "nf": 1, "ad": 1e12, "as": 1e12, "pd": 1e6, "ps": 1e6}

# MIM capacitors, summed over the units of each
CAPACITORS = {
    "cin": ["x1.xcore.xinput.xcin1", "x1.xcore.xinput.xcin2"],
    "cvb1c": ["x1.xcore.xinput.xcbc1", "x1.xcore.xinput.xcbc2"]
    + [f"x1.xcore.xbias.xdecouple_vb1c{index}" for index in range(4)],
    "cs1": ["x1.xcore.xreuse.xcs1"],
    "cbyp": [f"x1.xcore.xreuse.xcbyp{index}" for index in range(1, 10)],
    "cout": [f"x1.xcore.xbuffer.xcout{index}" for index in range(1, 9)],
    "cdet": ["x1.xcore.xdetector.xcdet"],
}

# Gate feeds, the damping across L1 and the detector's gate bias, res_high_po
RESISTORS = {
    "rb1": "x1.xcore.xinput.xrb1",
    "rb2": "x1.xcore.xreuse.xrb2",
    "rdamp": "x1.xcore.xreuse.xrdamp",
    "rbias": "x1.xcore.xdetector.xrbias",
}

# Coils and pin leads of ip/saruwb.spice
COILS = ("lg1", "ls1", "l1", "lg2", "ld")
LEADS = ("lg1", "s1", "d1", "s2", "cs1", "g2", "ld", "rfout")


class ModelError(Exception):
    """Raised when the model cannot be built or a simulation fails."""


def report(message):
    print(message, file=sys.stderr, flush=True)


# Operating point

def operating_point_probes():
    probes = []
    for name, instance in TRANSISTORS.items():
        device = f"@m.{instance}.msky130_fd_pr__nfet_01v8"
        for value in (*TRANSISTOR_VALUES, *BIAS_VALUES, *GEOMETRY_VALUES):
            probes.append((f"{name}_{value}", f"{device}[{value}]"))
    for name, units in CAPACITORS.items():
        total = " + ".join(f"@c.{unit}.c1[capacitance]" for unit in units)
        probes.append((name, total))
    for name, instance in RESISTORS.items():
        probes.append((name, f"@r.{instance}.x0.rhead[resistance] + @r.{instance}.x0.rbody[resistance]"))

    # Take the supply current, to hold the model to a live bias
    probes.append(("supply", "-i(vdd)"))

    # Take Rd from its DC drop, so its temperature coefficient is included
    probes.append(("rd", "(v(x1.ld) - v(x1.xcore.d2)) / @m.x1.xcore.xreuse.xm2.msky130_fd_pr__nfet_01v8[id]"))
    for coil in COILS:
        probes += [
            (f"{coil}_inductance", f"@l.x1.x{coil}.lseries[inductance]"),
            (f"{coil}_loss", f"@r.x1.x{coil}.rseries[resistance]"),
            (f"{coil}_port_capacitance", f"@c.x1.x{coil}.cporta[capacitance]"),
            (f"{coil}_port_resistance", f"@r.x1.x{coil}.rsuba[resistance]"),
        ]
    probes += [(f"lead_{net}", f"@c.x1.xwires.cw{net}[capacitance]") for net in LEADS]
    return probes


def operating_point_deck(header, netlist_files):
    includes = "\n".join(f".include {path}" for path in [header, *netlist_files])
    lets = "\n".join(f"let {name} = {expression}" for name, expression in operating_point_probes())
    names = " ".join(name for name, _ in operating_point_probes())
    return f"""* saruwb operating point for the model
{includes}

* supply, test low, 50 ohm ports
vdd vdd 0 {{vdd}}
vtest testdrive 0 0
rtest testdrive test 1k
ven endrive 0 {{vdd}}
ren endrive en 1k
rin rfin 0 50
rout rfout 0 50
catest atest 0 10p
ratest atest 0 1meg

x1 rfin rfout test atest en vdd 0 saruwb

.control
set num_threads=1
op
{lets}
print {names} > operating_point.txt
.endc
.end
"""


def drain_noise_deck(header, values):
    """Set each transistor alone at its operating point and read its drain current through 1 ohm."""
    lines = ["* saruwb drain current noise of the transistors", f".include {header}", ""]
    control = []
    for index, name in enumerate(TRANSISTORS, 1):
        geometry = " ".join(f"{key}={values[f'{name}_{key}'] * scale:.6g}" for key, scale in GEOMETRY_VALUES.items())
        lines += [
            f"vgate_{name} gate_{name} 0 dc {values[f'{name}_vgs']:.9g} ac 1",
            f"vdrain_{name} supply_{name} 0 {values[f'{name}_vds']:.9g}",
            f"vbody_{name} body_{name} 0 {values[f'{name}_vbs']:.9g}",
            f"vsense_{name} supply_{name} drain_{name} 0",
            f"x{name} drain_{name} gate_{name} 0 body_{name} sky130_fd_pr__nfet_01v8 {geometry}",
            f"h{name} out_{name} 0 vsense_{name} 1",
            "",
        ]
        control += [
            f"noise v(out_{name}) vgate_{name} lin 1 {MODEL_FREQUENCY:g} {MODEL_FREQUENCY:g} 1",
            f"setplot noise{index}",
            f"wrdata drain_noise_{name}.txt onoise_spectrum",
        ]
    return "\n".join(lines + [".control", "set num_threads=1", *control, ".endc", ".end", ""])


def read_drain_noise(folder):
    """Return each transistor's drain current noise density in A^2/Hz at the model's frequency."""
    noise = {}
    for name in TRANSISTORS:
        path = Path(folder) / f"drain_noise_{name}.txt"
        try:
            rows = [line.split() for line in path.read_text(encoding="ascii").splitlines() if line.strip()]
            frequency, density = (float(word) for word in rows[-1])
        except (OSError, UnicodeDecodeError, IndexError, ValueError) as error:
            raise ModelError(f"cannot read the drain noise in {path}: {error}") from None
        if len(rows) != 1 or not math.isclose(frequency, MODEL_FREQUENCY) or not math.isfinite(density):
            raise ModelError(f"{path} does not hold one noise density at {MODEL_FREQUENCY:g} Hz")
        noise[f"{name}_drain_noise"] = density ** 2
    return noise


def read_values(path, names):
    try:
        text = Path(path).read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise ModelError(f"{path}:{number}: cannot read '{line.strip()}'")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ModelError(f"{path}:{number}: '{match.group(2)}' is not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}:{number}: {match.group(1)} is {value}")
        values[match.group(1)] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"{path} lacks {', '.join(missing)}")
    return values


def read_operating_point(path):
    return read_values(path, [name for name, _ in operating_point_probes()])


# Wiring capacitance of the extracted core

def core_lines(lines):
    """Yield each element line of the saruwb_core subcircuit, with its words."""
    inside = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower() == "saruwb_core"
        elif keyword == ".ends":
            inside = False
        elif inside:
            yield line, words


def read_wiring(path):
    """Return the signal nets' capacitance to ground and between them."""
    try:
        lines = Path(path).read_text(encoding="ascii").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    if not any(line.lower().startswith(".subckt saruwb_core") for line in lines):
        raise ModelError(f"{path} holds no saruwb_core")
    to_ground = defaultdict(float)
    between = defaultdict(float)
    for line, words in core_lines(lines):
        if not words[0].lower().startswith("c") or len(words) < 4:
            continue
        try:
            value = float(words[3])
        except ValueError:
            raise ModelError(f"{path}: cannot read the capacitance in '{line}'") from None
        first, second = (SIGNAL_NETS.get(word.lower()) for word in words[1:3])
        if first and second:
            between[tuple(sorted((first, second)))] += value
        elif first or second:
            to_ground[first or second] += value
    return dict(to_ground), dict(between)


# Elements

@dataclass
class Transistor:
    gm: float
    gmbs: float
    gds: float
    cgs: float
    cgd: float
    cgb: float
    cdb: float
    csb: float


def transistor(values, name):
    """Take a hybrid-pi from the device's operating point.

    The kit's charge model gives intrinsic capacitances as derivatives of
    charge, negative between two terminals, with the overlap and junction
    capacitances apart.
    """
    def value(key):
        return values[f"{name}_{key}"]

    return Transistor(
        gm=value("gm"),
        gmbs=value("gmbs"),
        gds=value("gds"),
        cgs=value("cgso") - value("cgs"),
        cgd=value("cgdo") - value("cgd"),
        cgb=value("cgbo") - value("cgb"),
        cdb=value("capbd") - value("cbd"),
        csb=value("capbs") - value("cbs"),
    )


def network(frequency, y, name):
    return skrf.Network(frequency=frequency, s=skrf.network.y2s(y, z0=PORT_IMPEDANCE), z0=PORT_IMPEDANCE, name=name)


def hybrid_pi(frequency, device, name, body="ground"):
    """Gate, drain and source admittance of a transistor.

    With the body at AC ground, vbs is -vs, so gmbs adds to the source's
    conductance and Csb and Cgb go to ground. With the body on the source,
    gmbs drops out and Cgb and Cdb land on the source.
    """
    omega = 2j * np.pi * frequency.f
    gm, gds = device.gm, device.gds
    y_gs = omega * device.cgs
    y_gd = omega * device.cgd
    y_gb = omega * device.cgb
    y_db = omega * device.cdb
    y_sb = omega * device.csb
    if body == "ground":
        gmbs = device.gmbs
        y = [
            [y_gs + y_gd + y_gb, -y_gd, -y_gs],
            [gm - y_gd, gds + y_gd + y_db, -(gm + gmbs + gds)],
            [-gm - y_gs, -gds, gm + gmbs + gds + y_gs + y_sb],
        ]
    elif body == "source":
        y_gs = y_gs + y_gb
        y = [
            [y_gs + y_gd, -y_gd, -y_gs],
            [gm - y_gd, gds + y_gd + y_db, -(gm + gds + y_db)],
            [-gm - y_gs, -gds - y_db, gm + gds + y_gs + y_db],
        ]
    else:
        raise ModelError(f"body must be 'ground' or 'source', not {body}")
    y = np.moveaxis(np.array([[np.broadcast_to(term, frequency.f.shape) for term in row] for row in y]), -1, 0)
    return network(frequency, y, name)


def series(frequency, admittance, name):
    """Two-port of a branch between two nodes."""
    y = np.broadcast_to(admittance, frequency.f.shape)[:, None, None] * np.array([[1, -1], [-1, 1]])
    return network(frequency, y, name)


def shunt(frequency, admittance, name):
    """One-port of a branch from a node to ground."""
    return network(frequency, np.broadcast_to(admittance, frequency.f.shape)[:, None, None] + 0j, name)


def capacitance(frequency, value):
    return 2j * np.pi * frequency.f * value


def coil_branches(frequency, values, coil):
    """Series loss and inductance, and each port's capacitance through its substrate resistance."""
    omega = 2j * np.pi * frequency.f
    series_admittance = 1 / (values[f"{coil}_loss"] + omega * values[f"{coil}_inductance"])
    port_capacitance = omega * values[f"{coil}_port_capacitance"]
    port_admittance = port_capacitance / (1 + port_capacitance * values[f"{coil}_port_resistance"])
    return series_admittance, port_admittance


# Amplifier

@dataclass
class Element:
    network: skrf.Network
    nodes: tuple
    # Noise current densities between node pairs, in A^2/Hz
    noise: tuple = ()


def passive(frequency, name, admittance, nodes, temperature):
    """A lossy branch makes the current noise 4kT Re(y) across it."""
    noise = 4 * BOLTZMANN * temperature * np.real(np.broadcast_to(admittance, frequency.f.shape))
    if len(nodes) == 1:
        return Element(shunt(frequency, admittance, name), tuple(nodes), ((nodes[0], "gnd", noise),))
    return Element(series(frequency, admittance, name), tuple(nodes), ((nodes[0], nodes[1], noise),))


def coil(frequency, values, name, first, second, temperature):
    series_admittance, port_admittance = coil_branches(frequency, values, name)
    parts = [passive(frequency, f"{name}_series", series_admittance, [first, second], temperature)]
    for end, node in (("a", first), ("b", second)):
        if node != "gnd":
            parts.append(passive(frequency, f"{name}_port_{end}", port_admittance, [node], temperature))
    return parts


def mosfet(frequency, values, name, nodes, body="ground"):
    """Hybrid-pi with the drain current noise read from the device at its operating point."""
    gate, drain, source = nodes
    noise = values[f"{name}_drain_noise"] * np.ones(frequency.f.shape)
    network = hybrid_pi(frequency, transistor(values, name), name, body)
    return Element(network, (gate, drain, source), ((drain, source, noise),))


def elements(frequency, values, wiring, temperature):
    to_ground, between = wiring
    parts = []

    def add_passive(name, admittance, *nodes):
        parts.append(passive(frequency, name, admittance, list(nodes), temperature))

    def add_transistor(name, gate, drain, source, body="ground"):
        parts.append(mosfet(frequency, values, name, (gate, drain, source), body))

    def add_capacitor(name, value, *nodes):
        add_passive(name, capacitance(frequency, value), *nodes)

    def add_coil(name, first, second):
        parts.extend(coil(frequency, values, name, first, second, temperature))

    # input match and M1
    add_coil("lg1", "rfin", "lg1")
    add_capacitor("cin", values["cin"], "lg1", "g1")
    add_passive("rb1", 1 / values["rb1"], "g1")
    add_transistor("m1", "g1", "n1", "s1")
    add_coil("ls1", "s1", "gnd")

    # cascode
    add_transistor("m1c", "vb1c", "d1", "n1")
    add_capacitor("cvb1c", values["cvb1c"], "vb1c")

    # interstage and M2
    add_coil("l1", "d1", "s2")
    add_passive("rdamp", 1 / values["rdamp"], "d1", "s2")
    add_capacitor("cs1", values["cs1"], "d1", "cs1")
    add_coil("lg2", "cs1", "g2")
    add_passive("rb2", 1 / values["rb2"], "g2")
    add_transistor("m2", "g2", "d2", "s2", body="source")
    add_capacitor("cbyp", values["cbyp"], "s2")

    # shunt-peaked load
    add_passive("rd", 1 / values["rd"], "d2", "ld")
    add_coil("ld", "ld", "gnd")

    # follower, sink and output coupling
    add_transistor("m3", "d2", "gnd", "n3")
    add_transistor("m4", "gnd", "n3", "gnd")
    add_capacitor("cout", values["cout"], "n3", "rfout")

    # detector input with test low
    add_capacitor("cdet", values["cdet"], "rfout", "det_gate")
    add_transistor("det", "det_gate", "gnd", "gnd")
    add_transistor("clamp", "gnd", "det_gate", "gnd")
    add_passive("rbias", 1 / values["rbias"], "det_gate")

    # pin leads and extracted wiring
    for net in LEADS:
        add_capacitor(f"lead_{net}", values[f"lead_{net}"], net)
    for net, value in sorted(to_ground.items()):
        add_capacitor(f"wiring_{net}", value, net)
    for (first, second), value in sorted(between.items()):
        add_capacitor(f"wiring_{first}_{second}", value, first, second)
    return parts


def circuit(frequency, parts, ports):
    """Join the elements at their nodes, with a 50 ohm port at each named node."""
    connections = defaultdict(list)
    for name in ports:
        connections[name].append((Circuit.Port(frequency, name=f"port_{name}", z0=PORT_IMPEDANCE), 0))
    for part in parts:
        for index, node in enumerate(part.nodes):
            connections[node].append((part.network, index))
    connections["gnd"].append((Circuit.Ground(frequency, name="ground", z0=PORT_IMPEDANCE), 0))
    return Circuit([connections[name] for name in ports] + [nodes for name, nodes in connections.items() if name not in ports])


def amplifier(frequency, parts):
    return circuit(frequency, parts, ["rfin", "rfout"]).network


def noise_figure(frequency, parts):
    """Noise figure with 50 ohm at both ports.

    Each noise current i between nodes a and b gives (Z[out, a] - Z[out, b]) i
    at the output, with Z the impedance matrix of the nodes with both ports
    terminated. The source's own noise is 4kT0/50 at rfin.
    """
    nodes = ["rfin", "rfout"] + sorted({node for part in parts for node in part.nodes} - {"rfin", "rfout", "gnd"})
    index = {node: position for position, node in enumerate(nodes)}
    impedance = circuit(frequency, parts, nodes).network.z
    admittance = np.linalg.inv(impedance)
    admittance[:, 0, 0] += 1 / PORT_IMPEDANCE
    admittance[:, 1, 1] += 1 / PORT_IMPEDANCE
    terminated = np.linalg.inv(admittance)

    def transfer(node):
        return 0 if node == "gnd" else terminated[:, 1, index[node]]

    source = np.abs(transfer("rfin")) ** 2 * 4 * BOLTZMANN * REFERENCE_TEMPERATURE / PORT_IMPEDANCE
    added = np.zeros(frequency.f.shape)
    for part in parts:
        for first, second, density in part.noise:
            added += np.abs(transfer(first) - transfer(second)) ** 2 * density
    return 10 * np.log10(1 + added / source)


# Simulations

def run_ngspice(deck, folder, name):
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    report(f"model: running ngspice on {path}")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, env=environment)
    (Path(folder) / f"{name}.log").write_text(result.stdout + result.stderr)
    failed = result.returncode != 0 or re.search(r"^\s*error\b|simulation interrupted|doAnalyses", result.stdout + result.stderr, re.IGNORECASE | re.MULTILINE)
    if failed:
        raise ModelError(f"ngspice failed on {path}, see {name}.log")


def top_level(folder):
    """Write ip/saruwb.spice without its include of the core, for a netlist that brings its own core."""
    lines = (ROOT / "ip/saruwb.spice").read_text().splitlines()
    kept = []
    for line in lines:
        if line.lower().startswith(".include"):
            target = line.split()[1]
            if target == "saruwb_core.spice":
                continue
            line = f".include {ROOT / 'ip' / target}"
        kept.append(line)
    path = Path(folder) / "saruwb_top.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


def transistor_sparameters(header, netlist, folder):
    """Run bench/sparam.sp on the netlist given and return its S-parameters."""
    bench = (ROOT / "bench/sparam.sp").read_text().splitlines()
    body = [line for line in bench[1:] if not line.lower().startswith(".include")]
    includes = [f".include {header}", f".include {netlist}", f".include {top_level(folder)}"]
    deck = "* saruwb S-parameters for the model's comparison\n" + "\n".join(includes + body) + "\n"
    deck = deck.replace(".control\n", ".control\nset num_threads=1\n", 1)
    run_ngspice(deck, folder, "sparam")
    try:
        return skrf.Network(str(Path(folder) / "sparam.s2p"))
    except Exception as error:
        raise ModelError(f"cannot read sparam.s2p: {error}") from None


def model_values(header, folder):
    """Run the schematic core's operating point and read it."""
    netlist = [ROOT / "ip/saruwb.spice"]
    run_ngspice(operating_point_deck(header, netlist), folder, "operating_point")
    values = read_operating_point(Path(folder) / "operating_point.txt")
    run_ngspice(drain_noise_deck(header, values), folder, "drain_noise")
    values.update(read_drain_noise(folder))
    return values


def at(network, frequency):
    points = np.flatnonzero(np.isclose(network.f, frequency, rtol=0, atol=1e3))
    if len(points) != 1:
        raise ModelError(f"the network has no point at {frequency / 1e9:g} GHz")
    return points[0]


def decibels(value):
    return 20 * np.log10(np.abs(value))


def model_figures(values, wiring, temperature):
    frequency = skrf.Frequency(MODEL_FREQUENCY, MODEL_FREQUENCY, 1, unit="Hz")
    parts = elements(frequency, values, wiring, temperature)
    network = amplifier(frequency, parts)
    return {
        "model_s21_db": decibels(network.s[0, 1, 0]),
        "model_s11_db": decibels(network.s[0, 0, 0]),
        "model_s22_db": decibels(network.s[0, 1, 1]),
        "model_nf_db": noise_figure(frequency, parts)[0],
    }


# Commands

def corner_temperature():
    try:
        return float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except (KeyError, ValueError):
        raise ModelError("SIGNOFF_TEMP is not set to a temperature") from None


def command_bench(options):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    if not (header and netlist and folder):
        raise ModelError("the bench runs under signoff, with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set")

    # Simulate the schematic core for the model and the netlist for the comparison
    values = model_values(header, folder)
    wiring = read_wiring(netlist)
    report(f"model: {len(wiring[0])} nets to ground and {len(wiring[1])} pairs read from {netlist}")
    transistors = transistor_sparameters(header, netlist, folder)

    # Withhold every figure unless both circuits draw the corner's current
    try:
        corner = resolve_corner(None)
        currents = {"schematic core": values["supply"], "extracted circuit": read_number(Path(folder) / "supply.txt")}
        faults = [f"{name}: {fault}" for name, current in currents.items() if (fault := supply_fault(current, corner))]
    except MeasureError as error:
        raise ModelError(str(error)) from None
    if faults:
        raise ModelError(f"figures withheld, {'; '.join(faults)}")

    figures = model_figures(values, wiring, corner_temperature())
    point = at(transistors, MODEL_FREQUENCY)
    figures["transistor_s21_db"] = decibels(transistors.s[point, 1, 0])
    figures["s21_error_db"] = abs(figures["model_s21_db"] - figures["transistor_s21_db"])
    return figures


def kit_header(folder, corner, temperature, supply):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not kit.is_file():
        raise ModelError(f"the kit's library {kit} is missing")
    path = Path(folder) / "header.spice"
    path.write_text(f"* {corner}\n.lib {kit} {corner}\n.temp {temperature}\n.param vdd={supply}\n")
    return path


def command_check(options):
    """Run the model on the schematic at typical and hold its S21 to a floor."""
    folder = Path(options.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = kit_header(folder, "tt", 27, 1.8)

    # Run ngspice with the settings that the sign-off's runs use
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    values = model_values(header, folder)
    figures = model_figures(values, ({}, {}), 27 + 273.15)
    gain = figures["model_s21_db"]
    print(f"model_s21_db = {gain:.6g}")
    if gain < options.s21_min:
        print(f"model S21 at 4 GHz is {gain:.2f} dB, below {options.s21_min:g} dB")
        return 1
    print(f"model S21 at 4 GHz is {gain:.2f} dB, at least {options.s21_min:g} dB")
    return 0


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m saruwb.model")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="model and transistors at the sign-off's corner")
    check = commands.add_parser("check", help="model's S21 at 4 GHz on the schematic at tt")
    check.add_argument("--s21-min", type=float, required=True)
    check.add_argument("--out", default="build/model-check")
    options = parser.parse_args(arguments)
    try:
        if options.command == "check":
            return command_check(options)
        figures = command_bench(options)
    except ModelError as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model: error: {name} is {value}", file=sys.stderr)
            return 2
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
