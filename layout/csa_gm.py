import os
import sys

# klayout -r runs the script without its folder on the path, and sets output from -rd output=PATH
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import VIA_PAD, Canvas  # noqa: E402

canvas = Canvas("csa_gm")

# pair and Zener units, two 20 um fingers each, so the Zener tracks the pairs
p_unit = canvas.variant("pmosHV", w="40u", l="1u", ng=2)
n_unit = canvas.variant("nmosHV", w="40u", l="2u", ng=2)

# p tail as four bias units, n tail as one device of 3.24 units at twice their length
p_tail_unit = canvas.variant("pmosHV", w="16u", l="4u", ng=4)
p_tail_dummy = canvas.variant("pmosHV", w="8u", l="4u", ng=2)
n_tail = canvas.variant("nmosHV", w="51.9u", l="8u", ng=6)
n_tail_dummy = canvas.variant("nmosHV", w="17.3u", l="8u", ng=2)

# ten units a pair device, twenty-two a Zener half
PAIR = "ABBA" * 5
ZENER = 22

GAP = 0.6
TRACK = 0.8
GATE_TRACK = 0.6
SPINE = 0.6
TIE = 1.0

rows = {
    "n_pair": [n_unit] * (len(PAIR) + 2),
    "zener_n": [n_unit] * (ZENER + 2),
    "n_tail": [n_tail_dummy, n_tail, n_tail_dummy],
    "zener_p": [p_unit] * (ZENER + 2),
    "p_pair": [p_unit] * (len(PAIR) + 2),
    "p_tail": [p_tail_dummy] + [p_tail_unit] * 4 + [p_tail_dummy],
}
width = max(canvas.row_width(cells, GAP) for cells in rows.values())
p_left = (width - canvas.row_width(rows["zener_p"], GAP)) / 2
p_right = width - p_left

# spines
LEFT_EDGE = -10.0
RIGHT_EDGE = width + 4.0
spines = {"TN": -2.0, "Z": -3.6, "TP": -5.2, "INP": -6.8, "INM": -8.4, "VSS": width + 2.0, "VDD": width + 2.0}
reached = {}


def place_row(name, bottom):
    cells = rows[name]
    return canvas.row(cells, (width - canvas.row_width(cells, GAP)) / 2, bottom, GAP)


def tie(kind, left, bottom, right):
    canvas.place(canvas.variant(kind, w=f"{right - left:.2f}u", l=f"{TIE:g}u"), left, bottom)
    return bottom + TIE / 2


def dummy(source):
    return [source] * 3


def pair_nets(source, plus, minus):
    drains = {"A": plus, "B": minus}
    return [dummy(source)] + [[source, drains[unit], source] for unit in PAIR] + [dummy(source)]


def gates(devices, side, nets=None, tracks=None):
    """Gates to their tracks; with no net, a gate is tied to the strip under its contact."""
    for device, net in zip(devices, nets or [None] * len(devices)):
        contact = canvas.gate_stub(device, side)
        if net is None:
            canvas.gate_to_strip(device, contact)
        else:
            canvas.riser(*contact, tracks[net])


def reach(net, y):
    bottom, top = reached.get(net, (y, y))
    reached[net] = (min(bottom, y), max(top, y))


def to_spine(net, y, x, width=TRACK):
    """Metal2 from x to the net's spine at height y."""
    spine = spines[net]
    canvas.track(y, min(x, spine) - VIA_PAD / 2, max(x, spine) + VIA_PAD / 2, width)
    canvas.via(spine, y)
    reach(net, y)


def metal1_to_spine(net, y, x):
    """A tie's Metal1 from x on to a spine on the right."""
    canvas.box("Metal1", x, y - 0.34, spines[net] + SPINE / 2, y + 0.34)
    reach(net, y)


def to_edge(net, y, x, edge):
    """A port's Metal2 from x out to the cell's edge, labelled there."""
    canvas.track(y, min(x, edge), max(x, edge), GATE_TRACK)
    canvas.label("Metal2", net, edge, y)


def strap(devices, nets, tracks, ports=()):
    ends = canvas.strap(devices, nets, tracks, TRACK)
    for net, (left, right) in ends.items():
        if net in ports:
            to_edge(net, tracks[net], right, RIGHT_EDGE)
        elif spines[net] < 0:
            to_spine(net, tracks[net], left)
        else:
            to_spine(net, tracks[net], right)


def tie_strap(net, y, left, right):
    """Metal2 over a tie's Metal1, with a via every 5 um, on to the net's spine."""
    count = int((right - left - 1.0) // 5.0) + 1
    for index in range(count):
        canvas.via(left + 0.5 + 5.0 * index, y)
    to_spine(net, y, right - 0.5)


def substrate_tie(bottom):
    metal1_to_spine("VSS", tie("ptap1", 0, bottom, width), width - 0.5)


# n pair, ABBA between dummies, gates below, a substrate tie strip on either side
substrate_tie(0.0)
n_pair = place_row("n_pair", 4.0)
bottom, top = n_pair[0].activ.bottom, n_pair[0].activ.top
n_gate_tracks = {"INP": bottom - 1.2, "INM": bottom - 2.2}
gates(n_pair, "bottom", [None] + ["INP" if unit == "A" else "INM" for unit in PAIR] + [None], n_gate_tracks)
for net, y in n_gate_tracks.items():
    to_spine(net, y, n_pair[1].centre, GATE_TRACK)
    canvas.track(y, n_pair[1].centre, n_pair[-2].centre, GATE_TRACK)
strap(n_pair, pair_nets("TN", "NP", "NM"), {"TN": bottom + 3, "NP": bottom + 10, "NM": bottom + 17}, ("NP", "NM"))
substrate_tie(top + 1.0)

# zener n half, diode connected, beside the n pair
zener_n = place_row("zener_n", top + 3.0)
bottom, top = zener_n[0].activ.bottom, zener_n[0].activ.top
gates(zener_n, "top")
strap(zener_n, [dummy("TN")] + [["TN", "Z", "TN"]] * ZENER + [dummy("TN")], {"TN": bottom + 5, "Z": bottom + 15})
substrate_tie(top + 1.7)

# n tail above the Zener n half, beside its tie
n_tail_row = place_row("n_tail", top + 3.7)
bottom, top = n_tail_row[0].activ.bottom, n_tail_row[0].activ.top
n_tail_gate = top + 1.2
gates(n_tail_row, "top", [None, "VBN", None], {"VBN": n_tail_gate})
to_edge("VBN", n_tail_gate, n_tail_row[1].centre, LEFT_EDGE)
strap(n_tail_row, [dummy("VSS"), ["VSS", "TN"] * 3 + ["VSS"], dummy("VSS")], {"TN": bottom + 1.0, "VSS": bottom + 3.2})

# p tail node well, tied to TP below, between and above the rows
well_bottom = top + 3.1
y = tie("ntap1", p_left, well_bottom + 1.0, p_right)
tie_strap("TP", y, p_left, p_right)

# zener p half, diode connected
zener_p = place_row("zener_p", y + 1.5)
bottom, top = zener_p[0].activ.bottom, zener_p[0].activ.top
gates(zener_p, "top")
strap(zener_p, [dummy("TP")] + [["TP", "Z", "TP"]] * ZENER + [dummy("TP")], {"TP": bottom + 5, "Z": bottom + 15})
canvas.box("pSD", p_left - 0.18, bottom - 0.4, p_right + 0.18, top + 0.9)
y = tie("ntap1", p_left, top + 1.7, p_right)
tie_strap("TP", y, p_left, p_right)

# p pair, ABBA between dummies, gates above
p_pair = place_row("p_pair", y + 1.5)
bottom, top = p_pair[0].activ.bottom, p_pair[0].activ.top
p_gate_tracks = {"INP": top + 1.2, "INM": top + 2.2}
gates(p_pair, "top", [None] + ["INP" if unit == "A" else "INM" for unit in PAIR] + [None], p_gate_tracks)
for net, y in p_gate_tracks.items():
    to_spine(net, y, p_pair[1].centre, GATE_TRACK)
    canvas.track(y, p_pair[1].centre, p_pair[-2].centre, GATE_TRACK)
strap(p_pair, pair_nets("TP", "PP", "PM"), {"TP": bottom + 3, "PP": bottom + 10, "PM": bottom + 17}, ("PP", "PM"))
canvas.box("pSD", p_pair[0].activ.left - 0.18, bottom - 0.4, p_pair[-1].activ.right + 0.18, top + 0.9)
y = tie("ntap1", p_left, top + 3.5, p_right)
tie_strap("TP", y, p_left, p_right)
canvas.box("NWell", p_left - 1.0, well_bottom, p_right + 1.0, y + TIE / 2 + 1.0)

# p tail in its own VDD well, four bias units between dummies
well_bottom = y + TIE / 2 + 3.8
p_tail_row = place_row("p_tail", well_bottom + 1.0)
bottom, top = p_tail_row[0].activ.bottom, p_tail_row[0].activ.top
p_tail_gate = top + 1.2
gates(p_tail_row, "top", [None] + ["VBP"] * 4 + [None], {"VBP": p_tail_gate})
to_edge("VBP", p_tail_gate, p_tail_row[-2].centre, LEFT_EDGE)
strap(p_tail_row, [dummy("VDD")] + [["VDD", "TP"] * 2 + ["VDD"]] * 4 + [dummy("VDD")],
      {"TP": bottom + 1.0, "VDD": bottom + 3.0})
canvas.box("pSD", p_tail_row[0].activ.left - 0.18, bottom - 0.4, p_tail_row[-1].activ.right + 0.18, top + 0.9)
y = tie("ntap1", p_tail_row[0].activ.left, top + 2.5, p_tail_row[-1].activ.right)
metal1_to_spine("VDD", y, p_tail_row[-1].activ.right - 0.5)
canvas.box("NWell", p_tail_row[0].activ.left - 1.0, well_bottom, p_tail_row[-1].activ.right + 1.0, y + TIE / 2 + 1.0)
cell_top = y + TIE / 2 + 1.0

# spines and ports
for net, (bottom, top) in reached.items():
    canvas.spine(spines[net], bottom - VIA_PAD / 2, top + VIA_PAD / 2, SPINE)
for net in ("INP", "INM", "VDD", "VSS"):
    bottom, top = reached[net]
    canvas.label("Metal1", net, spines[net], (bottom + top) / 2)

# one thick-oxide region over every hv device and its gate stubs
canvas.box("ThickGateOx", -1.0, -1.0, width + 1.0, cell_top)

canvas.write(output)
