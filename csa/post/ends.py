import glob
import os

from csa import measure
from csa.measure import MeasurementError
from csa.post import report
from csa.post.openloop import INPUT_TOLERANCE, RAIL_MARGIN, SHUNT_TOLERANCE

# OUT lands within the gain error and 11 times the offset of the level asked for
OUTPUT_TOLERANCE = 20e-3

COMMON_MODES = ("low", "mid", "high")
OUTPUTS = ("low", "high")


def check_operating_point(plot, common_mode, output):
    """The operating point written beside a response must be the one its label asks for."""
    point = {name: report.constant(plot, f"dc_{name}")
             for name in ("ap", "am", "out", "inp", "inn", "ref", "vdd")}
    shunt = (11 * common_mode - output) / 10
    sense = (output - point["ref"]) / 10
    if abs(point["inn"] - shunt) > SHUNT_TOLERANCE:
        raise MeasurementError(f"INN sits at {point['inn']:.6g} V, where vcm = {common_mode:.6g} V and OUT at "
                               f"{output:.6g} V put it at {shunt:.6g} V, so the response is not this point's")
    if abs(point["inp"] - point["inn"] - sense) > SHUNT_TOLERANCE:
        raise MeasurementError(f"INP - INN is {point['inp'] - point['inn']:.6g} V, where OUT at {output:.6g} V "
                               f"asks for {sense:.6g} V")
    for name in ("ap", "am"):
        if abs(point[name] - common_mode) > INPUT_TOLERANCE:
            raise MeasurementError(f"v({name}) is {point[name]:.6g} V at vcm = {common_mode:.6g} V")
    if abs(point["out"] - output) > OUTPUT_TOLERANCE:
        raise MeasurementError(f"OUT sits at {point['out']:.6g} V, {output:.6g} V was asked for")
    return point["vdd"]


def end_point(path):
    """Common mode, output level, supply, DC gain and GBW of one point, its operating point checked."""
    plot = report.read_ac(path)
    common_mode = report.constant(plot, "vcm")
    output = report.constant(plot, "vout")
    try:
        supply = check_operating_point(plot, common_mode, output)
        frequency, response = plot.real_vector("frequency"), plot.vector("a")
        gain_db = measure.dc_gain_db(frequency, response)
        gbw = measure.unity_gain_frequency(frequency, response)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None
    return common_mode, output, supply, gain_db, gbw


def position(value, supply, what):
    """low, mid or high for a level at 0.1 V, VDD/2 or VDD - 0.1 V."""
    targets = {"low": RAIL_MARGIN, "mid": supply / 2, "high": supply - RAIL_MARGIN}
    for name, target in targets.items():
        if abs(value - target) < 1e-4:
            return name
    raise MeasurementError(f"{what} {value:.6g} V is none of 0.1 V, VDD/2 and VDD - 0.1 V at VDD = {supply:.6g} V")


def output_ends(folder):
    paths = sorted(glob.glob(os.path.join(folder, "ends_*.raw")))
    points = {}
    supplies = set()
    for path in paths:
        common_mode, output, supply, gain_db, gbw = end_point(path)
        key = (position(common_mode, supply, f"{path}: vcm"), position(output, supply, f"{path}: OUT"))
        if key[1] == "mid":
            raise MeasurementError(f"{path}: OUT at {output:.6g} V lies at mid-range, not at an end")
        if key in points:
            raise MeasurementError(f"{path}: a second point at vcm {key[0]} and OUT {key[1]}")
        points[key] = (gain_db, gbw)
        supplies.add(round(supply, 6))
    if len(supplies) > 1:
        raise MeasurementError(f"{folder}: the points have VDD at {sorted(supplies)}")
    if missing := [f"vcm {cm} with OUT {out}" for cm in COMMON_MODES for out in OUTPUTS if (cm, out) not in points]:
        raise MeasurementError(f"{folder} lacks the points at {', '.join(missing)} (ends_*.raw)")

    figures = []
    for out in OUTPUTS:
        gains = {cm: points[cm, out][0] for cm in COMMON_MODES}
        gbws = {cm: points[cm, out][1] for cm in COMMON_MODES}
        figures += [(f"gain_out_{out}_db", measure.lowest_entry(gains)[1]),
                    (f"gbw_out_{out}_mhz", measure.lowest_entry(gbws)[1] / 1e6)]
    for cm in COMMON_MODES:
        for out in OUTPUTS:
            figures.append((f"gbw_cm_{cm}_out_{out}_mhz", points[cm, out][1] / 1e6))
    for cm in COMMON_MODES:
        for out in OUTPUTS:
            figures.append((f"gain_cm_{cm}_out_{out}_db", points[cm, out][0]))
    return figures


if __name__ == "__main__":
    report.run("ends", output_ends)
