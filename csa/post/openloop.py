import glob
import os

import numpy as np

from csa import measure
from csa.measure import MeasurementError
from csa.post import report


def open_loop_point(path):
    plot = report.read_ac(path)
    frequency = plot.real_vector("frequency")
    common_mode = report.constant(plot, "vcm")
    try:
        gbw = measure.unity_gain_frequency(frequency, plot.vector("a"))
        gain_db = measure.dc_gain_db(frequency, plot.vector("a"))
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None
    return common_mode, gain_db, gbw


def merge_repeats(points):
    """One point per common mode; a common mode simulated twice must give the same figures."""
    merged = []
    for point in sorted(points):
        if merged and abs(point[0] - merged[-1][0]) < 1e-4:
            kept = merged[-1]
            if abs(point[1] - kept[1]) > 0.01 or abs(point[2] / kept[2] - 1) > 1e-3:
                raise MeasurementError(f"two runs at vcm = {point[0]:.4g} V disagree")
            continue
        merged.append(point)
    return merged


def open_loop(folder):
    paths = sorted(glob.glob(os.path.join(folder, "ol_*.raw")))
    points = merge_repeats([open_loop_point(path) for path in paths])
    if len(points) < 3:
        raise MeasurementError(f"{folder} holds {len(points)} common-mode points in ol_*.raw, three or more are needed")
    common_mode, gain_db, gbw = (np.array(column) for column in zip(*points))

    try:
        measure.check_refinement(common_mode, gbw)
    except MeasurementError as error:
        raise MeasurementError(f"{folder}: GBW against vcm: {error}") from None

    lowest_at, lowest = measure.lowest_entry(dict(zip(common_mode, gbw)))
    return [
        ("gain_min_db", gain_db.min()),
        ("gbw_min_mhz", lowest / 1e6),
        ("gbw_max_mhz", gbw.max() / 1e6),
        ("gbw_ratio", measure.gbw_ratio(gbw)),
        ("vcm_gbw_min", lowest_at),
    ]


if __name__ == "__main__":
    report.run("openloop", open_loop)
