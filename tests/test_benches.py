# saruwb bench wiring tests

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PART = ROOT / "ip/saruwb.spice"


# Readers

def deck_lines(path):
    """Return a deck's element lines as token lists, with the subcircuit each lies in."""
    lines = []
    inside = None
    in_control = False
    for line in path.read_text().splitlines():
        text = line.split("$", 1)[0].strip()
        if not text or text.startswith("*"):
            continue
        tokens = text.lower().split()
        if tokens[0] == ".control":
            in_control = True
        elif tokens[0] == ".endc":
            in_control = False
        elif tokens[0] == ".subckt":
            inside = tokens[1]
        elif tokens[0] == ".ends":
            inside = None
        elif not in_control and not tokens[0].startswith("."):
            lines.append((inside, tokens))
    return lines


def part_wiring():
    """Return the ports of subcircuit saruwb and its instances by name."""
    ports = None
    for line in PART.read_text().splitlines():
        tokens = line.lower().split()
        if tokens[:2] == [".subckt", "saruwb"]:
            ports = tokens[2:]
    assert ports, f"{PART} defines no subcircuit saruwb"
    instances = {tokens[0]: tokens for inside, tokens in deck_lines(PART) if inside == "saruwb"}
    assert instances, f"subcircuit saruwb in {PART} holds no instances"
    return ports, instances


def top_level(path):
    return {tokens[0]: tokens for inside, tokens in deck_lines(path) if inside is None}


def coil_value(tokens):
    values = [token for token in tokens if token.startswith("l=")]
    assert len(values) == 1, f"{tokens[0]} gives no single l= value"
    return values[0]


# Gate loop bench

def test_gateloop_wires_the_part_as_saruwb_does():
    ports, part = part_wiring()
    deck = top_level(ROOT / "bench/gateloop.sp")
    print(f"gateloop: comparing {len(part)} instances of saruwb with bench/gateloop.sp")

    # Break Lg2's g2 end with vloop and nothing else
    assert "vloop" in deck, "bench/gateloop.sp has no vloop"
    loop_node, gate = deck["vloop"][1:3]
    assert gate == "g2"
    nets = {port: port for port in ports} | {"vss": "0"}
    for name, tokens in part.items():
        assert name in deck, f"bench/gateloop.sp lacks {name} of saruwb"
        expected = [tokens[0]] + [nets.get(token, token) for token in tokens[1:]]
        if name == "xlg2":
            expected = [loop_node if token == "g2" else token for token in expected]
        assert deck[name] == expected, f"{name} differs from saruwb: {deck[name]} against {expected}"

    # Allow no instance of the part that saruwb does not have
    extra = [name for name in deck if name.startswith("x") and name not in part]
    assert not extra, f"bench/gateloop.sp adds {extra} to the part"
    assert sum(token == loop_node for tokens in deck.values() for token in tokens[1:]) == 2


# Coil bench

def test_coils_bench_takes_every_coil_of_the_part():
    _, part = part_wiring()
    coils = {name: tokens for name, tokens in part.items() if "coil" in tokens}
    deck = top_level(ROOT / "bench/coils.sp")
    print(f"coils: comparing {len(coils)} coils of saruwb with bench/coils.sp")
    assert sorted(name for name in deck if name.startswith("x")) == sorted(coils)

    # Drive each coil at one end and ground the other
    sources = {tokens[2]: tokens for name, tokens in deck.items() if name.startswith("i")}
    for name, tokens in coils.items():
        assert coil_value(deck[name]) == coil_value(tokens)
        ends = deck[name][1:3]
        assert ends.count("0") == 1, f"{name} is not grounded at exactly one end: {ends}"
        driven = next(end for end in ends if end != "0")
        assert driven in sources, f"{name} is not driven at {driven}"
        assert sources[driven][1] == "0" and sources[driven][-2:] == ["ac", "1"]


def test_coils_bench_writes_each_driven_end():
    deck = (ROOT / "bench/coils.sp").read_text().lower()
    written = re.search(r"^wrdata coils\.txt (.+)$", deck, re.MULTILINE)
    assert written, "bench/coils.sp does not write coils.txt"
    columns = re.findall(r"v\((\w+)\)", written.group(1))
    coils = {name: tokens for name, tokens in top_level(ROOT / "bench/coils.sp").items() if name.startswith("x")}
    driven = [next(end for end in tokens[1:3] if end != "0") for tokens in coils.values()]
    assert columns == driven, "coils.txt columns must follow the coils in the deck's order"

    # Keep the names passed to the measurement in the same order
    config = (ROOT / "signoff/crossings.toml").read_text()
    names = re.search(r"saruwb\.measure coils \S+ --names ([\w ]+)\"", config)
    assert names, "signoff/crossings.toml runs no coils measurement"
    assert names.group(1).split() == [name[1:] for name in coils]


# Kick bench

def test_kick_bench_writes_the_nodes_in_order():
    deck = (ROOT / "bench/kick.sp").read_text().lower()
    written = re.search(r"^wrdata kick\.txt (.+)$", deck, re.MULTILINE)
    assert written, "bench/kick.sp does not write kick.txt"
    assert re.findall(r"v\(([\w.]+)\)", written.group(1)) == ["x1.g2", "x1.s2", "x1.d1"]
