import os

import numpy as np

from csa import measure, rawfile
from csa.post import report
from csa.post.offset import EDGE_SKEW, START, STROBE, selected_alone, strobe_reading, test_lines

# The tester reads over the strobe's nominal four cycles. The bench then pauses its clock, so the strobe
# and its tap go on until the amplifier has settled, and the last microsecond of the stretched strobe gives
# the DC reading of the same tap. Flatness compares the reading with its own window's last microsecond.
SETTLED = 1e-6
SHORTEST_HOLD = 20e-6


def sequence(folder):
    path = os.path.join(folder, "sequence.raw")
    plot = rawfile.read_one(path, "Transient")
    lines = test_lines(plot)
    logic_supply = report.along(plot, "vddd")
    strobe = report.along(plot, "strobe")

    figures = []
    nodes = {}
    errors = {}
    flatness = {}
    taps = set()
    try:
        pulses = measure.positive_intervals(lines.time, strobe - logic_supply / 2, START)
        if not pulses:
            raise measure.MeasurementError("STROBE never rises")

        opened = measure.positive_intervals(lines.time, lines.supply / 2 - lines.shunt_on, START)
        if not opened:
            raise measure.MeasurementError("the shunt gates never open")
        at_open = np.interp(opened[0][0], lines.time, lines.output)
        supply_at_open = np.interp(opened[0][0], lines.time, lines.supply)
        figures.append(("rail_mv", 1e3 * min(at_open, supply_at_open - at_open)))

        for number, (rise, fall) in enumerate(pulses, start=1):
            start, end = rise + EDGE_SKEW, fall - EDGE_SKEW
            read_end = rise + STROBE - EDGE_SKEW
            if end - read_end < SHORTEST_HOLD:
                raise measure.MeasurementError(
                    f"strobe {number} lasts {(fall - rise) * 1e6:.4g} us, which leaves no hold of "
                    f"{SHORTEST_HOLD * 1e6:.3g} us after its {STROBE * 1e6:.3g} us reading for the DC value")
            chosen = [index for index in range(len(lines.selects)) if selected_alone(lines, index, start, end)]
            if len(chosen) != 1:
                raise measure.MeasurementError(f"strobe {number} does not come with one tap selected alone")
            index = chosen[0]
            taps.add(index)

            reading, node = strobe_reading(lines, index, start, read_end)
            window_end, _ = strobe_reading(lines, index, read_end - SETTLED, read_end)
            settled, _ = strobe_reading(lines, index, end - SETTLED, end)
            figures.append((f"reading{number}_mv", reading))
            figures.append((f"settled{number}_mv", settled))
            nodes[number] = node
            errors[number] = reading - settled
            flatness[number] = reading - window_end
    except measure.MeasurementError as error:
        raise measure.MeasurementError(f"{path}: {error}") from None

    return [("strobes", len(pulses)), ("taps", len(taps))] + figures + [
        ("node_error_mv", abs(measure.worst_entry(nodes)[1])),
        ("reading_error_mv", abs(measure.worst_entry(errors)[1])),
        ("flatness_mv", abs(measure.worst_entry(flatness)[1]))]


if __name__ == "__main__":
    report.run("sequence", sequence)
