# saruwb core Verilog view tests

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VERILOG = ROOT / "verilog" / "saruwb_core.v"
SCHEMATIC = ROOT / "ip" / "saruwb_core.spice"
LEF = ROOT / "build" / "lef" / "saruwb_core.lef"
CELL = "saruwb_core"
SUPPLIES = ("vdd", "vss")
POWER = "USE_POWER_PINS"

# LEF DIRECTION against the Verilog direction that a flow reads for it
DIRECTIONS = {"INPUT": "input", "OUTPUT": "output", "OUTPUT TRISTATE": "output", "INOUT": "inout",
              "FEEDTHRU": "inout"}


def read_subckt(path):
    """Return the ports of the cell's .subckt line, continuation lines included."""
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1] != CELL:
            continue
        for following in lines[index + 1:]:
            if not following.startswith("+"):
                break
            words += following[1:].split()
        return [word for word in words[2:] if "=" not in word]
    raise AssertionError(f"{path.name} has no .subckt {CELL} line")


def read_lef(path):
    """Return each PIN of the cell's MACRO with its DIRECTION, None where the LEF gives none."""
    if not path.is_file():
        shown = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
        pytest.fail(f"{shown} is missing: run `make lef` first")
    pins = {}
    macro = pin = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "MACRO":
            macro = words[1]
        elif macro != CELL:
            continue
        elif words[0] == "PIN":
            pin = words[1]
            if pin in pins:
                raise AssertionError(f"{path.name}:{number}: PIN {pin} is given twice")
            pins[pin] = None
        elif words[0] == "DIRECTION" and pin is not None:
            direction = " ".join(words[1:])
            if direction not in DIRECTIONS:
                raise AssertionError(f"{path.name}:{number}: unknown DIRECTION {direction}")
            pins[pin] = direction
        elif words[:2] == ["END", pin]:
            pin = None
        elif words[:2] == ["END", CELL]:
            macro = None
    if not pins:
        raise AssertionError(f"{path.name} gives no PIN of MACRO {CELL}")
    return pins


def preprocess(text, defines, name):
    """Keep the lines that the defines select, and refuse any directive other than the usual few."""
    defines = set(defines)
    kept = []
    active = [True]
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or not words[0].startswith("`"):
            kept.append(line if all(active) else "")
            continue
        directive = words[0]
        if directive in ("`ifdef", "`ifndef") and len(words) == 2:
            active.append((words[1] in defines) == (directive == "`ifdef"))
        elif directive == "`else" and len(active) > 1:
            active[-1] = not active[-1]
        elif directive == "`endif" and len(active) > 1:
            active.pop()
        elif directive == "`define" and len(words) == 2:
            if all(active):
                defines.add(words[1])
        elif directive in ("`timescale", "`default_nettype"):
            pass
        else:
            raise AssertionError(f"{name}:{number}: unread line: {line.strip()}")
        kept.append("")
    if len(active) != 1:
        raise AssertionError(f"{name}: an `ifdef or `ifndef is never closed")
    return "\n".join(kept)


def read_verilog(path, defines=()):
    """Return the cell's ports in order, each with its direction, as a flow with these defines reads them.

    Only a black box in the kit's form is read: a port list of names, then one
    input, output or inout declaration of each port. Anything else fails.
    """
    text = preprocess(path.read_text(), defines, path.name)
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    header = re.search(rf"\bmodule\s+{CELL}\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, flags=re.S)
    if header is None:
        raise AssertionError(f"{path.name} has no module {CELL}")
    names = [name.strip() for name in header.group(1).split(",")]
    if not all(re.fullmatch(r"[A-Za-z_]\w*", name) for name in names):
        raise AssertionError(f"{path.name}: unread port list: {' '.join(header.group(1).split())}")

    # read the declarations
    directions = {}
    for statement in header.group(2).split(";"):
        if not statement.strip():
            continue
        declaration = re.fullmatch(r"\s*(input|output|inout)\s+(?:wire\s+)?([\w\s,]+?)\s*", statement)
        if declaration is None:
            raise AssertionError(f"{path.name}: unread statement: {' '.join(statement.split())}")
        for name in declaration.group(2).split(","):
            name = name.strip()
            if name in directions:
                raise AssertionError(f"{path.name}: {name} is declared twice")
            directions[name] = declaration.group(1)

    undeclared = [name for name in names if name not in directions]
    if undeclared:
        raise AssertionError(f"{path.name}: ports with no direction: {' '.join(undeclared)}")
    outside = [name for name in directions if name not in names]
    if outside:
        raise AssertionError(f"{path.name}: declared but not in the port list: {' '.join(outside)}")
    return [(name, directions[name]) for name in names]


def subckt_problems(path, subckt):
    """Compare the port names and their order, without and with the power pins, to the .subckt line."""
    problems = []
    signals = [name for name in subckt if name not in SUPPLIES]
    for defines, expected in (((), signals), ((POWER,), subckt)):
        ports = [name for name, _ in read_verilog(path, defines)]
        label = f"with {POWER}" if defines else f"without {POWER}"
        found = [f"{name} is in the .subckt line but not in the Verilog {label}"
                 for name in expected if name not in ports]
        found += [f"{name} is a port of the Verilog {label}" if name in SUPPLIES
                  else f"{name} is in the Verilog {label} but not in the .subckt line"
                  for name in ports if name not in expected]
        if not found and ports != expected:
            found.append(f"the Verilog {label} gives the ports as {' '.join(ports)}, the .subckt line as "
                         f"{' '.join(expected)}")
        problems += found
    return problems


def lef_problems(path, pins):
    """Compare the port names with power pins to the LEF's PIN names, and each port's direction to the LEF's
    DIRECTION where the LEF gives one."""
    problems = []
    ports = dict(read_verilog(path, (POWER,)))
    for name in pins:
        if name not in ports:
            problems.append(f"PIN {name} of the LEF is not a port of the Verilog")
    for name in ports:
        if name not in pins:
            problems.append(f"port {name} of the Verilog is not a PIN of the LEF")

    # A LEF with no DIRECTION at all fails, because the comparison would be empty.
    directed = {name: direction for name, direction in pins.items() if direction is not None}
    if not directed:
        problems.append("the LEF gives no DIRECTION, so no direction could be compared")
    for name, direction in directed.items():
        if name in ports and ports[name] != DIRECTIONS[direction]:
            problems.append(f"{name} is {ports[name]} in the Verilog but DIRECTION {direction} in the LEF")
    return problems


def test_power_pins_only_under_define():
    plain = [name for name, _ in read_verilog(VERILOG)]
    powered = [name for name, _ in read_verilog(VERILOG, (POWER,))]
    print(f"without {POWER}: {' '.join(plain)}")
    print(f"with {POWER}: {' '.join(powered)}")
    assert not set(SUPPLIES) & set(plain)
    assert set(SUPPLIES) <= set(powered)


def test_supplies_outside_define_fail(tmp_path):
    path = tmp_path / "saruwb_core.v"
    path.write_text(VERILOG.read_text().replace(f"`ifdef {POWER}", "`ifndef SARUWB_NO_SUPPLIES"))
    assert subckt_problems(path, read_subckt(SCHEMATIC)) == [
        f"vdd is a port of the Verilog without {POWER}",
        f"vss is a port of the Verilog without {POWER}",
    ]


def test_ports_match_subckt():
    subckt = read_subckt(SCHEMATIC)
    print(f".subckt {CELL}: {' '.join(subckt)}")
    assert set(SUPPLIES) <= set(subckt)
    assert subckt_problems(VERILOG, subckt) == []


def test_ports_and_directions_match_lef():
    pins = read_lef(LEF)
    for name, direction in pins.items():
        print(f"PIN {name}: DIRECTION {direction}")
    assert lef_problems(VERILOG, pins) == []


def test_control_pins_are_inputs():
    directions = dict(read_verilog(VERILOG, (POWER,)))
    assert directions["en"] == "input"
    assert directions["test"] == "input"
    assert {directions[name] for name in directions if name not in ("en", "test")} == {"inout"}


def test_missing_lef_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match=r"run `make lef`"):
        read_lef(tmp_path / "saruwb_core.lef")


def test_lef_without_directions_fails():
    pins = {name: None for name in read_lef(LEF)}
    assert lef_problems(VERILOG, pins) == ["the LEF gives no DIRECTION, so no direction could be compared"]


def test_planted_missing_pin():
    planted = CASES / "saruwb_core_no_atest.v"
    assert subckt_problems(planted, read_subckt(SCHEMATIC)) == [
        f"atest is in the .subckt line but not in the Verilog without {POWER}",
        f"atest is in the .subckt line but not in the Verilog with {POWER}",
    ]
    assert lef_problems(planted, read_lef(LEF)) == ["PIN atest of the LEF is not a port of the Verilog"]


def test_planted_swapped_direction():
    planted = CASES / "saruwb_core_en_inout.v"
    assert subckt_problems(planted, read_subckt(SCHEMATIC)) == []
    assert lef_problems(planted, read_lef(LEF)) == ["en is inout in the Verilog but DIRECTION INPUT in the LEF"]


@pytest.mark.parametrize("line, message", [
    ("    wire spare;", "unread statement: wire spare"),
    ("    input [1:0] trim;", "unread statement: input [1:0] trim"),
    ("`include \"other.v\"", "unread line"),
])
def test_unread_verilog_fails(tmp_path, line, message):
    text = VERILOG.read_text().replace("endmodule", f"{line}\nendmodule")
    path = tmp_path / "saruwb_core.v"
    path.write_text(text)
    with pytest.raises(AssertionError, match=re.escape(message)):
        read_verilog(path)
