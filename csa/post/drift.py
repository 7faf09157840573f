import glob
import os
from typing import NamedTuple

import numpy as np

from csa import rawfile
from csa.measure import MeasurementError, worst_entry
from csa.post import report

TEMPERATURES = {-40: "cold", 27: "room", 125: "hot"}
# the shunt's common mode in steps of VDD/32, of which the figures take 0 V, VDD/2 and VDD
STEPS = 32
COMMON_MODES = {"low": 0, "mid": 16, "high": 32}
SENSES = (-0.05, 0.0, 0.05, 0.1)
# shifter outputs, low in normal mode, and their inverted outputs, high
SHIFTER_LINES = ("ladder", "soff", "tie", "sel0", "sel1", "sel2", "sel3")
INVERTED_LINES = ("ladderb", "soffb", "tieb", "selb0", "selb1", "selb2", "selb3")

# every pin comes from a source of its own, so it sits exactly where the sweep put it
PIN_TOLERANCE = 1e-6

# a shifter output farther than this from its rail is a latch that a failed operating point left between the rails
RAIL_TOLERANCE = 0.1

# OUT within the gain error and eleven times the offset of REF + 10 (INP - INN)
OUTPUT_TOLERANCE = 50e-3


class Point(NamedTuple):
    out: float
    ref: float
    inp_current: float
    inn_current: float


def shunt_step(level, supply, where):
    """The shunt's common mode in steps of VDD/32 from 0 V."""
    step = round(level / supply * STEPS)
    if not 0 <= step <= STEPS or abs(level - step * supply / STEPS) > 1e-4:
        raise MeasurementError(f"{where}: the shunt at {level:.6g} V is no step of VDD/{STEPS} from 0 V to VDD "
                               f"at VDD = {supply:.6g} V")
    return step


def read_sweep(path):
    """The points of one temperature's sweep by (temperature, shunt step, sense), each checked, and VDD."""
    plot = rawfile.read_one(path, "DC transfer characteristic")
    temperature = report.constant(plot, "temperature")
    if round(temperature) not in TEMPERATURES or abs(temperature - round(temperature)) > 1e-9:
        raise MeasurementError(f"{path}: the sweep is labelled {temperature:.6g} C, not -40, 27 or 125 C")
    thermometer = report.along(plot, "thermometer")
    if np.any(np.abs(thermometer - temperature) > 1e-6):
        raise MeasurementError(f"{path}: the simulation ran at {thermometer.min():.6g} C to {thermometer.max():.6g} C, "
                               f"the sweep is labelled {temperature:.6g} C, so the sweep is not this temperature's")
    vector = {name: report.along(plot, name) for name in
              ("v-sweep", "inp", "inn", "out", "ref", "vdd", "i(vmeterp)", "i(vmetern)")}
    supply = report.constant(plot, "vdd")
    rail = np.max([report.along(plot, f"xdut.{line}") for line in SHIFTER_LINES]
                  + [vector["vdd"] - report.along(plot, f"xdut.{line}") for line in INVERTED_LINES], axis=0)

    points = {}
    for index in range(len(plot)):
        where = f"{path}, point {index + 1}"
        sense = vector["inp"][index] - vector["inn"][index]
        if abs(sense - vector["v-sweep"][index]) > PIN_TOLERANCE:
            raise MeasurementError(f"{where}: INP - INN is {sense:.6g} V, where the sweep asks for "
                                   f"{vector['v-sweep'][index]:.6g} V")
        known = [value for value in SENSES if abs(sense - value) < PIN_TOLERANCE]
        if not known:
            raise MeasurementError(f"{where}: the sense voltage {sense:.6g} V is none of -50, 0, +50 and +100 mV")
        if rail[index] > RAIL_TOLERANCE:
            raise MeasurementError(f"{where}: a shifter output sits {rail[index] * 1e3:.4g} mV from its rail")
        expected = vector["ref"][index] + 10 * sense
        if abs(vector["out"][index] - expected) > OUTPUT_TOLERANCE:
            raise MeasurementError(f"{where}: OUT sits at {vector['out'][index]:.6g} V, where REF + 10 (INP - INN) is "
                                   f"{expected:.6g} V")
        key = (round(temperature), shunt_step(vector["inn"][index], supply, where), known[0])
        if key in points:
            raise MeasurementError(f"{where}: a second point at shunt step {key[1]}, sense {key[2]:g} V")
        # each ammeter's current flows from its source into the pin
        points[key] = Point(vector["out"][index], vector["ref"][index], vector["i(vmeterp)"][index],
                            vector["i(vmetern)"][index])
    return points, supply


def read_points(folder):
    """Every point of one drift run by (temperature, shunt step, sense), and the supply."""
    points = {}
    supplies = set()
    for path in sorted(glob.glob(os.path.join(folder, "drift_*.raw"))):
        found, supply = read_sweep(path)
        if repeated := sorted(set(found) & set(points)):
            raise MeasurementError(f"{path}: a second sweep at {repeated[0][0]} C")
        points.update(found)
        supplies.add(round(supply, 6))
    if len(supplies) > 1:
        raise MeasurementError(f"{folder}: the sweeps have VDD at {sorted(supplies)}")
    missing = [f"{temperature} C, shunt step {step}, sense {sense:g} V" for temperature in TEMPERATURES
               for step in range(STEPS + 1) for sense in SENSES if (temperature, step, sense) not in points]
    if missing:
        more = f" and {len(missing) - 3} more" if len(missing) > 3 else ""
        raise MeasurementError(f"{folder} lacks the points at {'; '.join(missing[:3])}{more} (drift_*.raw)")
    return points, supplies.pop()


def offset(points, temperature, position):
    """(OUT - REF)/11 with both inputs on one level, in V."""
    point = points[temperature, COMMON_MODES[position], 0.0]
    return (point.out - point.ref) / 11


def gain(points, temperature, position):
    step = COMMON_MODES[position]
    low, high = points[temperature, step, -0.05], points[temperature, step, 0.1]
    return ((high.out - high.ref) - (low.out - low.ref)) / (0.1 - -0.05)


def drifts(points):
    """Offset drift in uV/C and gain drift in ppm/C at each shunt position, from the -40 C and 125 C points."""
    span = 125 - -40
    offset_drift = {position: (offset(points, 125, position) - offset(points, -40, position)) / span * 1e6
                    for position in COMMON_MODES}
    gain_drift = {position: (gain(points, 125, position) - gain(points, -40, position))
                  / gain(points, 27, position) / span * 1e6 for position in COMMON_MODES}
    return offset_drift, gain_drift


def drift(folder):
    points, _ = read_points(folder)
    offset_drift, gain_drift = drifts(points)
    figures = [("offset_drift_uv_per_c", worst_entry(offset_drift)[1]),
               ("gain_drift_ppm_per_c", worst_entry(gain_drift)[1])]
    figures += [(f"offset_drift_{position}_uv_per_c", offset_drift[position]) for position in COMMON_MODES]
    figures += [(f"gain_drift_{position}_ppm_per_c", gain_drift[position]) for position in COMMON_MODES]
    for temperature, name in TEMPERATURES.items():
        figures += [(f"offset_{position}_{name}_uv", offset(points, temperature, position) * 1e6)
                    for position in COMMON_MODES]
    for temperature, name in TEMPERATURES.items():
        for position in COMMON_MODES:
            point = points[temperature, COMMON_MODES[position], 0.0]
            figures += [(f"inp_{position}_{name}_ua", point.inp_current * 1e6),
                        (f"inn_{position}_{name}_ua", point.inn_current * 1e6)]
    return figures


if __name__ == "__main__":
    report.run("drift", drift)
