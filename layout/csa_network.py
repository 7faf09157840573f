import os
import sys

import pya

# klayout -r runs the script without its folder on the path, and sets output from -rd output=PATH
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import VIA_PAD, Canvas  # noqa: E402

canvas = Canvas("csa_network")

unit = canvas.variant("rppd", w="2u", l="38.3u", b=0)
MNP = canvas.variant("nmosHV", w="5u", l="0.45u", ng=1)
MPP = canvas.variant("pmosHV", w="12u", l="0.4u", ng=1)

# two rows of 22 units between dummies, slot s at 3 um pitch; the p arm takes the even slots of row A and
# the odd slots of row B, so both arms sit on the array's centre and the n arm is the p arm mirrored
PITCH = 3.0
SLOTS = 22
CENTRE = (PITCH * (SLOTS - 1) + 2.0) / 2
BODY = 38.3
# the PCell's contact heads are centred 0.28 um beyond either end of its body
HEAD = 0.28
RISER = 0.3
TRACK = 0.4
RAIL = 0.6
TIE = 1.0
OFFSET = 0.45

ROW_A = 3.5
ROW_B = 49.0
rows = {"A": ROW_A, "B": ROW_B}


def column(slot):
    return PITCH * slot + 1.0


def head(row, end):
    return rows[row] - HEAD if end == "bottom" else rows[row] + BODY + HEAD


def mirror(x):
    return 2 * CENTRE - x


for row, bottom in rows.items():
    for slot in range(-1, SLOTS + 1):
        canvas.top.insert(pya.DCellInstArray(unit.cell_index(), pya.DTrans(PITCH * slot, bottom)))

# track heights in each channel, near the heads and far from them. Each arm takes the near track left of
# its own centre and the far one right of it, so the arms' tracks are mirror images that never meet. Where
# both arms step over R1 in the middle, the p arm takes the near track under row B and the n arm above row A.
CHANNELS = {"bottom": (2.0, 1.0), "top_a": (43.0, 44.0), "bottom_b": (48.0, 47.0), "top": (88.5, 89.5)}
MIDDLE = {("top_a", 8): ("near", "far"), ("bottom_b", 9): ("far", "near")}
CROSS = {"p": 46.0, "n": 45.0}
GATE_SOURCE = 91.0
GATE_DRAIN = 92.0
DEVICES = 93.5
VSS_RAIL = 107.5
VDD_RAIL = 108.5
LEFT = -7.5
RIGHT = mirror(LEFT)
RETURN = -4.5


def riser(x, y, track_y):
    canvas.box("Metal1", x - RISER / 2, min(y, track_y), x + RISER / 2, max(y, track_y))


def level(name, channel, slots):
    near, far = CHANNELS[channel]
    side = MIDDLE.get((channel, slots[0]))
    if side:
        return near if side[name == "n"] == "near" else far
    return near if column(sum(slots) / 2) < CENTRE else far


def link(fx, name, row, end, slots, channel):
    """Joins the heads at end of the units in slots of row by a Metal2 track in channel."""
    track_y = level(name, channel, slots)
    xs = [fx(column(slot)) for slot in slots]
    for x in xs:
        riser(x, head(row, end), track_y)
        canvas.via(x, track_y)
    canvas.track(track_y, min(xs) - VIA_PAD / 2, max(xs) + VIA_PAD / 2, TRACK)


def port(fx, slot, net):
    x = fx(column(slot))
    riser(x, head("A", "bottom"), 0.0)
    canvas.label("Metal1", net, x, 0.2)


def arm(fx, name, ports):
    """One arm in the frame of the p arm; fx maps its x to the arm's own."""
    plus, minus, reference = ports

    # R1, two units at the centre, crossing the other arm's R1 on heads split either side
    port(fx, 10, plus)
    low, high = fx(column(10) - OFFSET), fx(column(11) - OFFSET)
    riser(low, head("A", "top"), CROSS[name])
    riser(high, CROSS[name], head("B", "bottom"))
    canvas.via(low, CROSS[name])
    canvas.via(high, CROSS[name])
    canvas.track(CROSS[name], min(low, high) - VIA_PAD / 2, max(low, high) + VIA_PAD / 2, TRACK)

    # R2, from the gate through row B leftwards, down the side, and back through row A to the reference
    for slots in ([19, 21], [15, 17], [9, 13], [5, 7], [1, 3]):
        link(fx, name, "B", "bottom", slots, "bottom_b")
    for slots in ([17, 19], [13, 15], [7, 9], [3, 5]):
        link(fx, name, "B", "top", slots, "top")
    for slots in ([0, 2], [4, 6], [8, 12], [14, 16], [18, 20]):
        link(fx, name, "A", "top", slots, "top_a")
    for slots in ([2, 4], [6, 8], [12, 14], [16, 18]):
        link(fx, name, "A", "bottom", slots, "bottom")
    side = fx(RETURN)
    top, bottom = CHANNELS["top"][0], CHANNELS["bottom"][0]
    top_end, bottom_end = fx(column(1)), fx(column(0))
    riser(top_end, head("B", "top"), top)
    canvas.via(top_end, top)
    canvas.track(top, min(side, top_end) - TRACK / 2, max(side, top_end) + TRACK / 2, TRACK)
    canvas.box("Metal2", side - TRACK / 2, bottom, side + TRACK / 2, top)
    riser(bottom_end, head("A", "bottom"), bottom)
    canvas.via(bottom_end, bottom)
    canvas.track(bottom, min(side, bottom_end) - TRACK / 2, max(side, bottom_end) + TRACK / 2, TRACK)
    port(fx, 20, reference)


# always-on gates, NMOS beside the centre tie and PMOS in its own well further out
def gates(fx, ports):
    amplifier, gate_net = ports
    n_left, p_left = 33.85, 38.5
    n_strips = (n_left + 0.15, n_left + 0.98)
    p_strips = (p_left + 0.15, p_left + 0.93)
    nmos = canvas.place(MNP, min(fx(n_left), fx(n_left + 1.13)), DEVICES)
    pmos = canvas.place(MPP, min(fx(p_left), fx(p_left + 1.08)), DEVICES)

    # the amplifier input rises from R1's head straight into the NMOS strip above it
    inner = fx(n_strips[0])
    riser(inner, head("B", "top"), DEVICES)
    canvas.via(inner, GATE_SOURCE)
    outer = fx(p_strips[0])
    canvas.box("Metal1", outer - 0.08, GATE_SOURCE, outer + 0.08, DEVICES)
    canvas.via(outer, GATE_SOURCE)
    canvas.track(GATE_SOURCE, min(inner, outer) - VIA_PAD / 2, max(inner, outer) + VIA_PAD / 2, TRACK)
    canvas.label("Metal2", amplifier, (inner + outer) / 2, GATE_SOURCE)

    # the other side of both gates, out to R2's first unit at the row's end
    ends = [fx(n_strips[1]), fx(p_strips[1]), fx(column(21))]
    for x in ends[:2]:
        canvas.box("Metal1", x - 0.08, GATE_DRAIN, x + 0.08, DEVICES)
        canvas.via(x, GATE_DRAIN)
    riser(ends[2], head("B", "top"), GATE_DRAIN)
    canvas.via(ends[2], GATE_DRAIN)
    canvas.track(GATE_DRAIN, min(ends) - VIA_PAD / 2, max(ends) + VIA_PAD / 2, TRACK)

    # NMOS gate to VDD, PMOS gate to VSS
    x, y = canvas.gate_stub(nmos, "top")
    riser(x, y, VDD_RAIL)
    canvas.via(x, VDD_RAIL)
    x, y = canvas.gate_stub(pmos, "top")
    riser(x, y, VSS_RAIL)
    canvas.via(x, VSS_RAIL)

    # well with its tie strip outside the PMOS
    well = (fx(37.0), fx(42.5))
    tie = min(fx(40.5), fx(41.5))
    canvas.place(canvas.variant("ntap1", w=f"{TIE:g}u", l="12u"), tie, DEVICES)
    canvas.box("Metal1", tie + 0.3, DEVICES + 11.5, tie + 0.7, VDD_RAIL)
    canvas.via(tie + 0.5, VDD_RAIL)
    canvas.box("NWell", min(well), DEVICES - 1.0, max(well), DEVICES + 13.5)


def identity(x):
    return x


arm(identity, "p", ("SP", "sp_mid", "REF"))
arm(mirror, "n", ("SN", "sn_mid", "OUT"))
gates(identity, ("AP", "ap_gate"))
gates(mirror, ("AM", "am_gate"))

# substrate ties: one strip between the NMOS gates, one beside either row end with the dummies tied to it
canvas.place(canvas.variant("ptap1", w=f"{TIE:g}u", l="5u"), CENTRE - TIE / 2, DEVICES)
canvas.box("Metal1", CENTRE - 0.3, DEVICES + 4.5, CENTRE + 0.3, VSS_RAIL)
canvas.via(CENTRE, VSS_RAIL)
for fx in (identity, mirror):
    strip = fx(-6.5)
    canvas.place(canvas.variant("ptap1", w=f"{TIE:g}u", l="86u"), strip - TIE / 2, 1.0)
    canvas.box("Metal1", strip - 0.3, 86.0, strip + 0.3, VSS_RAIL)
    canvas.via(strip, VSS_RAIL)
    dummy = fx(column(-1))
    for row in rows:
        for end in ("bottom", "top"):
            y = head(row, end)
            canvas.box("Metal1", min(strip, dummy), y - 0.15, max(strip, dummy), y + 0.15)

# supply rails over the gates, labelled as ports
for net, y in (("VSS", VSS_RAIL), ("VDD", VDD_RAIL)):
    canvas.track(y, LEFT, RIGHT, RAIL)
    canvas.label("Metal2", net, CENTRE, y)

# one thick-oxide region over the gates and their stubs
canvas.box("ThickGateOx", mirror(43.5), DEVICES - 1.0, 43.5, DEVICES + 13.5)

canvas.write(output)
