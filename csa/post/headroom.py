import os

import numpy as np

from csa import rawfile
from csa.measure import MeasurementError
from csa.post import report

# headroom_1.raw holds the amplifier inputs at 0.1 V, headroom_2.raw at VDD - 0.1 V
ENDS = {"low": "headroom_1.raw", "high": "headroom_2.raw"}

PAIRS = ("mp1", "mp2", "mn1", "mn2")
FOLD = ("mp7", "mp8", "mp9", "mp10", "mn9", "mn10", "mn11", "mn12")
# the class-ab control and the cascode that keeps impact ionisation out of it
CONTROL = ("mpa", "mna", "mnac")
OUTPUT = ("mpo", "mno")

# a saturation voltage outside this range is a failed reading, not a device
VDSAT_RANGE = (0.02, 1.5)


def readings(path, devices):
    plot = rawfile.read_one(path, "Operating Point")
    table = {}
    for device in devices:
        vds, vdsat, current = (report.constant(plot, f"{quantity}_{device}") for quantity in ("vds", "vdsat", "id"))
        if not VDSAT_RANGE[0] <= vdsat <= VDSAT_RANGE[1]:
            raise MeasurementError(f"{path}: {device} reads a saturation voltage of {vdsat:.4g} V")
        table[device] = (vds, vdsat, current)
    return table


def headroom(folder):
    margins = {}
    currents = {}
    for end, name in ENDS.items():
        table = readings(os.path.join(folder, name), PAIRS + FOLD + CONTROL + OUTPUT)
        for device in PAIRS + FOLD + CONTROL:
            vds, vdsat, _ = table[device]
            margins[end, device] = vds - vdsat
        for device in OUTPUT:
            currents[end, device] = table[device][2]

    pair = min(margins[end, device] for end in ENDS for device in PAIRS)
    fold = min(margins[end, device] for end in ENDS for device in FOLD)
    control = min(margins[end, device] for end in ENDS for device in CONTROL)
    quiescent = [min(currents[end, device] for device in OUTPUT) for end in ENDS]
    largest = [max(currents[end, device] for device in OUTPUT) for end in ENDS]
    if min(quiescent) <= 0:
        raise MeasurementError(f"{folder}: an output device carries no current")
    return [
        ("margin_mv", 1e3 * min(pair, fold)),
        ("pair_mv", 1e3 * pair),
        ("fold_mv", 1e3 * fold),
        ("control_mv", 1e3 * control),
        ("iq_min_ua", 1e6 * float(np.min(quiescent))),
        ("iq_max_ua", 1e6 * float(np.max(largest))),
    ]


if __name__ == "__main__":
    report.run("headroom", headroom)
