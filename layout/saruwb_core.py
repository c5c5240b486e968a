# saruwb core layout

import os
import sys

import klayout.db as db

# size every device: MOS as (w, l, fingers), poly resistors as (w, l), MIM by side, arrays by unit count, Cin's units as (w, l, count)
SIZES = dict(
    m1=(375, 0.15, 75), m1c=(105, 0.15, 21), s1_pad=7.15, cin=(27, 27, 2), cbc=(22.2, 2), rb1=(0.35, 10),
    m2=(130, 0.15, 26), cs1=24.6, cbyp=(23.4, 9), rb2=(0.35, 10), rd=(5.73, 0.51, 5), rdamp=(2.85, 2.87),
    m3=(45, 0.15, 9), m4=(60, 0.25, 12), cout=(25, 8),
    mirror_unit=(16, 2, 1), mirror_units=dict(ibd=2, vb1c=39, vb3=20, pmirror=2), core_p=(32, 4, 2),
    core_unit=(16, 1, 2), core_wide=8, core_res=(0.69, 16.27), divider=(0.69, 26, 13),
    decouple=30, decouple_units=dict(vb1=1, vb1c=4),
    start_pullup=(0.42, 5, 1), start=(1, 1, 1), start_limit=(0.69, 26),
    line_off=(0.84, 0.15, 2), pgate_off=(1, 0.15, 1), pullup=(3.36, 10, 8),
    rep1=(20, 0.15, 4), rep1c=(20, 0.15, 4), rep1_shift=(1.41, 3.77), rep4=(4, 0.25, 2),
    replica=(40, 0.5, 2), pulldown=(0.42, 15, 1), logic_n=(1, 0.15, 1), logic_p=(2, 0.15, 1),
    ibd_switch=(2, 0.15, 1),
    detector=(40, 0.5, 2), bias_off=(0.42, 0.15, 1), gate_off=(0.42, 1, 1), mirror_in=(40, 0.5, 2),
    mirror_out=(720, 0.5, 36), mirror_off=(1, 0.15, 1), pass_n=(10, 0.15, 2), pass_p=(20, 0.15, 4),
    rbias=(0.35, 20), rload=(2.85, 2.26), rfilter=(2.85, 0.51), cdet=17, cfilter=22,
)

# Set M2's body as ip/lna_reuse.spice ties it. With "s2", M2 gets its own
# p-well over deep n-well, tied to s2, with an n-well ring on vdd.
M2_BODY = "s2"

LAYERS = dict(
    nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44),
    npc=(95, 20), nsdm=(93, 44), psdm=(94, 20), li=(67, 20), mcon=(67, 44),
    met1=(68, 20), via1=(68, 44), met2=(69, 20), via2=(69, 44), met3=(70, 20),
    via3=(70, 44), met4=(71, 20), via4=(71, 44), met5=(72, 20), capm=(89, 44),
    rpm=(86, 20), polyres=(66, 13), dnwell=(64, 18),
)
LABELS = dict(li=(67, 5), met1=(68, 5), met2=(69, 5), met3=(70, 5), met4=(71, 5), met5=(72, 5))

# cut size, cut space, lower and upper enclosure
CUTS = dict(
    licon=(0.17, 0.17, 0.0, 0.0),
    mcon=(0.17, 0.19, 0.0, 0.06),
    via1=(0.15, 0.17, 0.085, 0.085),
    via2=(0.2, 0.2, 0.085, 0.085),
    via3=(0.2, 0.2, 0.09, 0.065),
    via4=(0.8, 0.8, 0.19, 0.31),
)
STACK = ["li", "met1", "met2", "met3", "met4", "met5"]
CUT_ABOVE = dict(li="mcon", met1="via1", met2="via2", met3="via3", met4="via4")


def nm(value):
    return int(round(value * 1000))


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


class Sheet:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        box = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        self.cell.shapes(index).insert(box)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LABELS[layer])
        self.cell.shapes(index).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def place(self, other, x, y, mirror=False):
        trans = db.Trans(db.Trans.M0 if mirror else db.Trans.R0, nm(x), nm(y))
        self.cell.insert(db.CellInstArray(other.cell.cell_index(), trans))


def cuts(sheet, cut, x1, y1, x2, y2, pitch=None):
    size, space, _, _ = CUTS[cut]
    pitch = pitch or size + space
    columns = int((x2 - x1 - size) / pitch + 1e-6) + 1
    rows = int((y2 - y1 - size) / pitch + 1e-6) + 1
    left = snap((x1 + x2 - (columns - 1) * pitch - size) / 2)
    bottom = snap((y1 + y2 - (rows - 1) * pitch - size) / 2)
    for i in range(columns):
        for j in range(rows):
            x = snap(left + i * pitch)
            y = snap(bottom + j * pitch)
            sheet.box(cut, x, y, x + size, y + size)


def stack(sheet, x1, y1, x2, y2, lower, upper, pitch=None):
    """Join two metals over a box, drawing every metal between."""
    first, last = STACK.index(lower), STACK.index(upper)
    for level in range(first, last + 1):
        sheet.box(STACK[level], x1, y1, x2, y2)
    for level in range(first, last):
        cut = CUT_ABOVE[STACK[level]]
        margin = max(CUTS[cut][2], CUTS[cut][3])
        cuts(sheet, cut, x1 + margin, y1 + margin, x2 - margin, y2 - margin, pitch)


# contact column across a finger
CONTACT = 0.17
GATE_SPACE = 0.06
COLUMN = GATE_SPACE * 2 + CONTACT
STRIP = 0.26


def mos(sheet, x0, y0, kind, l, wf, gates, columns, down, stubs=True, bar=(), exit_down=False, tie=False):
    """Draw fingers on one diffusion, a gate net for each finger and a net for each column.

    A column of None is left without contacts, for fingers in series.

    Columns on the down net drop to a metal 1 bar below the diffusion,
    columns in bar join a metal 2 bar over it, and the others end in a
    metal 2 stub above it. The last finger's gate net is contacted above
    and leaves to the right, a second gate net below and to the left.
    """
    nf = len(gates)
    pitch = l + COLUMN
    width = nf * pitch + COLUMN
    right = x0 + width
    top = y0 + wf
    implant = "nsdm" if kind == "n" else "psdm"
    sheet.box("diff", x0, y0, right, top)
    sheet.box(implant, x0 - 0.125, y0 - 0.125, right + 0.125, top + 0.125)
    if kind == "p":
        sheet.box("nwell", x0 - 0.18, y0 - 0.18, right + 0.18, top + 0.18)
    pins = dict(width=width, top=top, stubs=[])

    # contact the columns
    licons = int((wf - 0.12 - CONTACT) / 0.34 + 1e-6) + 1
    licon_low = snap(y0 + (wf - (licons - 1) * 0.34 - CONTACT) / 2)
    licon_high = licon_low + (licons - 1) * 0.34 + CONTACT
    strip_low, strip_high = licon_low - 0.06, licon_high + 0.06
    bar_high = max(strip_high, strip_low + 0.32)
    for i, net in enumerate(columns):
        if net is None:
            continue
        xc = x0 + GATE_SPACE + CONTACT / 2 + i * pitch
        for j in range(licons):
            y = snap(licon_low + j * 0.34)
            sheet.box("licon", xc - 0.085, y, xc + 0.085, y + CONTACT)
        sheet.box("li", xc - 0.085, licon_low - 0.08, xc + 0.085, licon_high + 0.08)
        cuts(sheet, "mcon", xc - 0.085, licon_low, xc + 0.085, licon_high)
        if net == down:
            sheet.box("met1", xc - STRIP / 2, y0 - 0.65, xc + STRIP / 2, strip_high)
        elif net in bar:
            sheet.box("met1", xc - STRIP / 2, strip_low, xc + STRIP / 2, bar_high)
            cuts(sheet, "via1", xc - 0.075, strip_low + 0.085, xc + 0.075, bar_high - 0.085)
        else:
            sheet.box("met1", xc - STRIP / 2, strip_low, xc + STRIP / 2, top + 0.1)
            sheet.box("via1", xc - 0.075, top - 0.165, xc + 0.075, top - 0.015)
            sheet.box("met2", xc - 0.15, top - 0.25, xc + 0.15, top + 0.1)
            pins["stubs"].append((net, xc, top + 0.1))
    if bar:
        sheet.box("met2", x0 + 0.145 - 0.15, strip_low, right - 0.145 + 0.15, bar_high)
        pins["bar"] = (x0, strip_low, right, bar_high)
    sheet.box("met1", x0, y0 - 0.65, right, y0 - 0.15)
    pins["down"] = (x0, y0 - 0.65, right, y0 - 0.15)
    if exit_down:
        sheet.box("met1", x0 - 0.6, y0 - 0.65, x0, y0 - 0.15)
        sheet.box("via1", x0 - 0.425, y0 - 0.475, x0 - 0.275, y0 - 0.325)
        sheet.box("met2", x0 - 0.5, y0 - 0.56, x0 - 0.2, y0 - 0.24)
        pins["stubs"].append((down, x0 - 0.35, y0 - 0.24))

    # draw the fingers and gate bars
    upper = gates[-1]
    sheet.box("npc", x0, top + 0.235, right, top + 0.605)
    start = 0
    while start < nf:
        end = start
        while end + 1 < nf and gates[end + 1] == gates[start]:
            end += 1
        gx1 = x0 + COLUMN + start * pitch
        gx2 = x0 + COLUMN + end * pitch + l
        if gates[start] == upper:
            for k in range(start, end + 1):
                gx = x0 + COLUMN + k * pitch
                sheet.box("poly", gx, y0 - 0.13, gx + l, top + 0.255)
            bx1, bx2 = min(gx1, (gx1 + gx2) / 2 - 0.165), max(gx2, (gx1 + gx2) / 2 + 0.165)
            sheet.box("poly", bx1, top + 0.255, bx2, top + 0.585)
            cuts(sheet, "licon", bx1 + 0.08, top + 0.335, bx2 - 0.08, top + 0.505)
            sheet.box("li", bx1, top + 0.335, bx2, top + 0.505)
            cuts(sheet, "mcon", bx1 + 0.06, top + 0.335, bx2 - 0.06, top + 0.505)
            sheet.box("met1", bx1, top + 0.275, bx2, top + 0.565)
        else:
            for k in range(start, end + 1):
                gx = x0 + COLUMN + k * pitch
                sheet.box("poly", gx, y0 - 0.67, gx + l, top + 0.13)
            sheet.box("poly", x0 - 0.75, y0 - 0.67, gx2, y0 - 0.34)
            pins["lower"] = gates[start]
        start = end + 1
    if "lower" in pins:
        sheet.box("npc", x0 - 0.75, y0 - 0.77, x0 - 0.15, y0 - 0.24)
        sheet.box("licon", x0 - 0.62, y0 - 0.59, x0 - 0.45, y0 - 0.42)
        sheet.box("li", x0 - 0.7, y0 - 0.59, x0 - 0.37, y0 - 0.42)
        sheet.box("mcon", x0 - 0.62, y0 - 0.59, x0 - 0.45, y0 - 0.42)
        sheet.box("met1", x0 - 0.75, y0 - 0.65, x0 - 0.32, y0 - 0.36)
        sheet.box("via1", x0 - 0.6, y0 - 0.58, x0 - 0.45, y0 - 0.43)
        sheet.box("met2", x0 - 0.68, y0 - 0.665, x0 - 0.38, y0 - 0.345)
        pins["stubs"].append((pins["lower"], x0 - 0.53, y0 - 0.345))
    if tie:
        sheet.box("met1", x0 + 0.145, top + 0.275, right + 0.45, top + 0.565)
        sheet.box("met1", right, y0 - 0.65, right + 0.45, y0 - 0.15)
        sheet.box("met1", right + 0.15, y0 - 0.65, right + 0.45, top + 0.565)
    elif stubs:
        sheet.box("met1", x0 + 0.145, top + 0.275, right + 0.55, top + 0.565)
        sheet.box("via1", right + 0.275, top + 0.345, right + 0.425, top + 0.495)
        sheet.box("met2", right + 0.2, top + 0.26, right + 0.5, top + 0.58)
        pins["stubs"].append((upper, right + 0.35, top + 0.58))
    return pins


def mim(sheet, x, y, w, l, pitch=1.0):
    sheet.box("capm", x, y, x + w, y + l)
    sheet.box("met3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
    sheet.box("met4", x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)
    cuts(sheet, "via3", x + 0.3, y + 0.3, x + w - 0.3, y + l - 0.3, pitch)
    return dict(top=(x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2),
                bottom=(x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2))


def resistor(sheet, x, y, w, l):
    """Draw a resistor along y. Returns its heads on metal 1, bottom first."""
    head = 2.08
    length = l + 2 * head
    sheet.box("poly", x, y, x + w, y + length)
    sheet.box("polyres", x, y + head, x + w, y + head + l)
    sheet.box("npc", x - 0.095, y - 0.095, x + w + 0.095, y + length + 0.095)
    grow = max(0.2, snap((1.27 - w) / 2 + 0.0025))
    for layer in ("rpm", "psdm"):
        sheet.box(layer, x - grow, y - 0.2, x + w + grow, y + length + 0.2)
    slots = int((w - 0.35) / 0.71 + 1e-6) + 1
    first = snap(x + (w - (slots - 1) * 0.71 - 0.19) / 2)
    heads = []
    for bottom in (y, y + length - 2.16):
        for k in range(slots):
            sx = snap(first + k * 0.71)
            sheet.box("licon", sx, bottom + 0.08, sx + 0.19, bottom + 2.08)
        sheet.box("li", x, bottom, x + w, bottom + 2.16)
        cuts(sheet, "mcon", x + 0.09, bottom + 0.095, x + w - 0.09, bottom + 2.065)
        sheet.box("met1", x + 0.05, bottom + 0.03, x + w - 0.05, bottom + 2.13)
        heads.append((x + 0.05, bottom + 0.03, x + w - 0.05, bottom + 2.13))
    return heads


def ring(sheet, x1, y1, x2, y2, kind, well=True):
    """Draw a tap ring on li and metal 1 with its inner edge on the box."""
    implant = "psdm" if kind == "p" else "nsdm"
    sides = ((x1 - 0.17, y1 - 0.17, x2 + 0.17, y1, True), (x1 - 0.17, y2, x2 + 0.17, y2 + 0.17, True),
             (x1 - 0.17, y1, x1, y2, False), (x2, y1, x2 + 0.17, y2, False))
    for bx1, by1, bx2, by2, across in sides:
        sheet.box("tap", bx1, by1, bx2, by2)
        sheet.box("li", bx1, by1, bx2, by2)
        sheet.box(implant, bx1 - 0.125, by1 - 0.125, bx2 + 0.125, by2 + 0.125)
        sheet.box("met1", bx1 - 0.03, by1 - 0.03, bx2 + 0.03, by2 + 0.03)
        if across:
            cuts(sheet, "licon", bx1 + 0.2, by1, bx2 - 0.2, by2)
            cuts(sheet, "mcon", bx1 + 0.2, by1, bx2 - 0.2, by2)
        else:
            cuts(sheet, "licon", bx1, by1 + 0.2, bx2, by2 - 0.2)
            cuts(sheet, "mcon", bx1, by1 + 0.2, bx2, by2 - 0.2)
    if kind == "n" and well:
        sheet.box("nwell", x1 - 0.35, y1 - 0.35, x2 + 0.35, y2 + 0.35)


def row(sheet, x0, y0, kind, devices, supply, gap=1.4, span=None):
    """Place devices on one baseline in a tap ring on the supply.

    A device is a dict of l, wf, gates and columns, with down for a source
    net other than the supply and tie for a dummy. A span gives the ring's
    inner left and right edges, so rows stacked on one span share a side.
    """
    x = x0
    stubs = []
    height = 0
    for device in devices:
        down = device.get("down", supply)
        pins = mos(sheet, x, y0, kind, device["l"], device["wf"], device["gates"], device["columns"],
                   down, exit_down=down != supply, tie=device.get("tie", False))
        if down == supply:
            sheet.box("met1", x, y0 - 1.2, x + pins["width"], y0 - 0.15)
        stubs += pins["stubs"]
        height = max(height, device["wf"])
        x += pins["width"] + gap
    box = (x0 - 1.2, y0 - 1.2, x - gap + 1.2, y0 + height + 1.0)
    if span:
        box = (span[0], box[1], span[1], box[3])
    ring(sheet, *box, "p" if kind == "n" else "n")
    return stubs, x - gap, box


def resistor_row(sheet, x0, y0, units, inner=(), pitch=2.0):
    """Place resistors given as (w, l, bottom net, top net), strapping neighbours that share a net."""
    stubs = []
    heads = []
    x = x0
    for w, l, bottom, top in units:
        low, high = resistor(sheet, x, y0, w, l)
        heads.append((low, high, bottom, top))
        if bottom not in inner:
            sheet.box("met1", low[2] - 0.1, low[1], x + w + 0.9, low[1] + 0.5)
            sheet.box("via1", x + w + 0.525, low[1] + 0.175, x + w + 0.675, low[1] + 0.325)
            sheet.box("met2", x + w + 0.45, low[1] + 0.09, x + w + 0.75, low[1] + 0.41)
            stubs.append((bottom, x + w + 0.6, low[1] + 0.41))
        if top not in inner:
            xc = x + w / 2
            sheet.box("met1", xc - 0.16, high[3] - 0.32, xc + 0.16, high[3])
            sheet.box("via1", xc - 0.075, high[3] - 0.235, xc + 0.075, high[3] - 0.085)
            sheet.box("met2", xc - 0.15, high[3] - 0.32, xc + 0.15, high[3])
            stubs.append((top, xc, high[3]))
        x += w + pitch
    for (low, high, bottom, top), (low2, high2, bottom2, top2) in zip(heads, heads[1:]):
        if bottom == bottom2:
            sheet.box("met1", low[0], low[1], low2[2], low[1] + 0.5)
        if top == top2:
            sheet.box("met1", high[0], high[3] - 0.5, high2[2], high[3])
    return stubs, x - pitch


def channel(sheet, y, stubs, order, spans=None, pitch=0.8, width=0.4):
    """Run a metal 3 track for each net upward from y and bring each stub (net, x, end) to its track."""
    spans = spans or {}
    tracks = {}
    drawn = []
    for k, net in enumerate(order):
        ty = snap(y + k * pitch)
        xs = [x for n, x, _ in stubs if n == net] + list(spans.get(net, ()))
        low, high = min(xs) - 0.25, max(max(xs) + 0.25, min(xs) + 0.5)
        sheet.box("met3", low, ty, high, ty + width)
        tracks[net] = (low, ty, high, ty + width)
        for n, x, end in stubs:
            if n != net:
                continue
            y1, y2 = sorted((end, ty + width / 2))
            y1, y2 = y1 - 0.185, y2 + 0.185
            sheet.box("met2", x - 0.15, y1, x + 0.15, y2)
            sheet.box("via2", x - 0.1, ty + width / 2 - 0.1, x + 0.1, ty + width / 2 + 0.1)
            drawn.append((n, x, y1, y2))
    for i, (n, x, y1, y2) in enumerate(drawn):
        for n2, x2, y3, y4 in drawn[i + 1:]:
            if n != n2 and abs(x - x2) < 0.44 and y1 < y4 + 0.14 and y3 < y2 + 0.14:
                raise ValueError("stubs of %s and %s cross at x %.3f" % (n, n2, x))
    missing = [n for n, _, _ in stubs if n not in order]
    if missing:
        raise ValueError("no track for %s" % sorted(set(missing)))
    return tracks


def via_pad(sheet, x, y, lower, upper):
    x, y = snap(x), snap(y)
    first, last = STACK.index(lower), STACK.index(upper)
    least = dict(met3=0.25, met4=0.25, met5=1.0)
    for level in range(first, last):
        cut = CUT_ABOVE[STACK[level]]
        size, _, below, above = CUTS[cut]
        for metal, margin in ((STACK[level], below), (STACK[level + 1], above)):
            half = max(size / 2 + max(below, above), least.get(metal, 0))
            sheet.box(metal, x - half, y - half, x + half, y + half)
        sheet.box(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def interleave(counts):
    """Spread each device's units evenly along a row."""
    entries = sorted(((k + 0.5) / n, name) for name, n in counts.items() for k in range(n))
    return [name for _, name in entries]


def drain_columns(order, drains, supply):
    """Alternate supply and drain columns along the fingers, so each drain column
    lies between two fingers of one device or at an end of the diffusion."""
    for first in (0, 1):
        columns = []
        for k in range(len(order) + 1):
            if (k + first) % 2 == 0:
                columns.append(supply)
                continue
            sides = set(drains[name] for name in order[max(k - 1, 0):k + 1])
            if len(sides) > 1:
                break
            columns.append(sides.pop())
        else:
            return columns
    raise ValueError("no drain order for %s" % order)


def fingers(name):
    w, l, nf = SIZES[name]
    return dict(l=l, wf=snap(w / nf))


def bias(layout):
    sheet = Sheet(layout, "bias")

    # centre the diode among the wide units, with the replica gate's copies at the ends
    unit = fingers("core_unit")
    half = SIZES["core_wide"] // 2
    wide = dict(unit, gates=["ngate"] * 2, columns=["degen", "pgate", "degen"], down="degen")
    diode = dict(unit, gates=["ngate"] * 2, columns=["vss", "ngate", "vss"])
    ends = dict(unit, gates=["ngate"] * 2, columns=["vss", "pmirror", "vss"])
    sense = dict(unit, gates=["ngate"] * 2, columns=["vss", "kick", "vss"])
    start = dict(fingers("start"), gates=["kick"] * 2, columns=["pgate", "start_source", "pmirror"],
                 down="start_source")

    # put the foot switch and the power-down switches on one diffusion
    lines = ["ngate", "kick", "vb1", "vb1c", "vb3", "ibd"]
    drains = [net for net in ["foot"] + lines for _ in range(2)]
    switches = dict(fingers("line_off"), gates=["awake"] * 2 + ["asleep"] * 2 * len(lines),
                    columns=drain_columns(drains, {net: net for net in drains}, "vss"))
    devices = [ends] + [wide] * half + [diode] + [wide] * half + [ends, sense, start, switches]
    stubs, right, nbox = row(sheet, 0, 0, "n", devices, "vss")

    # line up the vb2 divider between shorted dummies
    w, l, count = SIZES["divider"]

    def tap(k):
        return "vb2" if k == 0 else "foot" if k == count - 1 else "tap%d" % k

    units = [(w, l, "vss", "vss"), (w, l, "vb2", "vdd")]
    for k in range(1, count):
        units.append((w, l, tap(k - 1), tap(k)) if k % 2 else (w, l, tap(k), tap(k - 1)))

    # The start-up limit is a divider unit, so it stands in for the last dummy.
    units.append((*SIZES["start_limit"], "vss", "start_source"))

    # add the degeneration and level shift
    units.append((*SIZES["core_res"], "vss", "degen"))
    units.append((*SIZES["rep1_shift"], "vb1", "vb1c"))
    inner = ["tap%d" % k for k in range(1, count - 1)]

    # pair the mirror fingers on shared drains, the single ones at diffusion ends
    mirror_units = SIZES["mirror_units"]
    pairs = interleave({net: n // 2 for net, n in mirror_units.items() if n > 1})
    doubled = [net for net in pairs for _ in range(2)]
    split = len(pairs) // 2 * 2
    odd = [net for net, n in mirror_units.items() if n % 2]
    orders = (odd + doubled[:split], doubled[split:])
    mirror = fingers("mirror_unit")
    drains = {net: net for net in mirror_units}
    rows = [[dict(mirror, gates=["pmirror"] * len(order), columns=drain_columns(order, drains, "vdd"))]
            for order in orders]
    rows[0].append(dict(fingers("start_pullup"), gates=["asleep"], columns=["vdd", "kick"]))
    rows[0].append(dict(fingers("pgate_off"), gates=["awake"], columns=["vdd", "pgate"]))
    rows[0].append(dict(fingers("pgate_off"), gates=["awake"], columns=["vdd", "pmirror"]))

    def length(devices):
        return sum(len(d["gates"]) * (d["l"] + COLUMN) + COLUMN for d in devices) + 1.4 * (len(devices) - 1)

    span = (-1.2, max(length(devices) for devices in rows) + 1.2)

    # stack the two rows on one tap side
    pcell = Sheet(layout, "bias_pfet")
    pstubs = []
    for k, devices in enumerate(rows):
        found, _, box = row(pcell, 0, -k * (mirror["wf"] + 2.37), "p", devices, "vdd", span=span)
        pstubs += found
        if k == 0:
            pbox = box

    # stand the resistors beside the mirror
    rstart = max(span[1] + 1.5, nbox[2] + 1.2)
    rstubs, rright = resistor_row(sheet, rstart, nbox[1] + 0.2, units, inner)
    stubs += rstubs

    # Tie vdd over the start-up pull-up's long gate, because every column pitch
    # of the mirror carries a drain stub and its left edge the replica gate.
    tie = length(rows[0][:1]) + 1.4 + SIZES["start_pullup"][1] / 2
    tracks = rows_channel(sheet, stubs, nbox, pcell, pstubs, pbox, max(right, rright), tie=tie,
                          apart=("asleep", "awake", "ibd", "vb3", "pmirror"))

    # Draw the core mirror's diode (A) and output (B) fingers as ABBA, because
    # their ratio sets the reference current and so the supply current.
    pair = Sheet(layout, "bias_core_p")
    order = ["pgate", "ngate", "ngate", "pgate"]
    core_p = dict(fingers("core_p"), gates=["pgate"] * len(order),
                  columns=drain_columns(order, dict(pgate="pgate", ngate="ngate"), "vdd"))
    found, _, box = row(pair, 0, 0, "p", [core_p], "vdd")
    tie_x = box[0] + 0.5
    via_pad(pair, tie_x, box[3] + 0.085, "met1", "met2")
    found.append(("vdd", tie_x, box[3] + 0.085))

    # Stand the pair over the divider, clear of the resistor heads and of the
    # heads' stubs at the row's left end, flipped so its stubs face the channel.
    width, _, _ = SIZES["divider"]
    resistors_top = nbox[1] + 0.2 + max(l for _, l, _, _ in units) + 4.16 + 0.2
    x0 = rstart + 2 * (width + 2.0) + 2.5
    y0 = resistors_top + 1.0 + box[3] + 0.52
    sheet.place(pair, x0, y0, mirror=True)

    # drop each stub to its track in the lower channel, lengthening the track
    for net, x, end in found:
        x, top = x0 + x, y0 - end
        if tracks[net][2] < x + 0.25:
            extend(sheet, tracks[net], x)
            tracks[net] = (tracks[net][0], tracks[net][1], x + 0.3, tracks[net][3])
        ty = middle(tracks[net])
        sheet.box("met2", x - 0.15, ty - 0.185, x + 0.15, top)
        sheet.box("via2", x - 0.1, ty - 0.1, x + 0.1, ty + 0.1)
    return sheet, tracks


def interdigitated(names, drains, gates, supply):
    """Centre the first device's fingers between halves of the second's."""
    inner, outer = names
    half = [outer] * (SIZES[outer][2] // 2)
    order = half + [inner] * SIZES[inner][2] + half
    columns = drain_columns(order, drains, supply)
    return dict(fingers(inner), gates=[gates[name] for name in order], columns=columns)


# Dummies have gate, source and drain on the supply, so LVS drops them.
def dummy(name, supply):
    return dict(fingers(name), gates=[supply] * 2, columns=[supply] * 3, tie=True)


def single(name, drain, gate, source, supply):
    w, l, nf = SIZES[name]
    columns = [source if k % 2 == 0 else drain for k in range(nf + 1)]
    device = dict(fingers(name), gates=[gate] * nf, columns=columns)
    if source != supply:
        device["down"] = source
    return device


def detector(layout):
    sheet = Sheet(layout, "detector")

    # interleave detector and replica
    pair = interdigitated(["detector", "replica"], dict(detector="fold", replica="bias"),
                          dict(detector="gate", replica="bias"), "vss")
    devices = [dummy("detector", "vss"), pair, dummy("detector", "vss"),
               dict(fingers("logic_n"), gates=["awake", "test"], columns=["vss", None, "onb"]),
               single("logic_n", "on", "onb", "vss", "vss"),
               single("bias_off", "bias", "onb", "vss", "vss"),
               single("gate_off", "gate", "onb", "vss", "vss"),
               single("ibd_switch", "ibd", "on", "bias", "vss"),
               single("pass_n", "filtered", "on", "atest", "vss"),
               single("pulldown", "test", "vdd", "vss", "vss")]
    stubs, _, nbox = row(sheet, 0, 0, "n", devices, "vss")

    # interleave the mirror input and output
    pair = interdigitated(["mirror_in", "mirror_out"], dict(mirror_in="fold", mirror_out="load"),
                          dict(mirror_in="fold", mirror_out="fold"), "vdd")
    devices = [dummy("mirror_in", "vdd"), pair, dummy("mirror_in", "vdd"),
               dict(fingers("logic_p"), gates=["awake", "test"], columns=["vdd", "onb", "vdd"]),
               single("logic_p", "on", "onb", "vdd", "vdd"),
               single("mirror_off", "fold", "on", "vdd", "vdd"),
               single("pass_p", "filtered", "onb", "atest", "vdd")]
    found, pright, pbox = row(sheet, nbox[2] + 3.0, 0, "p", devices, "vdd")
    stubs += found

    # add load, filter and gate feed
    units = [(*SIZES["rbias"], "gate", "bias"), (*SIZES["rload"], "vss", "load"),
             (*SIZES["rfilter"], "load", "filtered")]
    base = nbox[3] - 0.5 - max(l for _, l, _, _ in units) - 4.16
    rstubs, rright = resistor_row(sheet, pbox[2] + 3, base, units)
    stubs += rstubs

    # tie both rings and run one channel over the rows
    end = max(pright, rright)
    for net, x, y in (("vss", 2.0, nbox[3] + 0.085), ("vdd", pbox[0] + 2.0, pbox[3] + 0.085)):
        via_pad(sheet, x, y, "met1", "met2")
        stubs.append((net, x, y))
    tracks = channel(sheet, max(nbox[3], pbox[3]) + 1.2, stubs, sorted(set(n for n, _, _ in stubs)))

    # put Cdet and the filter cap under the channel
    x = end + 3.0
    y = tracks["atest"][1] - 3.0
    side = SIZES["cdet"]
    cdet = mim(sheet, x, y - side, side, side)
    x2 = x + side + 2.0
    side = SIZES["cfilter"]
    cfilter = mim(sheet, x2, y - side, side, side)
    for net, plate in (("gate", cdet["top"]), ("filtered", cfilter["top"])):
        xc = plate[2] - 1.0
        track = tracks[net]
        sheet.box("met3", track[0], track[1], xc + 0.25, track[3])
        via_pad(sheet, xc, (track[1] + track[3]) / 2, "met3", "met4")
        sheet.box("met4", xc - 0.6, plate[3] - 1.0, xc + 0.6, (track[1] + track[3]) / 2)
    tracks["rfout"] = cdet["bottom"]
    tracks["cfilter"] = cfilter["bottom"]
    return sheet, tracks


def enable(layout):
    sheet = Sheet(layout, "enable")

    # buffer en into both polarities
    devices = [single("logic_n", "asleep", "en", "vss", "vss"), single("logic_n", "awake", "asleep", "vss", "vss")]
    stubs, _, nbox = row(sheet, 0, 0, "n", devices, "vss")

    # Draw the pull-up's eight gates on one diffusion, uncontacted between them.
    w, l, nf = SIZES["pullup"]
    pullup = dict(fingers("pullup"), gates=["vss"] * nf, columns=["vdd"] + [None] * (nf - 1) + ["en"])
    devices = [pullup, single("logic_p", "asleep", "en", "vdd", "vdd"), single("logic_p", "awake", "asleep", "vdd", "vdd")]
    found, _, pbox = row(sheet, nbox[2] + 3.0, 0, "p", devices, "vdd")
    stubs += found

    # tie both rings and run one channel over the rows
    for net, x, y in (("vss", 2.0, nbox[3] + 0.085), ("vdd", pbox[0] + 2.0, pbox[3] + 0.085)):
        via_pad(sheet, x, y, "met1", "met2")
        stubs.append((net, x, y))
    tracks = channel(sheet, max(nbox[3], pbox[3]) + 1.2, stubs, sorted(set(n for n, _, _ in stubs)))
    return sheet, tracks


def rows_channel(sheet, stubs, nbox, pcell, pstubs, pbox, end, tie=2.0, apart=()):
    """Mirror the pfet rows over the nfet row, a channel for each, joining shared nets at the right.

    Nets in apart keep a track in each channel, the upper one as NET_upper,
    for the core to join where it taps them.
    """
    stubs = stubs + [("vss", 2.0, nbox[3] + 0.085)]
    via_pad(sheet, 2.0, nbox[3] + 0.085, "met1", "met2")
    pstubs = pstubs + [("vdd", tie, pbox[1] - 0.085)]
    via_pad(pcell, tie, pbox[1] - 0.085, "met1", "met2")
    lower = sorted(set(n for n, _, _ in stubs))
    upper = sorted(set(n for n, _, _ in pstubs))
    shared = [n for n in lower if n in upper and n not in apart]
    spans = {n: (end + 1.0 + 1.0 * k,) for k, n in enumerate(shared)}
    y = nbox[3] + 1.2
    tracks = channel(sheet, y, stubs, lower, spans)
    y2 = y + len(lower) * 0.8 + 0.4

    # Lay the upper channel over the near edge of the pfet rows, keeping the
    # tall rows clear of the lower channel.
    flip = y2 + pbox[3] + 0.6
    sheet.place(pcell, 0, flip, mirror=True)
    high = channel(sheet, y2, [(n, x, flip - e) for n, x, e in pstubs], upper, spans)
    for net in shared:
        x = spans[net][0]
        low_y = (tracks[net][1] + tracks[net][3]) / 2
        high_y = (high[net][1] + high[net][3]) / 2
        via_pad(sheet, x, low_y, "met3", "met4")
        via_pad(sheet, x, high_y, "met3", "met4")
        sheet.box("met4", x - 0.19, low_y, x + 0.19, high_y)
    tracks.update({n: t for n, t in high.items() if n not in tracks})
    tracks.update({n + "_upper": high[n] for n in apart})
    tracks["joins"] = (end + 1.0, y)
    return tracks


def alternate(source, drain, nf):
    return [source if k % 2 == 0 else drain for k in range(nf + 1)]


def rf_device(sheet, name, x, y, gate, source, drain):
    """Draw a device with its drain on a metal 2 bar and no stubs."""
    w, l, nf = SIZES[name]
    return mos(sheet, x, y, "n", l, snap(w / nf), [gate] * nf, alternate(source, drain, nf), source,
               stubs=False, bar=(drain,))


def lna_input(layout):
    sheet = Sheet(layout, "lna_input")

    # join M1 and M1c at n1
    m1 = rf_device(sheet, "m1", 0, 0, "g1", "s1", "n1")
    top = m1["top"]
    right = m1["width"]
    xc = right + 2.4
    m1c = rf_device(sheet, "m1c", xc, 0, "vb1c", "n1", "d1")
    low, high = m1["bar"][1], m1["bar"][3]
    sheet.box("met1", right + 0.43, -0.65, xc, -0.15)
    sheet.box("met1", right + 0.43, -0.65, xc - 0.43, high)
    sheet.box("met2", right - 0.2, low, xc - 0.43, high)
    cuts(sheet, "via1", right + 0.515, low + 0.085, xc - 0.515, high - 0.085)
    rightc = xc + m1c["width"]

    # Take s1 down to a pad where Cex stood. The pad keeps the pin and the
    # ring where they were, because Cex added input capacitance and cost
    # noise at the top of the band.
    side = SIZES["s1_pad"]
    stack(sheet, 0, -2.6, right, -0.8, "met1", "met3")
    sheet.box("met1", 0, -2.6, right, -0.15)
    cx = snap((right - side) / 2)
    pad = (cx - 0.2, -3.2 - side, cx + side + 0.2, -2.5)
    sheet.box("met3", *pad)

    # gather g1 left of M1
    hub = (-3.2, top - 2.0, -0.8, top + 1.2)
    sheet.box("met1", hub[0], top + 0.275, m1["width"] - 0.29, top + 1.2)
    stack(sheet, *hub, "met1", "met4")
    width, side, count = SIZES["cin"]
    edge = hub[0] - 4.0
    for k in range(count):
        x = edge - (k + 1) * width - k * 1.5
        mim(sheet, x, top + 1.2 - side, width, side)
    sheet.box("met3", x - 0.2, top + 1.0 - side, edge + 0.2, top + 1.4)
    sheet.box("met3", edge, hub[1], hub[0], hub[3])
    sheet.box("met4", x + 0.2, top + 1.0 - side, edge - 0.2, top + 1.0 - side + 3.0)
    pins = dict(lg1=(x + 0.2, top + 1.0 - side), s1=(pad[0], pad[1]))

    # lift d1 over the cascode
    bar = m1c["bar"]
    stack(sheet, xc + 0.3, bar[1], rightc - 0.3, bar[3], "met2", "met4")
    pins["d1"] = (xc + 0.3, bar[1], rightc - 0.3, bar[3])

    # stack RB1 and the replicas above M1
    y = top + 1.6
    heads = resistor(sheet, -2.175, y, *SIZES["rb1"])
    sheet.box("met1", -2.125, top + 1.1, -1.875, y + 0.1)
    stubs = [("vb1", -2.0, heads[1][3])]
    sheet.box("met1", -2.16, heads[1][3] - 0.32, -1.84, heads[1][3])
    via_pad(sheet, -2.0, heads[1][3] - 0.16, "met1", "met2")
    devices = [single("rep1c", "vb1", "vb1c", "replica_mid", "vss"),
               single("rep1", "replica_mid", "vb1", "vss", "vss")]
    found, _, box = row(sheet, 1.0, top + 3.5, "n", devices, "vss")
    stubs += found
    via_pad(sheet, rightc - 0.8, top + 0.42, "met1", "met2")
    stubs.append(("vb1c", rightc - 0.8, top + 0.58))
    y = max(box[3] + 1.2, heads[1][3] + 0.8)
    tracks = channel(sheet, y, stubs, ["replica_mid", "vb1", "vb1c"], dict(vb1c=(rightc + 2.0,)))
    pins.update(vb1=tracks["vb1"], vb1c=tracks["vb1c"])

    # ring M1, the s1 pad, M1c and the replicas
    outer = (hub[0] - 0.8, -3.6 - SIZES["s1_pad"], rightc + 1.2, y + 3 * 0.8 + 0.8)
    ring(sheet, *outer, "p")

    # Tap the substrate on li under both devices, below the s1 metal,
    # because a wide M1 would otherwise have diffusion 15 um from a tap.
    sheet.box("tap", outer[0], -2.0, outer[2], -1.83)
    sheet.box("psdm", outer[0], -2.125, outer[2], -1.705)
    sheet.box("li", outer[0], -2.0, outer[2], -1.83)
    cuts(sheet, "licon", outer[0] + 0.2, -2.0, outer[2] - 0.2, -1.83)
    sheet.box("met1", box[0] - 0.17, box[3], box[0] + 0.23, outer[3])
    pins["ring"] = outer

    # bypass the cascode gate
    side, count = SIZES["cbc"]
    x = outer[2] + 3.0
    for k in range(count):
        y = outer[1] + k * (side + 1.5)
        mim(sheet, x, y, side, side)
    sheet.box("met3", x - 0.2, outer[1] - 0.2, x + side + 0.2, y + side + 0.2)
    stack(sheet, outer[2] - 0.2, outer[1], x - 0.6, outer[1] + 4.0, "met1", "met3")
    sheet.box("met3", x - 0.8, outer[1], x, outer[1] + 4.0)
    sheet.box("met4", x + 0.2, outer[1] + 0.2, x + 2.2, y + side - 0.2)
    track = tracks["vb1c"]
    middle = (track[1] + track[3]) / 2
    via_pad(sheet, rightc + 2.0, middle, "met3", "met4")
    low, high = sorted((middle, y + side / 2))
    sheet.box("met4", rightc + 1.81, low - 1.0, rightc + 2.19, high + 1.0)
    sheet.box("met4", rightc + 1.81, y + side / 2 - 1.0, x + 0.2, y + side / 2 + 1.0)
    return sheet, pins


def m2_cell(layout):
    sheet = Sheet(layout, "m2")
    body = M2_BODY
    m2 = rf_device(sheet, "m2", 0, 0, "g2", "s2", "d2")
    top, right = m2["top"], m2["width"]
    stack(sheet, 0, -2.6, right, -0.8, "met1", "met4")
    sheet.box("met1", 0, -2.6, right, -0.15)
    sheet.box("met1", right - 0.29, top + 0.275, right + 1.0, top + 0.565)
    stack(sheet, right + 0.3, top + 0.275, right + 1.0, top + 1.2, "met1", "met4")
    bar = m2["bar"]
    stack(sheet, 0.3, bar[1], right - 0.3, bar[3], "met2", "met4")
    inner = (-1.2, -3.0, right + 1.2, top + 1.5)
    ring(sheet, *inner, "p")
    pins = dict(s2=(0, -2.6, right, -0.8), g2=(right + 0.3, top + 0.275, right + 1.0, top + 1.2),
                d2=(0.3, bar[1], right - 0.3, bar[3]))
    if body == "s2":
        # Tie the p-well to s2 and isolate it with deep n-well on vdd.
        for x in (0, right - 1.0):
            sheet.box("met1", x, inner[1] - 0.03, x + 1.0, -2.6)
        deep = (inner[0] - 1.8, inner[1] - 1.8, inner[2] + 1.8, inner[3] + 1.8)
        sheet.box("dnwell", *deep)
        x1, y1, x2, y2 = deep
        for box in ((x1 - 0.4, y1 - 0.4, x2 + 0.4, y1 + 1.03), (x1 - 0.4, y2 - 1.03, x2 + 0.4, y2 + 0.4),
                    (x1 - 0.4, y1 - 0.4, x1 + 1.03, y2 + 0.4), (x2 - 1.03, y1 - 0.4, x2 + 0.4, y2 + 0.4)):
            sheet.box("nwell", *box)
        ring(sheet, x1 + 0.055, y1 + 0.055, x2 - 0.055, y2 - 0.055, "n", well=False)
        pins["vdd"] = (x1 - 0.145, y1 - 0.145, x2 + 0.145, y2 + 0.145)
        pins["box"] = (x1 - 0.4, y1 - 0.4, x2 + 0.4, y2 + 0.4)
    else:
        pins["vss"] = (inner[0] - 0.2, inner[1] - 0.2, inner[2] + 0.2, inner[3] + 0.2)
        pins["box"] = (inner[0] - 0.3, inner[1] - 0.3, inner[2] + 0.3, inner[3] + 0.3)
    return sheet, pins


def mim_array(sheet, x0, y0, side, count, columns):
    """Place MIM units in rows on one bottom plate, bridging the top plates on metal 4."""
    pitch = side + 1.5
    rows = (count + columns - 1) // columns
    for k in range(count):
        mim(sheet, x0 + (k % columns) * pitch, y0 + (k // columns) * pitch, side, side)
    width = min(count, columns) * pitch - 1.5
    height = rows * pitch - 1.5
    sheet.box("met3", x0 - 0.2, y0 - 0.2, x0 + width + 0.2, y0 + height + 0.2)
    for k in range(count):
        x, y = x0 + (k % columns) * pitch, y0 + (k // columns) * pitch
        if k % columns < columns - 1 and k + 1 < count:
            sheet.box("met4", x + side - 0.2, y + 1.0, x + pitch + 0.2, y + side - 1.0)
        if k + columns < count:
            sheet.box("met4", x + 1.0, y + side - 0.2, x + side - 1.0, y + pitch + 0.2)
    return (x0 - 0.2, y0 - 0.2, x0 + width + 0.2, y0 + height + 0.2)


def lna_reuse(layout, floor):
    sheet = Sheet(layout, "lna_reuse")
    pins = {}

    # bring cs1 and d1 to the edge
    side = SIZES["cs1"]
    mim(sheet, 0, 0, side, side)
    sheet.box("met3", side - 4.0, floor, side + 0.2, 0)
    pins["cs1"] = (side - 4.0, floor, side + 0.2, floor + 2.0)
    sheet.box("met4", 0.2, floor + 1.0, 4.2, 0.5)
    pins["d1"] = (0.2, floor + 1.0, 4.2, floor + 5.0)

    # flip M2 so its gate faces the edge
    cell, m2 = m2_cell(layout)
    box = m2["box"]
    xm, ym = side + 2.2 - box[0], box[3]
    sheet.place(cell, xm, ym, mirror=True)

    def moved(name):
        x1, y1, x2, y2 = m2[name]
        return (xm + x1, ym - y2, xm + x2, ym - y1)

    pins.update(m2_box=moved("box"), m2_supply=moved("vdd" if "vdd" in m2 else "vss"))
    g2, s2, d2 = moved("g2"), moved("s2"), moved("d2")
    sheet.box("met4", g2[0] - 0.8, floor, g2[2], g2[3])
    pins["g2"] = (g2[0] - 0.8, floor, g2[2], floor + 2.0)

    # spread Cbyp over Cs1 and M2
    side, count = SIZES["cbyp"]
    y0 = max(SIZES["cs1"], pins["m2_box"][3]) + 2.5
    array = mim_array(sheet, 0, y0, side, count, 3)
    pins["vss"] = array
    if "vss" in m2:
        ring_side = pins["m2_supply"][0] + 0.115
        low = pins["m2_supply"][1] + 1.0
        stack(sheet, ring_side - 0.3, low, ring_side + 0.7, pins["m2_supply"][3] - 1.0, "met1", "met3")
        sheet.box("met3", ring_side - 0.3, low, ring_side + 0.7, y0)
    sheet.box("met4", s2[0], s2[1], s2[2], y0 + 1.0)
    sheet.box("met4", -5.5, y0 + 2.0, 0.4, y0 + 8.0)
    stack(sheet, -5.5, y0 + 2.0, -1.5, y0 + 8.0, "met4", "met5")
    sheet.box("met5", -5.5, floor, -1.5, y0 + 8.0)
    pins["s2"] = (-5.5, floor, -1.5, floor + 2.0)

    # place RB2 beside the array
    x = array[2] + 2.5
    w = SIZES["rb2"][0]
    low, high = resistor(sheet, x, 0, *SIZES["rb2"])
    stack(sheet, x - 0.3, low[1], x + w + 0.3, low[3], "met1", "met4")
    sheet.box("met4", g2[0] - 0.8, -1.0, x + w + 0.3, 1.0)
    stack(sheet, x - 0.3, high[1], x + w + 0.3, high[3], "met1", "met4")
    pins["vb2"] = (x - 0.3, high[1], x + w + 0.3, high[3])

    # parallel the Rd legs
    w, l, count = SIZES["rd"]
    x0 = x + 4.0
    for k in range(count):
        low, high = resistor(sheet, x0 + k * (w + 1.5), 0, w, l)
    x1 = x0 + (count - 1) * (w + 1.5) + w

    # Pull the head stacks apart, so short legs keep the wide-metal spacing.
    stack(sheet, x0 + 0.05, low[1], x1 - 0.05, low[3] - 0.2, "met1", "met4")
    stack(sheet, x0 + 0.05, high[1] + 0.2, x1 - 0.05, high[3], "met1", "met4")
    sheet.box("met4", x0 + 0.05, floor, x0 + 4.05, low[3] - 0.2)
    pins["ld"] = (x0 + 0.05, floor, x0 + 4.05, floor + 2.0)
    y = max(g2[3], low[3]) + 0.6
    sheet.box("met4", d2[0], y, x1 - 0.05, y + 2.2)
    pins["d2"] = (x1 - 4.0, y, x1 - 0.05, y + 2.2)
    return sheet, pins


def buffer(layout):
    sheet = Sheet(layout, "buffer")

    # join M3 and M4 at n3
    m3 = rf_device(sheet, "m3", 0, 0, "d2", "n3", "vdd")
    top, right = m3["top"], m3["width"]
    x4 = right + 2.4
    m4 = rf_device(sheet, "m4", x4, 0, "vb3", "vss", "n3")
    low, high = m4["bar"][1], m4["bar"][3]
    sheet.box("met1", right, -0.65, x4 - 0.43, -0.15)
    sheet.box("met1", right + 0.43, -0.65, x4 - 0.43, high)
    sheet.box("met2", right + 0.43, low, x4 + 0.2, high)
    cuts(sheet, "via1", right + 0.515, low + 0.085, x4 - 0.515, high - 0.085)
    right4 = x4 + m4["width"]
    for x in (x4, right4 - 1.0):
        sheet.box("met1", x, -3.0, x + 1.0, -0.15)

    # tie the M4 replica beside M4
    w, l, nf = SIZES["rep4"]
    wf = snap(w / nf)
    x5 = right4 + 1.4
    rep4 = rf_device(sheet, "rep4", x5, top - wf, "vb3", "vss", "vb3")
    right5 = x5 + rep4["width"]
    sheet.box("met1", x5, -3.0, right5, top - wf - 0.15)
    sheet.box("met1", x4 + 0.29, top + 0.275, right5 + 0.76, top + 0.565)
    via_pad(sheet, right5 + 0.6, top + 0.42, "met1", "met2")
    sheet.box("met2", right5 - 0.2, rep4["bar"][1], right5 + 0.76, top + 1.7)
    via_pad(sheet, right5 + 0.6, top + 1.5, "met2", "met4")
    pins = dict(vb3=(right5 + 0.41, top + 1.31, right5 + 0.79, top + 1.69))

    # take n3 under M3 and vdd over it
    stack(sheet, 0, -2.6, right, -0.8, "met1", "met4")
    sheet.box("met1", 0, -2.6, right, -0.15)
    bar = m3["bar"]
    stack(sheet, 0.3, bar[1], right - 0.3, bar[3], "met2", "met4")
    pins["vdd"] = (0.3, bar[1], right - 0.3, bar[3])
    sheet.box("met1", -1.0, top + 0.275, 0.29, top + 0.565)
    stack(sheet, -1.0, top + 0.275, -0.3, top + 1.2, "met1", "met4")
    pins["d2"] = (-1.0, top + 0.275, -0.3, top + 1.2)
    inner = (-1.8, -3.0, right5 + 1.6, top + 2.5)
    ring(sheet, *inner, "p")
    pins["ring"] = inner

    # couple n3 to rfout
    side, count = SIZES["cout"]
    x0 = inner[2] + 4.0
    array = mim_array(sheet, x0, -3.0, side, count, 4)
    sheet.box("met4", 0, -2.6, x0 + 1.0, -0.8)
    pins["rfout"] = array
    return sheet, pins


def shift(value, dx, dy):
    if isinstance(value, tuple) and len(value) == 4:
        return (value[0] + dx, value[1] + dy, value[2] + dx, value[3] + dy)
    if isinstance(value, tuple):
        return (value[0] + dx, value[1] + dy)
    return value


def place(top, built, x, y):
    """Place a block with its bounding box at x, y. Returns its pins moved."""
    sheet, pins = built
    box = sheet.cell.dbbox()
    dx, dy = x - box.left, y - box.bottom
    top.place(sheet, dx, dy)
    pins = {k: shift(v, dx, dy) for k, v in pins.items()}
    pins["box"] = (x, y, x + box.width(), y + box.height())
    return pins


def column(sheet, x, y1, lower, y2, upper, width=1.2):
    x = snap(x)
    if lower != "met4":
        via_pad(sheet, x, y1, *sorted((lower, "met4"), key=STACK.index))
    if upper != "met4":
        via_pad(sheet, x, y2, *sorted((upper, "met4"), key=STACK.index))
    sheet.box("met4", x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def extend(sheet, track, x):
    sheet.box("met3", min(x - 0.3, track[0]), track[1], max(x + 0.3, track[2]), track[3])


def middle(box):
    return (box[1] + box[3]) / 2


def center(box):
    return (box[0] + box[2]) / 2


def core(layout):
    top = Sheet(layout, "saruwb_core")

    # place the RF row
    inp = place(top, lna_input(layout), 0.3, 6.0)
    reuse = place(top, lna_reuse(layout, -9.0), inp["box"][2] + 2.5, 0)
    buf = place(top, buffer(layout), reuse["box"][2] + 2.5, 5.7)
    rfout = buf["rfout"]

    # run the supply buses, then place bias and detector
    vss_y = max(inp["box"][3], rfout[3]) + 2.3
    lines = dict(vb2=vss_y + 5.0, vb3=vss_y + 9.0, ibd=vss_y + 13.0)
    bias_pins = place(top, bias(layout), 1.95, vss_y - 1.4)
    det = place(top, detector(layout), buf["vdd"][0] + 7.2, vss_y + 1.64)
    right = max(det["box"][2] + 1.67, rfout[2]) + 0.5
    vdd_y = max(bias_pins["box"][3], det["box"][3]) + 2.35
    vss = (0, vss_y, right, vss_y + 3.0)
    vdd = (0, vdd_y, right, vdd_y + 3.0)
    top.box("met5", *vss)
    top.box("met5", *vdd)
    top.label("met5", "vss", 1.0, middle(vss))
    top.label("met5", "vdd", 1.0, middle(vdd))

    # bring the RF pins to the edge
    x, y = inp["lg1"]
    top.box("met4", x, 0, x + 4.0, y + 1.0)
    pins = dict(lg1=("met4", x + 2.0))
    x, y = inp["s1"]
    top.box("met3", x, 0, x + 4.0, y + 0.5)
    pins["s1"] = ("met3", x + 2.0)
    d1 = inp["d1"]
    top.box("met4", d1[0], 0, d1[0] + 4.0, d1[1] + 0.5)
    top.box("met4", d1[0], reuse["d1"][1], reuse["d1"][2], reuse["d1"][3])
    pins["d1"] = ("met4", d1[0] + 2.0)
    for net, layer in (("s2", "met5"), ("cs1", "met3"), ("g2", "met4"), ("ld", "met4")):
        pins[net] = (layer, center(reuse[net]))

    # damp L1 from the d1 bar to the s2 strap
    w, l = SIZES["rdamp"]
    x = snap(d1[0] + 18.8)
    low, high = resistor(top, x, reuse["d1"][3] + 1.0, w, l)
    stack(top, *low, "met1", "met4")
    top.box("met4", low[0], reuse["d1"][3] - 0.5, low[2], low[3])
    stack(top, *high, "met1", "met5")
    top.box("met5", high[0], high[1], reuse["s2"][2], high[3])
    for net, (layer, x) in pins.items():
        top.label(layer, net, x, 1.0)

    # feed d2 on and take rfout out
    d2, gate = reuse["d2"], buf["d2"]
    top.box("met4", d2[0], d2[1], gate[2], d2[3])
    top.box("met4", gate[0], min(d2[1], gate[1]), gate[2], max(d2[3], gate[3]))
    # Run rfout to the edge on a 3 um strap, because a 10 um strap over the
    # length that the detector sets added capacitance at rfout and cost S22.
    top.box("met3", rfout[2] - 1.0, rfout[1] + 3.5, right, rfout[1] + 6.5)
    top.box("met3", right - 2.0, rfout[1], right, rfout[1] + 10.0)
    top.label("met3", "rfout", right - 0.5, rfout[1] + 5.0)

    # ring the bias and the detector
    for block, x in ((bias_pins, 1.3), (det, 20.0)):
        inner = (block["box"][0] - 1.5, block["box"][1] - 1.5, block["box"][2] + 1.5, block["box"][3] + 1.5)
        ring(top, *inner, "p")
        x += block["box"][0]
        stack(top, x - 1.0, inner[1] - 0.2, x + 1.0, max(vss[1] + 0.4, inner[1] + 1.8), "met1", "met5")

    # tie grounds to the vss bus
    ring_top = inp["ring"][3] + 0.085
    x = inp["ring"][0] + 16.0
    stack(top, x - 0.6, ring_top - 0.3, x + 0.6, ring_top + 0.5, "met1", "met4")
    column(top, x, ring_top, "met4", middle(vss), "met5")
    column(top, bias_pins["vss"][0] + 6.25, middle(bias_pins["vss"]), "met3", middle(vss), "met5")
    column(top, det["vss"][0] + 12.25, middle(det["vss"]), "met3", middle(vss), "met5")
    plate = reuse["vss"]
    top.box("met3", plate[0] - 4.3, vss[1], plate[0] + 0.5, vss[3])
    stack(top, plate[0] - 4.3, vss[1], plate[0] - 1.8, vss[3], "met3", "met5")
    ring_top = buf["ring"][3] + 0.085
    x = buf["ring"][0] + 12.8
    stack(top, x - 0.6, ring_top - 0.3, x + 0.6, ring_top + 0.5, "met1", "met4")
    column(top, x, ring_top, "met4", middle(vss), "met5")
    plate = det["cfilter"]
    top.box("met3", right - 6.0, vss[1] - 2.2, right - 3.0, plate[1] + 0.5)
    stack(top, right - 6.0, vss[1] - 2.2, right - 3.0, vss[1] - 0.2, "met3", "met5")
    top.box("met5", right - 6.0, vss[1] - 2.2, right - 3.0, vss[1] + 0.5)

    # tie supplies to the vdd bus
    column(top, bias_pins["vdd"][0] + 4.3, middle(bias_pins["vdd"]), "met3", middle(vdd), "met5")
    column(top, center(det["vdd"]), middle(det["vdd"]), "met3", middle(vdd), "met5")
    x = buf["vdd"][0] + 0.7
    top.box("met4", x, buf["vdd"][1], x + 3.0, vdd[3])
    stack(top, x, vdd[1], x + 3.0, vdd[3], "met4", "met5")
    if M2_BODY == "s2":
        well = reuse["m2_supply"][2] - 0.085
        stack(top, well - 0.5, 17.0, well + 0.5, 19.0, "met1", "met4")
        top.box("met4", well - 0.5, 17.0, x + 3.0, 19.0)

    # drop vb1 and vb1c to the input
    for net, x in (("vb1", inp["vb1"][2] - 2.3), ("vb1c", inp["vb1c"][0] + 4.7)):
        extend(top, bias_pins[net], x)
        column(top, x, middle(bias_pins[net]), "met3", middle(inp[net]), "met3")

    # join the replica gate's two tracks
    x = bias_pins["joins"][0] - 9.5
    extend(top, bias_pins["pmirror"], x)
    extend(top, bias_pins["pmirror_upper"], x)
    column(top, x, middle(bias_pins["pmirror"]), "met3", middle(bias_pins["pmirror_upper"]), "met3")

    # carry vb2, vb3 and ibd on metal 5
    # Drop them left of the joins between the bias channels, whose metal 4
    # risers stand one a micron from there on.
    joins = bias_pins["joins"][0]
    starts = dict(vb2=center(bias_pins["vb2"]), ibd=joins - 3.5, vb3=joins - 1.5)
    targets = dict(vb2=reuse["vb2"], vb3=buf["vb3"], ibd=det["ibd"])
    for net, y in lines.items():
        x, target = starts[net], targets[net]
        top.box("met5", x - 1.0, y, center(target) + 1.0, y + 1.6)
        extend(top, bias_pins[net], x)
        if net + "_upper" in bias_pins:
            extend(top, bias_pins[net + "_upper"], x)
            column(top, x, middle(bias_pins[net + "_upper"]), "met3", middle(bias_pins[net]), "met3")
        column(top, x, middle(bias_pins[net]), "met3", y + 0.8, "met5")
        column(top, center(target), y + 0.8, "met5", middle(target), "met3" if net == "ibd" else "met4")

    # connect Cdet, test and atest
    plate = det["rfout"]
    top.box("met3", plate[0] + 0.5, rfout[3] - 0.5, plate[0] + 3.5, plate[1] + 0.5)
    for net in ("test", "atest"):
        extend(top, det[net], right - 0.3)
        top.label("met3", net, right - 0.5, middle(det[net]))

    # Put the enable logic over the vdd bus, with en beside test and atest on
    # the right edge, and carry awake and asleep under the bus to the bias.
    logic = enable(layout)
    width = logic[0].cell.dbbox().width()
    en_pins = place(top, logic, right - 2.0 - width, vdd[3] + 2.0)
    extend(top, en_pins["en"], right - 0.3)
    top.label("met3", "en", right - 0.5, middle(en_pins["en"]))
    x = center(det["vdd"]) + 3.0
    extend(top, en_pins["vdd"], x)
    column(top, x, middle(en_pins["vdd"]), "met3", middle(vdd), "met5")
    x = det["box"][2] - 8.0
    extend(top, det["vss"], x)
    column(top, x, middle(det["vss"]), "met3", middle(en_pins["vss"]), "met3")
    extend(top, det["awake"], x - 2.0)
    column(top, x - 2.0, middle(det["awake"]), "met3", middle(en_pins["awake"]), "met3")
    for k, net in enumerate(("awake", "asleep")):
        y = vdd[1] + 0.6 + 1.2 * k
        x = en_pins["box"][0] + 3.0 + 2.0 * k
        start = bias_pins["joins"][0] - 5.5 - 2.0 * k
        top.box("met3", start - 0.3, y, x + 0.3, y + 0.4)
        extend(top, en_pins[net], x)
        column(top, x, middle(en_pins[net]), "met3", y + 0.2, "met3")
        extend(top, bias_pins[net], start)
        extend(top, bias_pins[net + "_upper"], start)
        column(top, start, middle(bias_pins[net]), "met3", middle(bias_pins[net + "_upper"]), "met3")
        column(top, start, middle(bias_pins[net + "_upper"]), "met3", y + 0.2, "met3")

    # decouple the bias lines
    side = SIZES["decouple"]
    y0 = vdd[3] + 3.0
    nets = [net for net, count in SIZES["decouple_units"].items() for _ in range(count)]
    for k, net in enumerate(nets):
        x = 2.0 + k * (side + 1.5)
        mim(top, x, y0, side, side)
        if k and nets[k - 1] == net:
            top.box("met4", x - 1.7, y0 + 1.0, x + 0.2, y0 + side - 1.0)
    top.box("met3", 1.8, y0 - 0.2, x + side + 0.2, y0 + side + 0.2)
    x = bias_pins["vss"][0] + 1.25
    top.box("met3", x - 2.0, y0 - 1.5, x + 2.0, y0)
    column(top, x, y0 - 1.0, "met3", middle(bias_pins["vss"]), "met3")
    for net, x in (("vb1", bias_pins["vss"][0] + 11.25), ("vb1c", 2.0 + nets.index("vb1c") * (side + 1.5) + 10.0)):
        extend(top, bias_pins[net], x)
        column(top, x, middle(bias_pins[net]), "met3", y0 + 1.0, "met4")

    # add the vb2 and vb3 units
    x = reuse["vb2"][2] + 4.0
    mim(top, x, 22.0, side, side)
    top.box("met4", center(reuse["vb2"]) - 0.6, 36.0, x + 0.5, 38.0)
    y = lines["ibd"] + 2.6
    mim(top, x, y, side, side)
    column(top, x + side / 2, lines["vb3"] + 0.8, "met5", y + 0.5, "met4")
    top.box("met3", x + 23.0, 22.0 + side, x + 28.0, y)
    stack(top, x + 23.0, vss[1], x + 28.0, vss[3], "met3", "met5")
    return top


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/saruwb_core.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    core(layout)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    print("wrote", path)


if __name__ == "__main__":
    main()
