import os

import numpy as np

from csa import measure, rawfile
from csa.post import report

# a gate conducts above this current with the whole supply across it
CONDUCTING_A = 1e-6
FLOOR_A = 1e-30

# the supply is up and every latch has settled
START = 2e-6

SWITCHINGS = 2


def conduction(plot, time, current):
    """Intervals where a gate's copies carry more than CONDUCTING_A. The edges are interpolated on the
    current's logarithm, which is near linear in time through the threshold region."""
    margin = np.log10(np.maximum(report.along(plot, current), FLOOR_A) / CONDUCTING_A)
    return measure.positive_intervals(time, margin, START)


def abort(folder):
    path = os.path.join(folder, "abort.raw")
    plot = rawfile.read_one(path, "Transient")
    time = plot.real_vector("time")

    try:
        shunt = conduction(plot, time, "i_shunt")
        tie = conduction(plot, time, "i_tie")
        for name, intervals in (("shunt", shunt), ("tie", tie)):
            if len(intervals) < SWITCHINGS:
                raise measure.MeasurementError(
                    f"the {name} gates conduct in {len(intervals)} intervals, the run must switch them {SWITCHINGS} times")
        overlap, gap = measure.overlap_and_gap(shunt, tie)
    except measure.MeasurementError as error:
        raise measure.MeasurementError(f"{path}: {error}") from None

    return [("overlap_ns", overlap * 1e9), ("gap_ns", gap * 1e9)]


if __name__ == "__main__":
    report.run("abort", abort)
