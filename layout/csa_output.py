import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import VIA_PAD, Canvas, place_turned, stack, via_column  # noqa: E402

# side of each Miller cap_cmim in um, as in the schematic
MILLER = 41.0

canvas = Canvas("csa_output")

# output units, two 5 um fingers each: twelve make MPO, four MNO
p_unit = canvas.variant("pmosHV", w="10u", l="0.5u", ng=2)
n_unit = canvas.variant("nmosHV", w="10u", l="0.5u", ng=2)
P_UNITS = 12
N_UNITS = 4

GAP = 0.6
TIE = 1.0
TIE_GAP = 1.0
GATE_TRACK = 0.6
RISER = 3.0

# the p path left of the axis at x = 0 and the n path its mirror image on the right
AXIS_GAP = 6.0
ROW_GAP = 4.0

p_cells = [p_unit] * (P_UNITS + 2)
p_row = canvas.row(p_cells, -ROW_GAP - canvas.row_width(p_cells, GAP), 0, GAP)
n_row = canvas.row([n_unit] * (N_UNITS + 2), ROW_GAP, 0, GAP)
bottom, top = 0.0, p_row[0].activ.top

cell_right = AXIS_GAP / 2 + MILLER + 1.6
cell_left = -cell_right


def tie_strip(kind, row, net):
    """A tie strip under row, with a Metal1 rail over it for the port; returns the rail's height."""
    left, right = row[0].activ.left, row[-1].activ.right
    canvas.place(canvas.variant(kind, w=f"{right - left:.2f}u", l=f"{TIE:g}u"), left, bottom - TIE_GAP - TIE)
    y = bottom - TIE_GAP - TIE / 2
    canvas.box("Metal1", left + 0.23, y - 0.47, right - 0.23, y + 0.47)
    canvas.label("Metal1", net, (left + right) / 2, y)
    return y


def source_to_tie(x, y):
    canvas.box("Metal1", x - 0.13, y, x + 0.13, bottom)


def wire_row(row, rail, gate_net, edge):
    """Sources and dummies down to the rail, drains up to the OUT band, gates to a track run out to edge."""
    units = row[1:-1]
    for device in row:
        strips = device.strips if device in (row[0], row[-1]) else device.strips[::2]
        for x in strips:
            source_to_tie(x, rail)
    for device in units:
        via_column(canvas, device.strips[1], OUT_BAND[0] + 0.1, OUT_BAND[1] - 0.1)
    for device in (row[0], row[-1]):
        canvas.gate_to_strip(device, canvas.gate_stub(device, "top"))
    for device in units:
        canvas.riser(*canvas.gate_stub(device, "top"), GATE_Y)
    canvas.track(GATE_Y, min(units[0].centre, edge), max(units[-1].centre, edge), GATE_TRACK)
    canvas.label("Metal2", gate_net, edge, GATE_Y)


# OUT band on Metal2 over both rows, six vias up every drain strip
OUT_BAND = (1.4, top - 0.3)
GATE_Y = top + 1.2

# MPO in its VDD well, sources to the ntap1 strip below
vdd = tie_strip("ntap1", p_row, "VDD")
wire_row(p_row, vdd, "GP", cell_left)
canvas.box("pSD", p_row[0].activ.left - 0.18, bottom - 0.4, p_row[-1].activ.right + 0.18, top + 0.9)
canvas.box("NWell", p_row[0].activ.left - 1.0, vdd - TIE / 2 - 1.0, p_row[-1].activ.right + 1.0, top + 1.0)

# MNO beside its substrate tie strip, below it
vss = tie_strip("ptap1", n_row, "VSS")
wire_row(n_row, vss, "GN", cell_right)

canvas.box("Metal2", p_row[1].strips[1] - VIA_PAD / 2, OUT_BAND[0], n_row[-2].strips[1] + VIA_PAD / 2, OUT_BAND[1])
canvas.label("Metal2", "OUT", 0.0, sum(OUT_BAND) / 2)

# one thick-oxide region over both rows and their gate stubs, none over the resistors
canvas.box("ThickGateOx", p_row[0].activ.left - 1.0, vdd - TIE / 2 - 1.0, n_row[-1].activ.right + 1.0, top + 1.5)

# nulling resistors, turned along the axis, their CP heads towards it; RZN is RZP's mirror image
resistor = canvas.variant("rppd", w="1u", l="22u", b=0)
RESISTOR_Y = GATE_Y + 3.5
CP_X = AXIS_GAP / 2 + 2.5
head = 0.43
for sign, gate_x in ((-1, cell_left), (1, cell_right)):
    body = resistor.dbbox_per_layer(canvas.layer("GatPoly")).height()
    inner = sign * (CP_X + 1.5 + head)
    box = place_turned(canvas, resistor, min(inner, inner + sign * body), RESISTOR_Y)
    y = (box.bottom + box.top) / 2
    # CP: Metal1 from the inner head to a stack up to the top plate
    canvas.box("Metal1", min(sign * CP_X, inner + sign * head), box.bottom + 0.02,
               max(sign * CP_X, inner + sign * head), box.top - 0.02)
    stack(canvas, sign * CP_X, y, "Metal1", "TopMetal1")
    # GP or GN: the outer head down to its gate track
    outer = inner + sign * (body - head / 2)
    canvas.box("Metal1", outer - VIA_PAD / 2, GATE_Y, outer + VIA_PAD / 2, y)
    canvas.via(outer, GATE_Y)
    canvas.track(GATE_Y, min(outer, gate_x), max(outer, gate_x), GATE_TRACK)

# Miller capacitors, bottom plates (Metal5) on OUT: OUT is driven by the output devices and carries 10 pF,
# so the bottom plate's capacitance to the substrate costs nothing there, while on CP or CN it would load
# the compensation branch and couple the substrate into the gates through RZP and RZN
CAP_Y = RESISTOR_Y + 4.0
capacitor = canvas.variant("cmim", w=f"{MILLER:g}u", l=f"{MILLER:g}u")
for sign in (-1, 1):
    canvas.top.insert(pya.DCellInstArray(capacitor.cell_index(),
                                         pya.DTrans(min(sign * AXIS_GAP / 2, sign * (AXIS_GAP / 2 + MILLER)), CAP_Y)))
    # CP or CN: TopMetal1 from the top plate down to the stack
    canvas.box("TopMetal1", sign * CP_X - 1.0, RESISTOR_Y - 0.5, sign * CP_X + 1.0, CAP_Y + 2.0)
# both bottom plates as one Metal5 plate over the axis
canvas.box("Metal5", -AXIS_GAP / 2 - MILLER - 0.6, CAP_Y - 0.6, AXIS_GAP / 2 + MILLER + 0.6, CAP_Y + MILLER + 0.6)

# OUT riser on the axis from the band to the bottom plates
band_y = sum(OUT_BAND) / 2
canvas.box("Metal3", -RISER / 2, OUT_BAND[0], RISER / 2, CAP_Y + 2.5)
stack(canvas, 0.0, band_y, "Metal2", "Metal3", 5, 5)
stack(canvas, 0.0, CAP_Y + 1.2, "Metal3", "Metal5", 5, 5)

canvas.write(output)
