import argparse
import glob
import os
import sys
from typing import NamedTuple

import numpy as np

from csa import measure, rawfile
from csa.measure import MeasurementError
from csa.post import report
from csa.rawfile import RawFileError

# the openloop rows hold from 0.1 V to VDD - 0.1 V
RAIL_MARGIN = 0.1


class GmSweep(NamedTuple):
    path: str
    vdd: float
    gm_max: float
    gm_min: float
    ratio: float
    vcm_min: float


def gm_sweep(path):
    plot = rawfile.read_one(path, "DC")
    vdd = report.constant(plot, "vdd")
    common_mode = report.along(plot, "vcm")
    gm = report.along(plot, "gm")
    if common_mode.size > 1 and np.all(np.diff(common_mode) < 0):
        common_mode, gm = common_mode[::-1], gm[::-1]
    try:
        common_mode, gm = measure.window(common_mode, gm, RAIL_MARGIN, vdd - RAIL_MARGIN)
        measure.check_refinement(common_mode, gm)
        ratio = measure.max_over_min(gm, "gm")
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None
    vcm_min, gm_min = measure.lowest_entry(dict(zip(common_mode, gm)))
    return GmSweep(path, vdd, gm.max(), gm_min, ratio, vcm_min)


def gm_sweeps(folders):
    sweeps = []
    for folder in folders:
        paths = sorted(glob.glob(os.path.join(folder, "gm_*.raw")))
        if not paths:
            raise MeasurementError(f"{folder} holds no gm_*.raw")
        sweeps += [gm_sweep(path) for path in paths]
    return sweeps


def sweep_figures(folder):
    """The nominal sweep's figures, and the gm ratio of each variant swept beside it."""
    sweeps = {os.path.basename(sweep.path)[len("gm_"):-len(".raw")]: sweep for sweep in gm_sweeps([folder])}
    nominal = sweeps.pop("nominal", None)
    if nominal is None:
        raise MeasurementError(f"{folder} holds no gm_nominal.raw")
    figures = [("gm_ratio", nominal.ratio), ("gm_min_us", nominal.gm_min * 1e6), ("gm_max_us", nominal.gm_max * 1e6),
               ("vcm_gm_min", nominal.vcm_min)]
    return figures + [(f"gm_ratio_{name}", sweep.ratio) for name, sweep in sorted(sweeps.items())]


def table(sweeps):
    width = max(len("raw file"), *(len(sweep.path) for sweep in sweeps))
    lines = [f"{'raw file':<{width}}  vdd_v  gm_max_us  gm_min_us  gm_ratio  vcm_min_v"]
    for sweep in sweeps:
        lines.append(f"{sweep.path:<{width}}  {sweep.vdd:5.3f}  {sweep.gm_max * 1e6:9.3f}  "
                     f"{sweep.gm_min * 1e6:9.3f}  {sweep.ratio:8.5f}  {sweep.vcm_min:9.3f}")
    return "\n".join(lines) + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(
        prog="python3 -m csa.post.gmsweep",
        description="gm ratio max/min over 0.1 V .. VDD - 0.1 V of each gm_*.raw DC sweep in the folders; "
                    "with no --table, the figures of one run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--table", required=True, help="text table to write")
    parser.add_argument("folders", nargs="+", metavar="FOLDER")
    options = parser.parse_args(arguments)
    try:
        text = table(gm_sweeps(options.folders))
        with open(options.table, "w") as stream:
            stream.write(text)
    except (RawFileError, MeasurementError, OSError) as error:
        print(f"gmsweep: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    if any(argument.startswith("--table") or argument in ("-h", "--help") for argument in sys.argv[1:]):
        sys.exit(main(sys.argv[1:]))
    report.run("gmsweep", sweep_figures)
