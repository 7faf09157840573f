import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import TIE_GAP, TRACK, VIA_PAD, Canvas, Channel  # noqa: E402

canvas = Canvas("csa_summing")

# Metal3 spines in one channel on the left, nearest first, ports named as in the schematic
CHANNEL = ["VSS", "VDD", "VBN", "VBP", "VCN", "VCP", "NP", "NM", "PP", "PM", "GP", "GN",
           "VBS", "FM", "FP", "X1", "Y1", "SM1", "SM2", "VABP", "VABN", "VAFN", "AP2", "AN2", "AF2", "AF3",
           "VABNC", "AC2", "AC3", "XA", "XF"]
PORTS = ["NP", "NM", "PP", "PM", "VBP", "VBN", "VCP", "VCN", "GP", "GN", "VDD", "VSS"]
channel = Channel(canvas, CHANNEL)
mos, dummy, block = channel.mos, channel.dummy, channel.block


def pair_row(pattern, a, b, ends):
    return [ends] + [a if unit == "A" else b for unit in pattern] + [ends]


# n bias stacks, their dummies the size of their neighbours
n_bias = [dummy("nmosHV", 4, 4),
          mos("nmosHV", 4, 4, 2, "VBS", "VBN", "VSS"),        # MNB
          mos("nmosHV", 4, 4, 2, "VABP", "VBN", "VSS"),       # MBP1
          mos("nmosHV", 2, 1, 2, "VABN", "VABN", "AN2"),      # MBN3
          mos("nmosHV", 1.2, 0.5, 1, "AN2", "AN2", "VSS"),    # MBN2
          mos("nmosHV", 2, 1, 2, "VAFN", "VAFN", "AF2"),      # MBF3
          mos("nmosHV", 8, 4, 4, "AF2", "AF2", "AF3"),        # MBF2
          mos("nmosHV", 2, 1, 2, "VABNC", "VABNC", "AC2"),    # MBN4
          mos("nmosHV", 2, 1, 2, "AC2", "AC2", "AC3"),        # MBN6
          mos("nmosHV", 1.2, 0.5, 1, "AC3", "AC3", "VSS"),    # MBN7
          dummy("nmosHV", 1.2, 0.5)]

# mirror MN11 (A) and MN12 (B), twelve two-finger units each, common centroid over four rows
mirror_a = mos("nmosHV", 8, 4, 2, "PM", "Y1", "SM1")
mirror_b = mos("nmosHV", 8, 4, 2, "PP", "Y1", "SM2")
mirror_dummy = dummy("nmosHV", 8, 4)
mirror = [pair_row(pattern, mirror_a, mirror_b, mirror_dummy) for pattern in ("ABBAAB", "BAABBA") * 2]

# n cascodes MN9 (A) and MN10 (B) interdigitated, then MNF and MNA between their cascodes MNFC and MNAC
cascode_a = mos("nmosHV", 4, 1, 2, "Y1", "VCN", "PM")
cascode_b = mos("nmosHV", 4, 1, 2, "GN", "VCN", "PP")
n_cascode = (pair_row("ABBA" * 3, cascode_a, cascode_b, dummy("nmosHV", 4, 1))
             + [dummy("nmosHV", 2, 1),
                mos("nmosHV", 2, 1, 4, "X1", "VABNC", "XF"),  # MNFC
                mos("nmosHV", 2, 1, 4, "XF", "VAFN", "Y1"),   # MNF
                mos("nmosHV", 2, 1, 4, "XA", "VABN", "GN"),   # MNA
                mos("nmosHV", 2, 1, 4, "GP", "VABNC", "XA"),  # MNAC
                dummy("nmosHV", 2, 1)])

n_rows, n_right, n_top = block("ptap1", [n_bias] + mirror + [n_cascode], 0.0)

# degeneration RS1 and RS2 side by side right of the mirror, between dummies shorted to VSS; their feet
# sit on the first mirror row's VSS track and their heads rise to the second row's source tracks
resistor = canvas.variant("rppd", w="2u", l="15u", b=0)
first_heights, second_heights = n_rows[1][1], n_rows[2][1]
foot = first_heights["VSS"]
# the PCell's contact heads lie 0.28 um beyond either end of its 15 um body
bottom = foot + 0.28
head = bottom + 15.28
for index, net in enumerate(("VSS", "SM1", "SM2", "VSS")):
    left = n_right + 4.0 + 3.0 * index
    canvas.top.insert(pya.DCellInstArray(resistor.cell_index(), pya.DTrans(left, bottom)))
    x = left + 1.0
    canvas.via(x, foot)
    if net == "VSS":
        canvas.box("Metal1", x - VIA_PAD / 2, foot, x + VIA_PAD / 2, head)
    else:
        canvas.box("Metal1", x - VIA_PAD / 2, head, x + VIA_PAD / 2, second_heights[net])
        canvas.via(x, second_heights[net])
        canvas.track(second_heights[net], 0.0, x + VIA_PAD / 2, TRACK)
canvas.track(foot, 0.0, x + VIA_PAD / 2, TRACK)

# RBF1 to RBF6, the replica's degeneration, six RS units in series right of them: AF3 enters at the
# first unit's foot, heads and feet are joined in turn on Metal1, and the last foot sits on the VSS track
chain = [n_right + 4.0 + 3.0 * (4 + index) + 1.0 for index in range(6)]
for x in chain:
    canvas.top.insert(pya.DCellInstArray(resistor.cell_index(), pya.DTrans(x - 1.0, bottom)))
for index, (x, x_next) in enumerate(zip(chain, chain[1:])):
    y = head if index % 2 == 0 else foot
    canvas.box("Metal1", x - VIA_PAD / 2, y - VIA_PAD / 2, x_next + VIA_PAD / 2, y + VIA_PAD / 2)
replica = n_rows[0][1]["AF3"]
canvas.track(replica, 0.0, chain[0] + VIA_PAD / 2, TRACK)
canvas.via(chain[0], replica)
canvas.box("Metal1", chain[0] - VIA_PAD / 2, replica, chain[0] + VIA_PAD / 2, foot)
canvas.via(chain[-1], foot)
canvas.track(foot, 0.0, chain[-1] + VIA_PAD / 2, TRACK)

# p cascodes MP9 (A) and MP10 (B) interdigitated, then MPF beside MPA
cascode_a = mos("pmosHV", 4, 1, 2, "X1", "VCP", "FM")
cascode_b = mos("pmosHV", 4, 1, 2, "GP", "VCP", "FP")
p_cascode = (pair_row("ABBA" * 6, cascode_a, cascode_b, dummy("pmosHV", 4, 1))
             + [mos("pmosHV", 4, 1, 4, "Y1", "VABP", "X1"),   # MPF
                mos("pmosHV", 4, 1, 4, "GN", "VABP", "GP"),   # MPA
                dummy("pmosHV", 4, 1)])

# top sources MP7 (A) and MP8 (B), 24 two-finger units each, common centroid over six rows
# around MPB (C), which takes one unit a row
source_a = mos("pmosHV", 4, 4, 2, "FM", "VBS", "VDD")
source_b = mos("pmosHV", 4, 4, 2, "FP", "VBS", "VDD")
source_c = mos("pmosHV", 4, 4, 2, "VBS", "VBS", "VDD")
source_dummy = dummy("pmosHV", 4, 4)
sources = [[source_dummy] + [{"A": source_a, "B": source_b, "C": source_c}[unit] for unit in pattern]
           + [source_dummy] for pattern in ("ABBACABBA", "BAABCBAAB") * 3]

# n-pair loads, MD1 (A) with MD2 (B) and MD3 (C) with MD4 (D), mirrored about the row's centre
load_a = mos("pmosHV", 7, 1.4, 2, "NP", "NP", "VDD")
load_b = mos("pmosHV", 7.105, 1.4, 2, "PM", "NP", "VDD")
load_c = mos("pmosHV", 7, 1.4, 2, "NM", "NM", "VDD")
load_d = mos("pmosHV", 7.105, 1.4, 2, "PP", "NM", "VDD")
load_dummy = dummy("pmosHV", 7, 1.4)
loads = [load_dummy, load_a, load_b, load_b, load_a, load_c, load_d, load_d, load_c, load_dummy]

# p bias stacks
p_bias = [dummy("pmosHV", 3.6, 0.5),
          mos("pmosHV", 3.6, 0.5, 1, "AP2", "AP2", "VDD"),    # MBP2
          mos("pmosHV", 4, 1, 2, "VABP", "VABP", "AP2"),      # MBP3
          mos("pmosHV", 4, 4, 4, "VABN", "VBP", "VDD"),       # MBN1
          mos("pmosHV", 4, 4, 4, "VAFN", "VBP", "VDD"),       # MBF1
          mos("pmosHV", 4, 4, 4, "VABNC", "VBP", "VDD"),      # MBN5
          dummy("pmosHV", 4, 4)]

# one VDD well over every p row and its ties, 3 um above the last substrate tie
well_bottom = n_top + 3.0
_, p_right, p_top = block("ntap1", [p_cascode] + sources + [loads, p_bias], well_bottom + 1.0 - TIE_GAP)
canvas.box("NWell", -1.0, well_bottom, p_right + 1.0, p_top + 1.0)

# thick oxide over each block, none over the resistors
canvas.box("ThickGateOx", -1.0, -1.0, n_right + 1.0, well_bottom - 1.0)
canvas.box("ThickGateOx", -2.0, well_bottom - 1.0, p_right + 2.0, p_top + 2.0)

# spines and ports
channel.draw_spines()
for net in PORTS:
    canvas.label("Metal2", net, channel.spines[net], channel.reached[net][0])

canvas.write(output)
