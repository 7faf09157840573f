import math
import os
import sys

import numpy as np

from csa import rawfile
from csa.measure import MeasurementError
from csa.rawfile import RawFileError


def signoff_folder(arguments):
    if len(arguments) > 1:
        raise MeasurementError("takes at most one argument, the run folder (default $SIGNOFF_DIR)")
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set and no run folder was given")
    if not os.path.isdir(folder):
        raise MeasurementError(f"run folder {folder} does not exist")
    return folder


def read_ac(path):
    plot = rawfile.read_one(path, "AC")
    if not plot.is_complex:
        raise RawFileError(path, f"AC plot '{plot.name}' holds real data, complex is expected")
    return plot


def constant(plot, name, tolerance=1e-6):
    """The value of a vector that the deck holds constant, such as a scalar made by let."""
    values = plot.real_vector(name)
    if values.size == 0:
        raise RawFileError(plot.path, f"vector '{name}' is empty")
    if values.max() - values.min() > tolerance:
        raise RawFileError(plot.path, f"vector '{name}' changes along the plot ({values.min():.6g} .. {values.max():.6g})")
    return float(values[0])


def along(plot, name):
    """A real vector over the whole plot; a scalar made by let stands for a constant."""
    values = plot.real_vector(name)
    if values.size == 1:
        return np.full(len(plot), values[0])
    if values.size != len(plot):
        raise RawFileError(plot.path, f"vector '{name}' holds {values.size} of the plot's {len(plot)} points")
    return values


def format_figures(figures):
    lines = []
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasurementError(f"figure {name} came out as {value}")
        lines.append(f"{name} = {value:.8g}")
    return lines


def run(name, measure):
    """Print `figure = number` lines, or the reason for failing on stderr with exit status 1."""
    try:
        lines = format_figures(measure(signoff_folder(sys.argv[1:])))
    except (RawFileError, MeasurementError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
    print("\n".join(lines))
