import argparse
import glob
import os
import re
import sys
from typing import NamedTuple

import numpy as np

from csa import rows as limits
from csa.measure import MeasurementError

FIGURE_LINE = re.compile(r"(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf)")
TAP_FIGURES = ("tap1_mv", "tap2_mv", "tap3_mv", "tap4_mv")
OPENLOOP_FIGURES = ("gain_min_db", "gbw_min_mhz", "gbw_ratio")


class Sample(NamedTuple):
    index: int
    figures: dict
    failure: str


def read_sample(folder, index, expected):
    """Figures that a post printed for one sample, or the reason the sample gave none."""
    path = os.path.join(folder, "post.log")
    if not os.path.isfile(path):
        return Sample(index, None, "no post.log, the simulation failed")
    with open(path) as stream:
        lines = [line.strip() for line in stream if line.strip()]
    figures = {}
    for line in lines:
        match = FIGURE_LINE.fullmatch(line)
        if not match:
            return Sample(index, None, line)
        figures[match.group(1)] = float(match.group(2))
    if absent := [name for name in expected if name not in figures]:
        return Sample(index, None, f"post.log lacks {', '.join(absent)}")
    return Sample(index, figures, None)


def read_samples(folder, bench, count, expected):
    """Every sample 1 .. count of one signoff sim --samples run; a sample folder that is missing fails."""
    found = {}
    for path in glob.glob(os.path.join(folder, "spec", bench, "*_sample_*")):
        match = re.fullmatch(r".*_sample_(\d+)", os.path.basename(path))
        if match:
            found[int(match.group(1))] = path
    if missing := sorted(set(range(1, count + 1)) - set(found)):
        raise MeasurementError(f"{folder}: bench {bench} has no run of sample {', '.join(map(str, missing[:10]))}"
                               f"{' and more' if len(missing) > 10 else ''} of {count}")
    if extra := sorted(set(found) - set(range(1, count + 1))):
        raise MeasurementError(f"{folder}: bench {bench} has runs beyond {count} samples ({extra[0]} ...)")
    return [read_sample(found[index], index, expected) for index in range(1, count + 1)]


def sample_sigma(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise MeasurementError(f"a sigma needs two samples or more, {values.size} given")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a sample value is not finite")
    return float(values.mean()), float(values.std(ddof=1))


def offset_lines(samples, rows):
    taps = {row.figure_name: row for row in rows if row.bench == "offset" and row.statistic}
    if sorted(taps) != sorted(TAP_FIGURES):
        raise MeasurementError(f"the configuration's sigma rows of bench offset cover {sorted(taps)}")
    good = [sample for sample in samples if sample.figures]
    heading = ("row", "samples", "failed", "mean_mv", "sigma_mv", "limit", "verdict")
    lines = [heading]
    for figure in TAP_FIGURES:
        row = taps[figure]
        if row.statistic != "sigma":
            raise MeasurementError(f"row {row.name} takes the {row.statistic}, only sigma is computed here")
        mean, sigma = sample_sigma([sample.figures[figure] for sample in good])
        if len(good) < len(samples):
            verdict = f"INCOMPLETE, {len(samples) - len(good)} samples failed"
        else:
            verdict = "met" if row.holds(sigma, sigma) else "MISSED"
        lines.append((row.name, str(len(samples)), str(len(samples) - len(good)), f"{mean:.4f}", f"{sigma:.4f}",
                      f"sigma {row.limit}", verdict))
    return lines


def openloop_lines(samples, rows):
    held = [row for row in rows if row.bench == "openloop" and not row.stretch and row.figure_name in OPENLOOP_FIGURES]
    if {row.figure_name for row in held} != set(OPENLOOP_FIGURES):
        raise MeasurementError(f"the configuration's rows of bench openloop cover {[row.name for row in held]}")
    heading = ("sample",) + OPENLOOP_FIGURES + ("verdict",)
    lines = [heading]
    for sample in samples:
        if sample.figures is None:
            lines.append((str(sample.index),) + ("-",) * len(OPENLOOP_FIGURES) + (f"FAILED: {sample.failure}",))
            continue
        broken = [row for row in held if not row.holds(sample.figures[row.figure_name], sample.figures[row.figure_name])]
        verdict = "MISSED " + ", ".join(f"{row.name} ({row.limit})" for row in broken) if broken else "met"
        lines.append((str(sample.index),) + tuple(f"{sample.figures[name]:.6g}" for name in OPENLOOP_FIGURES)
                     + (verdict,))
    return lines


def ratio_margin(nominal, samples, rows):
    """The GBW ratio at nominal plus three sigma of the samples, against the gbw_ratio row."""
    row = next((row for row in rows if row.bench == "openloop" and not row.stretch and row.figure_name == "gbw_ratio"),
               None)
    if row is None:
        raise MeasurementError("the configuration has no binding row on openloop.gbw_ratio")
    if nominal.figures is None:
        raise MeasurementError(f"the nominal open-loop run gave no figures: {nominal.failure}")
    values = [sample.figures["gbw_ratio"] for sample in samples if sample.figures is not None]
    mean, sigma = sample_sigma(values)
    bound = nominal.figures["gbw_ratio"] + 3 * sigma
    verdict = "met" if row.holds(bound, bound) else "MISSED"
    return (("nominal", "mean", "sigma", "nominal + 3 sigma", "limit", "verdict"),
            (f"{nominal.figures['gbw_ratio']:.4f}", f"{mean:.4f}", f"{sigma:.4f}", f"{bound:.4f}", row.limit, verdict))


def columns(lines):
    widths = [max(len(line[column]) for line in lines) for column in range(len(lines[0]) - 1)]
    return ["  ".join(field.ljust(width) for field, width in zip(line, widths)) + "  " + line[-1] for line in lines]


def failures(lines):
    return [line for line in lines[1:] if line[-1] != "met"]


def table(offset, openloops, offset_count, command, extracted):
    """openloops: (corner, lines, margin) of each open-loop run; offset is None where it was not run."""
    source = (f"{', '.join(extracted)} from their extracted layouts, every other cell from its schematic"
              if extracted else "every cell from its schematic")
    text = [f"Generated by {command} (signoff sim --samples, csa.post.mismatch); do not edit.",
            f"Mismatch runs with the fixed seeds of signoff sim, the open loop with {source}, the offset on the "
            "schematic.",
            "Offset is (OUT - REF)/11 with both inputs on a tap, and sigma is the sample standard deviation.",
            ""]
    if offset is None:
        text += ["Offset at tt: not run in this run (OFFSET_SAMPLES=0)."]
    else:
        text += [f"Offset at tt, {offset_count} samples", ""] + columns(offset)
    missed = 0
    for corner, lines, margin in openloops:
        text += ["", f"Open loop at {corner}, {len(lines) - 1} samples, each held to the binding rows", ""]
        text += columns(lines)
        text += ["", f"GBW ratio at {corner}, the nominal run's figure plus three sigma of the samples", ""]
        text += columns(margin)
        missed += len(failures(lines)) + len(failures(margin))
    offset_missed = "no" if offset is None else len(failures(offset))
    text += ["", f"{offset_missed} offset rows and {missed} open-loop samples or margins missed or failed."]
    return "\n".join(text) + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m csa.post.mismatch",
                                     description="offset sigma and open-loop samples of mismatch runs against their rows")
    parser.add_argument("--config", required=True, help="configuration whose rows judge the figures")
    parser.add_argument("--root", default=".", help="folder that the configuration's paths start from")
    parser.add_argument("--command", default="make mismatch", help="command named in the table's first line")
    parser.add_argument("--offset", nargs=2, metavar=("FOLDER", "SAMPLES"),
                        help="the offset run; left out, or with 0 samples, the table says it was not run")
    parser.add_argument("--openloop", nargs=3, required=True, action="append", metavar=("CORNER", "FOLDER", "SAMPLES"),
                        help="one open-loop run, given once for each corner")
    parser.add_argument("--schematic", action="store_true", help="the runs used signoff sim --schematic")
    parser.add_argument("table", help="text table to write")
    options = parser.parse_args(arguments)
    try:
        rows = limits.read_rows(options.config, options.root)
        offset, offset_count = None, 0
        if options.offset and int(options.offset[1]) > 0:
            offset_folder, offset_count = options.offset[0], int(options.offset[1])
            offset = offset_lines(read_samples(offset_folder, "offset", offset_count, TAP_FIGURES), rows)
        openloops = []
        for corner, folder, count in options.openloop:
            samples = read_samples(folder, "openloop", int(count), OPENLOOP_FIGURES)
            nominal = read_sample(os.path.join(folder, "spec", "openloop", corner), 0, OPENLOOP_FIGURES)
            openloops.append((corner, openloop_lines(samples, rows), ratio_margin(nominal, samples, rows)))
        extracted = [] if options.schematic else limits.extracted_cells(options.config, options.root)
        text = table(offset, openloops, offset_count, options.command, extracted)
        with open(options.table, "w") as stream:
            stream.write(text)
    except (MeasurementError, OSError, ValueError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    missed = (failures(offset) if offset is not None else []) + \
        [(corner,) + line for corner, lines, margin in openloops for line in failures(lines) + failures(margin)]
    for line in missed:
        print(f"mismatch: {' '.join(line)}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
