import os

from csa import measure, rawfile
from csa.post import report

# a gate half counts as conducting once its gate is this far from the off rail
GATE_DRIVE_V = 0.5

# the supply is up and every latch has settled
START = 2e-6

SWITCHINGS = 2


def conduction(plot, time, on, on_bar):
    """Positive while either half of a gate pair conducts."""
    margin = measure.conduction_margin(report.along(plot, "vdd"), report.along(plot, on), report.along(plot, on_bar),
                                       GATE_DRIVE_V)
    return measure.positive_intervals(time, margin, START)


def abort(folder):
    path = os.path.join(folder, "abort.raw")
    plot = rawfile.read_one(path, "Transient")
    time = plot.real_vector("time")

    try:
        shunt = conduction(plot, time, "xdut.sh_on", "xdut.sh_onb")
        tie = conduction(plot, time, "xdut.tie_on", "xdut.tie_onb")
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
