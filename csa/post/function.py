import os

from csa import measure, rawfile
from csa.post import report

NOMINAL_GAIN = 10.0
SETTLED_FRACTION = 0.25

# constant runs shorter than this share of the record are not taken for plateaus
SHORTEST_PLATEAU = 0.005


def common_mode_gains(folder):
    """Gain and gain error at each shunt common mode of the run's function.raw."""
    path = os.path.join(folder, "function.raw")
    plot = rawfile.read_one(path, "Transient")
    if len(plot) < 2:
        raise rawfile.RawFileError(path, f"transient plot holds {len(plot)} points")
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


def function(folder):
    results = common_mode_gains(folder)
    worst_common_mode, worst_error = measure.worst_entry({result.common_mode: result.error_pct for result in results})
    return [
        ("gain_error_pct", abs(worst_error)),
        ("gain_error_worst_pct", worst_error),
        ("vcm_worst", worst_common_mode),
    ]


if __name__ == "__main__":
    report.run("function", function)
