import argparse
import glob
import os
import re
import sys
from typing import NamedTuple

import numpy as np

from csa.measure import MeasurementError
from csa.post import drift
from csa.rawfile import RawFileError

# each sign-off corner by the process run and the temperature that stand for it
CORNERS = {"tt": ("tt", 27), "ss_cold": ("ss_2v7", -40), "ss_hot": ("ss_2v7", 125), "ff_hot": ("ff_3v6", 125)}
PROCESSES = {"tt": "tt at 3.3 V", "ss_2v7": "ss at 2.7 V, wcs passives", "ff_3v6": "ff at 3.6 V, bcs passives"}
SHUNTS = {"low": "0 V", "mid": "VDD/2", "high": "VDD"}
# the input current's table, in steps of VDD/32
CURRENT_STEPS = {0: "0 V", 8: "VDD/4", 16: "VDD/2", 24: "3VDD/4", 32: "VDD"}
SENSES = {0.0: "0 V", -0.05: "−50 mV", 0.1: "+100 mV"}


class Run(NamedTuple):
    name: str
    points: dict
    failure: str


def read_run(folder, name):
    """The points of one run folder, or the reason it gave none."""
    if not os.path.isdir(folder):
        return Run(name, None, "no run folder, the simulation did not start")
    try:
        points, _ = drift.read_points(folder)
    except (MeasurementError, RawFileError, OSError) as error:
        return Run(name, None, str(error))
    return Run(name, points, None)


def bench_folder(out):
    folder = os.path.join(out, "spec", "drift")
    if not os.path.isdir(folder):
        raise MeasurementError(f"{out} holds no drift runs ({folder} is missing)")
    return folder


def read_samples(out, count):
    """Samples 1 .. count of the mismatch run at tt; a sample beyond count fails."""
    folder = bench_folder(out)
    found = [int(match[1]) for path in glob.glob(os.path.join(folder, "tt_sample_*"))
             if (match := re.fullmatch(r"tt_sample_(\d+)", os.path.basename(path)))]
    if extra := sorted(index for index in found if not 1 <= index <= count):
        raise MeasurementError(f"{folder} has runs beyond {count} samples (sample {extra[0]})")
    return [read_run(os.path.join(folder, f"tt_sample_{index}"), f"sample {index}") for index in range(1, count + 1)]


def read_processes(out):
    folder = bench_folder(out)
    return {name: read_run(os.path.join(folder, name), name) for name in PROCESSES}


def number(value, digits=3):
    if value is None:
        return "failed"
    if not np.isfinite(value):
        raise MeasurementError("a value is not a finite number")
    return f"{value:.{digits}g}".replace("-", "−")


def list_table(widths, heading, rows):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [heading] + rows:
        if len(row) != len(widths):
            raise MeasurementError(f"a table row has {len(row)} cells, {len(widths)} expected")
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def current(run, temperature, step, sense, pin):
    if run.points is None:
        return None
    point = run.points[temperature, step, sense]
    return (point.inp_current if pin == "inp" else point.inn_current) * 1e6


def sample_statistics(samples):
    """Mean, sigma and largest magnitude of the offset drift at each shunt position over the samples that ran."""
    good = [drift.drifts(sample.points)[0] for sample in samples if sample.points]
    if len(good) < 2:
        raise MeasurementError(f"{len(good)} of {len(samples)} samples ran, a sigma needs two or more")
    statistics = {}
    for position in drift.COMMON_MODES:
        values = np.array([entry[position] for entry in good])
        statistics[position] = (values.mean(), values.std(ddof=1), np.abs(values).max())
    return statistics, len(good)


def summary(samples, runs):
    nominal = runs["tt"]
    lines = []
    for position in ("low", "high"):
        step = drift.COMMON_MODES[position]
        currents = [current(runs[process], temperature, step, 0.0, pin)
                    for process, temperature in CORNERS.values() for pin in ("inp", "inn")]
        known = [value for value in currents if value is not None]
        typical = current(nominal, 27, step, 0.0, "inp")
        incomplete = "" if len(known) == len(currents) else ", some corners failed"
        lines.append(["Input current, INP or INN", f"shunt at {SHUNTS[position]}, no sense voltage, four corners"
                      f"{incomplete}", number(min(known)) if known else "failed", number(typical),
                      number(max(known)) if known else "failed", "µA"])

    statistics, count = sample_statistics(samples)
    sigma = max(statistics[position][1] for position in drift.COMMON_MODES)
    largest = max(statistics[position][2] for position in drift.COMMON_MODES)
    where = (f"{count} of {len(samples)} samples at tt and 3.3 V, −40 °C to 125 °C, largest over the shunt at "
             "0 V, VDD/2 and VDD")
    lines.append(["Offset drift, sigma", where, "", number(sigma), "", "µV/°C"])
    lines.append(["Offset drift, largest sample", where, "", "", number(largest), "µV/°C"])

    gains = [value for run in runs.values() if run.points for value in drift.drifts(run.points)[1].values()]
    typical = drift.drifts(nominal.points)[1]["mid"] if nominal.points else None
    failed = [name for name, run in runs.items() if run.points is None]
    conditions = ("−40 °C to 125 °C, shunt at 0 V, VDD/2 and VDD, tt at 3.3 V, ss at 2.7 V and ff at 3.6 V"
                  + (f", {', '.join(failed)} failed" if failed else ""))
    lines.append(["Gain drift", conditions, number(min(gains)) if gains else "failed", number(typical),
                  number(max(gains)) if gains else "failed", "ppm/°C"])
    return list_table((22, 40, 8, 8, 8, 10), ["Parameter", "Conditions", "Min", "Typ", "Max", "Unit"], lines)


def current_table(runs):
    rows = []
    for corner, (process, temperature) in CORNERS.items():
        run = runs[process]
        for step, label in CURRENT_STEPS.items():
            cells = [number(current(run, temperature, step, sense, pin))
                     for sense in SENSES for pin in ("inp", "inn")]
            rows.append([corner, label] + cells)
    heading = ["Corner", "Shunt"] + [f"{pin}, sense {label}" for label in SENSES.values() for pin in ("INP", "INN")]
    return list_table((10, 10) + (10,) * 6, heading, rows)


def offset_table(nominal, samples):
    statistics, _ = sample_statistics(samples)
    nominal_drift = drift.drifts(nominal.points)[0] if nominal.points else {}
    rows = []
    for position in drift.COMMON_MODES:
        mean, sigma, largest = statistics[position]
        rows.append([SHUNTS[position], number(nominal_drift.get(position)), number(mean), number(sigma),
                     number(largest)])
    return list_table((16, 16, 16, 16, 16), ["Shunt", "Nominal", "Mean", "Sigma", "Largest magnitude"], rows)


def gain_table(runs):
    rows = []
    for name, run in runs.items():
        for position in drift.COMMON_MODES:
            if run.points is None:
                rows.append([PROCESSES[name], SHUNTS[position]] + ["failed"] * 4)
                continue
            gains = [drift.gain(run.points, temperature, position) for temperature in drift.TEMPERATURES]
            rows.append([PROCESSES[name], SHUNTS[position]] + [f"{value:.5f}" for value in gains]
                        + [number(drift.drifts(run.points)[1][position])])
    heading = ["Process and supply", "Shunt", "Gain at −40 °C", "Gain at 27 °C", "Gain at 125 °C", "Drift (ppm/°C)"]
    return list_table((26, 10, 14, 14, 14, 14), heading, rows)


def failures(samples, runs):
    failed = [run for run in [*runs.values(), *samples] if run.points is None]
    if not failed:
        return ["Every run gave its points."]
    return ["Runs that gave no points:", ""] + [f"- {run.name}: {run.failure}" for run in failed]


def document(samples, runs, command):
    text = [f".. Generated by {command} (signoff sim of benches/drift.toml, csa.drift) from the schematic netlists; "
            "do not edit.", "", f"From {command}, on the schematic netlists.", ""]
    text += summary(samples, runs)
    text += ["Current into each input pin in µA, positive into the pin, with the shunt's common mode on INN and the "
             "sense voltage between INP and INN. ss_cold and ss_hot are the ss run at 2.7 V at −40 °C and 125 °C, "
             "ff_hot the ff run at 3.6 V at 125 °C.", ""]
    text += current_table(runs)
    text += [f"Offset drift in µV/°C over {len(samples)} mismatch samples at tt and 3.3 V, the offset (OUT − REF)/11 "
             "with both inputs on the shunt's common mode, from the points at −40 °C and 125 °C. Each sample keeps "
             "its one draw at the three temperatures.", ""]
    text += offset_table(runs["tt"], samples)
    text += ["Gain (OUT − REF)/(INP − INN) between sense voltages of −50 mV and +100 mV, and its drift in ppm/°C "
             "from the points at −40 °C and 125 °C against the gain at 27 °C, without mismatch.", ""]
    text += gain_table(runs)
    text += failures(samples, runs)
    return "\n".join(line.rstrip() for line in text) + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m csa.drift",
                                     description="input current, offset drift and gain drift from the drift runs")
    parser.add_argument("--command", required=True, help="what made the runs, as the table names it")
    parser.add_argument("--samples", required=True, nargs=2, metavar=("FOLDER", "COUNT"),
                        help="the signoff sim folder of the mismatch run at tt, and its sample count")
    parser.add_argument("--processes", required=True, metavar="FOLDER",
                        help="the signoff sim folder of the runs without mismatch at tt, ss and ff")
    parser.add_argument("output")
    options = parser.parse_args(arguments)
    try:
        count = int(options.samples[1])
        samples = read_samples(options.samples[0], count)
        text = document(samples, read_processes(options.processes), options.command)
    except (MeasurementError, ValueError) as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1
    with open(options.output, "w") as stream:
        stream.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
