import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import TIE_GAP, TRACK_PITCH, VIA_PAD, Canvas, Channel  # noqa: E402

canvas = Canvas("csa_bias")

WELL_GAP = 3.0

# Metal3 spines in one channel on the left, nearest first; every net is labelled, so that benches
# can probe the inner nets of the extracted cell by their schematic names
CHANNEL = ["VSS", "VDD", "VBP", "NA", "RS", "VBN", "VCN", "VCP", "Q", "S", "SP", "SU"]
channel = Channel(canvas, CHANNEL)
mos, dummy, to_spine, block = channel.mos, channel.dummy, channel.to_spine, channel.block


def well(kind, net, rows, floor):
    """A block of PMOS rows in an NWell of its own, tied to net; returns its right edge and top."""
    well_bottom = floor + WELL_GAP
    _, right, top = block(kind, rows, well_bottom + 1.0 - TIE_GAP, net)
    canvas.box("NWell", -1.0, well_bottom, right + 1.0, top + 1.0)
    return right, top + 1.0


# resistors, every unit 1 um wide and standing on one foot line: R1 between dummies, the divider RA over
# RB as three units each, R3 as six units, each chain's units joined head to head and foot to foot
# unit lengths on the 5 nm grid, RA, RB and R3 within 0.01 um of the schematic's sums
R1 = 53.9
RA = 52.665
R3 = 56.665
RESISTOR_PITCH = 2.0
# the PCell's contact heads lie 0.27 um beyond either end of a 1 um wide body
HEAD = 0.27
resistors = [("dummy", R1), ("R1", R1), ("dummy", R1)] + [("RA", RA)] * 3 + [("RB", RA)] * 3 \
    + [("R3", R3)] * 6 + [("dummy", R1)]
foot = 2.6
body_bottom = foot + HEAD
head_top = body_bottom + max(length for _, length in resistors) + HEAD
foot_tracks = {"VSS": foot - 1.4, "S": foot - 2.3}
head_tracks = {net: head_top + 1.4 + TRACK_PITCH * index for index, net in enumerate(("VSS", "RS", "Q", "VDD", "SP"))}
ends = []
for index, (name, length) in enumerate(resistors):
    left = index * RESISTOR_PITCH
    cell = canvas.variant("rppd", w="1u", l=f"{length:g}u", b=0)
    canvas.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(left, body_bottom)))
    ends.append((left + 0.5, body_bottom + length + HEAD))
resistor_right = len(resistors) * RESISTOR_PITCH


def to_head_track(x, head, net):
    canvas.box("Metal1", x - VIA_PAD / 2, head - VIA_PAD / 2, x + VIA_PAD / 2, head_tracks[net])
    canvas.via(x, head_tracks[net])


def to_foot_track(x, net):
    canvas.box("Metal1", x - VIA_PAD / 2, foot_tracks[net], x + VIA_PAD / 2, foot + VIA_PAD / 2)
    canvas.via(x, foot_tracks[net])


def join(first, second, at_head):
    (x, head), (x_next, head_next) = ends[first], ends[second]
    y = head if at_head else foot
    canvas.box("Metal1", x - VIA_PAD / 2, y - VIA_PAD / 2, x_next + VIA_PAD / 2, y + VIA_PAD / 2)


# dummies shorted to VSS at both ends, R1 from RS down to VSS
for index, (name, _) in enumerate(resistors):
    if name == "dummy":
        to_head_track(*ends[index], "VSS")
        to_foot_track(ends[index][0], "VSS")
to_head_track(*ends[1], "RS")
to_foot_track(ends[1][0], "VSS")

# RA from Q down to S, RB from S up to VSS, S taken at the joint of their feet
chain = [index for index, (name, _) in enumerate(resistors) if name in ("RA", "RB")]
to_head_track(*ends[chain[0]], "Q")
for position, (first, second) in enumerate(zip(chain, chain[1:])):
    join(first, second, at_head=position % 2 == 1)
to_foot_track(ends[chain[2]][0], "S")
to_head_track(*ends[chain[-1]], "VSS")

# R3 from VDD to SP
chain = [index for index, (name, _) in enumerate(resistors) if name == "R3"]
to_head_track(*ends[chain[0]], "VDD")
for position, (first, second) in enumerate(zip(chain, chain[1:])):
    join(first, second, at_head=position % 2 == 1)
to_head_track(*ends[chain[-1]], "SP")

for net, y in list(foot_tracks.items()) + list(head_tracks.items()):
    to_spine(net, y, resistor_right - RESISTOR_PITCH / 2)
transistors_bottom = max(head_tracks.values()) + 2.0

# VBN diode MN3 and the VCP sink MN4, then the MN10 replica MNC over the divider's tap
n_bias = [dummy("nmosHV", 4, 4),
          mos("nmosHV", 4, 12, 6, "VBN", "VBN", "VSS"),   # MN3
          mos("nmosHV", 4, 4, 2, "VCP", "VBN", "VSS"),    # MN4
          mos("nmosHV", 4, 1, 3, "VCN", "VCN", "S"),      # MNC
          dummy("nmosHV", 4, 1)]

# core pair MN1 (A) : MN2 (B), 1 : 4 in two-finger units, common centroid over five rows
core_a = mos("nmosHV", 10, 2, 2, "NA", "NA", "VSS")
core_b = mos("nmosHV", 10, 2, 2, "VBP", "NA", "RS")
core_dummy = dummy("nmosHV", 10, 2)
CORE = ["BBABBBBABB", "BBBBAABBBB", "ABBBBBBBBA", "BBBBAABBBB", "BBABBBBABB"]
core = [[core_dummy] + [core_a if unit == "A" else core_b for unit in pattern] + [core_dummy] for pattern in CORE]

_, n_right, n_top = block("ptap1", [n_bias] + core, transistors_bottom)

# mirror MP1 (A) and MP2 (B) in an ABBA centre, the VBN source MP3 (C) around it; the VCN source MP4 (F)
# and the p-pair replica's source MP4B (E) mirrored about the next row's centre
mirror_a = mos("pmosHV", 4, 4, 2, "VBP", "VBP", "VDD")
mirror_b = mos("pmosHV", 4, 4, 2, "NA", "VBP", "VDD")
mirror_c = mos("pmosHV", 4, 8, 4, "VBN", "VBP", "VDD")
mirror_e = mos("pmosHV", 4, 4, 2, "Q", "VBP", "VDD")
mirror_f = mos("pmosHV", 4, 4, 2, "VCN", "VBP", "VDD")
mirror_dummy = dummy("pmosHV", 4, 4)
units = {"A": mirror_a, "B": mirror_b, "C": mirror_c, "E": mirror_e, "F": mirror_f}
mirror = [[mirror_dummy] + [units[unit] for unit in pattern] + [mirror_dummy] for pattern in ("CABBAC", "EEEFFEEE")]

# VCP diode MP6 from the drop of R3
vcp = [dummy("pmosHV", 4, 1), mos("pmosHV", 4, 1, 6, "VCP", "VCP", "SP"), dummy("pmosHV", 4, 1)]

p_right, p_top = well("ntap1", "VDD", mirror + [vcp], n_top)

# p-pair replica MP5 in a well of its own on Q, 20 um fingers as the p pair, between dummies
replica = [dummy("pmosHV", 20, 1, "Q"), mos("pmosHV", 20, 1, 15, "VSS", "VSS", "Q"), dummy("pmosHV", 20, 1, "Q")]
q_right, q_top = well("ntap1", "Q", [replica], p_top)

# start-up apart from the core, above a substrate tie of its own: release MNS, injector MNI, pull-up MPS
startup_bottom = q_top + 6.0
startup_n = [mos("nmosHV", 4, 4, 2, "SU", "VBN", "VSS"),     # MNS
             mos("nmosHV", 2, 2, 1, "VBP", "SU", "VSS")]     # MNI
_, s_right, s_top = block("ptap1", [startup_n], startup_bottom)
pull_up = [mos("pmosHV", 0.3, 60, 1, "SU", "VSS", "VDD")]    # MPS
u_right, cell_top = well("ntap1", "VDD", [pull_up], s_top)

# thick oxide over the transistors, none over the resistors
right = max(n_right, p_right, q_right, s_right, u_right)
canvas.box("ThickGateOx", -1.0, transistors_bottom, right + 2.0, cell_top + 1.0)

# spines and labels
channel.draw_spines()
for net in CHANNEL:
    canvas.label("Metal2", net, channel.spines[net], min(channel.reached[net]))

canvas.write(output)
