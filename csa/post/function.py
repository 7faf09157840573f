import os

from csa import measure, rawfile
from csa.post import report

NOMINAL_GAIN = 10.0
SETTLED_FRACTION = 0.25

# constant runs shorter than this share of the record are not taken for plateaus
SHORTEST_PLATEAU = 0.005


P_PAIR = ("mp1", "mp2")


def read_function(folder):
    path = os.path.join(folder, "function.raw")
    plot = rawfile.read_one(path, "Transient")
    if len(plot) < 2:
        raise rawfile.RawFileError(path, f"transient plot holds {len(plot)} points")
    return path, plot


def common_mode_gains(folder):
    """Gain and gain error at each shunt common mode of the run's function.raw."""
    return plot_gains(*read_function(folder))


def plot_gains(path, plot):
    """Gain and gain error at each shunt common mode of a function plot read from path."""
    time = plot.real_vector("time")
    pins = {name: report.along(plot, name) for name in ("out", "ref", "inp", "inn", "cm_src", "diff_src")}

    try:
        results = measure.difference_gains(
            time, pins["out"], pins["ref"], pins["inp"], pins["inn"], pins["cm_src"], pins["diff_src"],
            nominal_gain=NOMINAL_GAIN, settled_fraction=SETTLED_FRACTION,
            shortest=SHORTEST_PLATEAU * (time[-1] - time[0]))
    except measure.MeasurementError as error:
        raise measure.MeasurementError(f"{path}: {error}") from None
    return results


def low_end_pair_margin(path, plot):
    """Smallest VSD over saturation voltage of the p pair, in mV, on the plateau of the lowest common mode
    and the most negative sense voltage, where the amplifier's inputs sit closest to ground."""
    time = plot.real_vector("time")
    sources = [report.along(plot, name) for name in ("cm_src", "diff_src")]
    try:
        found = measure.plateaus(time, sources, shortest=SHORTEST_PLATEAU * (time[-1] - time[0]))
        if not found:
            raise measure.MeasurementError("no plateau where both sources stay constant")
        low_end = min(found, key=lambda plateau: plateau.levels)
        margins = {device: measure.settled_mean(time, report.along(plot, f"vsd_{device}")
                                                - report.along(plot, f"vdsat_{device}"), low_end, SETTLED_FRACTION)
                   for device in P_PAIR}
    except measure.MeasurementError as error:
        raise measure.MeasurementError(f"{path}: {error}") from None
    return 1e3 * min(margins.values())


def function(folder):
    path, plot = read_function(folder)
    results = plot_gains(path, plot)
    worst_common_mode, worst_error = measure.worst_entry({result.common_mode: result.error_pct for result in results})
    return [
        ("gain_error_pct", abs(worst_error)),
        ("gain_error_worst_pct", worst_error),
        ("vcm_worst", worst_common_mode),
        ("pair_low_mv", low_end_pair_margin(path, plot)),
    ]


if __name__ == "__main__":
    report.run("function", function)
