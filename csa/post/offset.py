import os

import numpy as np

from csa import measure, rawfile
from csa.post import report

NOISE_GAIN = 11.0
TAP_UNITS = (1, 11, 21, 31)
LADDER_UNITS = 32
SETTLE = 16e-6
STROBE = 4e-6

# the select edges reach the gates through a buffer and a shifter, a few ns apart
EDGE_SKEW = 50e-9

# the supply is up and every latch has settled
START = 2e-6

# nominal resistances at tt: ladder unit, its enable switches, one tap gate, and the network's load
# on the test node, two R1 of 10 kohm into amplifier inputs at (10 T + REF)/11
UNIT = 997.0
TOP_SWITCH = 117.0
BOTTOM_SWITCH = 21.0
TAP_GATE = 66.0
LOAD = 55e3


def expected_test_node(supply, reference, units):
    """Loaded voltage of the test node with the tap of the given units selected."""
    below = units * UNIT + BOTTOM_SWITCH
    above = (LADDER_UNITS - units) * UNIT + TOP_SWITCH
    open_circuit = supply * below / (below + above)
    source = below * above / (below + above) + TAP_GATE
    return reference + (open_circuit - reference) * LOAD / (LOAD + source)


def offset(folder):
    path = os.path.join(folder, "offset.raw")
    plot = rawfile.read_one(path, "Transient")
    time = plot.real_vector("time")
    supply = report.along(plot, "vdd")
    reference = report.along(plot, "ref")
    output = report.along(plot, "out")
    test = report.along(plot, "xdut.test")
    shunt_on = report.along(plot, "xdut.sh_on")
    tie_on = report.along(plot, "xdut.tie_on")
    selects = [report.along(plot, f"xdut.sel{index}") for index in range(len(TAP_UNITS))]

    figures = []
    nodes = []
    try:
        for index, units in enumerate(TAP_UNITS):
            tap = index + 1
            intervals = measure.positive_intervals(time, selects[index] - supply / 2, START)
            if len(intervals) != 1:
                raise measure.MeasurementError(f"tap {tap} is selected {len(intervals)} times, once is expected")
            selected_from, selected_to = intervals[0]
            if selected_to - selected_from < SETTLE + STROBE - EDGE_SKEW:
                raise measure.MeasurementError(
                    f"tap {tap} is selected for {(selected_to - selected_from) * 1e6:.4g} us, "
                    f"less than {(SETTLE + STROBE) * 1e6:g} us of settling and strobe")
            strobe = (selected_to - EDGE_SKEW - STROBE, selected_to - EDGE_SKEW)
            inside = (time >= strobe[0]) & (time <= strobe[1])

            # the strobe counts only with its own tap and the tie gates on, the shunt gates off
            high = 0.9 * supply[inside]
            low = 0.1 * supply[inside]
            others = [select for other, select in enumerate(selects) if other != index]
            if (np.any(selects[index][inside] < high) or np.any(tie_on[inside] < high)
                    or np.any(shunt_on[inside] > low) or any(np.any(select[inside] > low) for select in others)):
                raise measure.MeasurementError(f"tap {tap} is not selected alone during its strobe")

            mean = {name: measure.window_mean(time, signal, *strobe)
                    for name, signal in (("output", output - reference), ("test", test),
                                         ("reference", reference), ("supply", supply))}
            node = mean["test"] - expected_test_node(mean["supply"], mean["reference"], units)
            figures.append((f"tap{tap}_mv", mean["output"] / NOISE_GAIN * 1e3))
            nodes.append((f"node{tap}_mv", node * 1e3))
    except measure.MeasurementError as error:
        raise measure.MeasurementError(f"{path}: {error}") from None

    worst = max(abs(value) for _, value in nodes)
    return figures + nodes + [("node_error_mv", worst)]


if __name__ == "__main__":
    report.run("offset", offset)
