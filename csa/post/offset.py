import os
from typing import NamedTuple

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


class TestLines(NamedTuple):
    time: np.ndarray
    supply: np.ndarray
    reference: np.ndarray
    output: np.ndarray
    test: np.ndarray
    shunt_on: np.ndarray
    tie_on: np.ndarray
    selects: list


def test_lines(plot):
    """The amplifier's supply, REF, OUT and test node, and its gate lines, from a transient plot."""
    return TestLines(plot.real_vector("time"), report.along(plot, "vdd"), report.along(plot, "ref"),
                     report.along(plot, "out"), report.along(plot, "xdut.test"),
                     report.along(plot, "xdut.sh_on"), report.along(plot, "xdut.tie_on"),
                     [report.along(plot, f"xdut.sel{index}") for index in range(len(TAP_UNITS))])


def selected_alone(lines, index, start, end):
    """Whether tap index alone is selected from start to end, with the tie gates on and the shunt gates off."""
    inside = (lines.time >= start) & (lines.time <= end)
    high = 0.9 * lines.supply[inside]
    low = 0.1 * lines.supply[inside]
    others = [select for other, select in enumerate(lines.selects) if other != index]
    return not (np.any(lines.selects[index][inside] < high) or np.any(lines.tie_on[inside] < high)
                or np.any(lines.shunt_on[inside] > low) or any(np.any(select[inside] > low) for select in others))


def strobe_reading(lines, index, start, end):
    """Offset read as (OUT - REF)/11 from start to end, and the test node's distance from the loaded
    value of tap index, both in mV."""
    mean = {name: measure.window_mean(lines.time, signal, start, end)
            for name, signal in (("output", lines.output - lines.reference), ("test", lines.test),
                                 ("reference", lines.reference), ("supply", lines.supply))}
    node = mean["test"] - expected_test_node(mean["supply"], mean["reference"], TAP_UNITS[index])
    return mean["output"] / NOISE_GAIN * 1e3, node * 1e3


def offset(folder):
    path = os.path.join(folder, "offset.raw")
    lines = test_lines(rawfile.read_one(path, "Transient"))

    figures = []
    nodes = []
    try:
        for index, select in enumerate(lines.selects):
            tap = index + 1
            intervals = measure.positive_intervals(lines.time, select - lines.supply / 2, START)
            if len(intervals) != 1:
                raise measure.MeasurementError(f"tap {tap} is selected {len(intervals)} times, once is expected")
            selected_from, selected_to = intervals[0]
            if selected_to - selected_from < SETTLE + STROBE - EDGE_SKEW:
                raise measure.MeasurementError(
                    f"tap {tap} is selected for {(selected_to - selected_from) * 1e6:.4g} us, "
                    f"less than {(SETTLE + STROBE) * 1e6:g} us of settling and strobe")
            strobe = (selected_to - EDGE_SKEW - STROBE, selected_to - EDGE_SKEW)
            if not selected_alone(lines, index, *strobe):
                raise measure.MeasurementError(f"tap {tap} is not selected alone during its strobe")

            reading, node = strobe_reading(lines, index, *strobe)
            figures.append((f"tap{tap}_mv", reading))
            nodes.append((f"node{tap}_mv", node))
    except measure.MeasurementError as error:
        raise measure.MeasurementError(f"{path}: {error}") from None

    worst = max(abs(value) for _, value in nodes)
    return figures + nodes + [("node_error_mv", worst)]


if __name__ == "__main__":
    report.run("offset", offset)
