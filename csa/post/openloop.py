import glob
import os

import numpy as np

from csa import measure
from csa.measure import MeasurementError
from csa.post import report


# the shunt source is set exactly, and a stale point is at least one 5 mV step of amplifier common mode away
SHUNT_TOLERANCE = 0.5e-3

# the network's gates move the inputs a few mV from the label, a failed servo moves them far more
INPUT_TOLERANCE = 20e-3

# the output range
RAIL_MARGIN = 0.1


def check_operating_point(plot, common_mode):
    """The operating point written beside a response must be the one its label asks for."""
    point = {name: report.constant(plot, f"dc_{name}") for name in ("ap", "am", "out", "shunt", "ref", "vdd")}
    shunt = (11 * common_mode - point["ref"]) / 10
    if abs(point["shunt"] - shunt) > SHUNT_TOLERANCE:
        raise MeasurementError(f"the shunt sits at {point['shunt']:.6g} V, where vcm = {common_mode:.6g} V puts it at "
                               f"{shunt:.6g} V, so the response is not this point's")
    for name in ("ap", "am"):
        if abs(point[name] - common_mode) > INPUT_TOLERANCE:
            raise MeasurementError(f"v({name}) is {point[name]:.6g} V at vcm = {common_mode:.6g} V")
    if not RAIL_MARGIN <= point["out"] <= point["vdd"] - RAIL_MARGIN:
        raise MeasurementError(f"OUT sits at {point['out']:.6g} V with VDD at {point['vdd']:.6g} V")


def open_loop_response(path):
    """Common mode, frequency and response of one open-loop point, its operating point checked."""
    plot = report.read_ac(path)
    common_mode = report.constant(plot, "vcm")
    try:
        check_operating_point(plot, common_mode)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None
    return common_mode, plot.real_vector("frequency"), plot.vector("a")


def open_loop_gbw(path):
    common_mode, frequency, response = open_loop_response(path)
    try:
        return common_mode, measure.unity_gain_frequency(frequency, response)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None


def open_loop_point(path):
    common_mode, frequency, response = open_loop_response(path)
    try:
        gbw = measure.unity_gain_frequency(frequency, response)
        gain_db = measure.dc_gain_db(frequency, response)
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
