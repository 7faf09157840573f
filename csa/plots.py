import argparse
import glob
import os
import re
import sys
from typing import NamedTuple

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from csa import measure, model, rawfile, rows
from csa.measure import MeasurementError
from csa.post import function, mismatch, offset, openloop, report, stability, startup
from csa.rawfile import RawFileError

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:orange", "ff_hot": "tab:red"}

# 640 x 420 pixels
SIZE = (6.4, 4.2)
DPI = 100

POSITION_LABELS = {"low": "0.1 V", "mid": "VDD/2", "high": "VDD − 0.1 V"}
NOISE_SPAN = (10.0, 1e6)
STARTUP_LINES = {"core": "core resistor drop", "vbp": "VDD − VBP", "vbn": "VBN", "vcp": "VDD − VCP", "vcn": "VCN"}
STARTUP_LINE_COLOURS = {"core": "tab:purple", "vbp": "tab:blue", "vbn": "tab:green", "vcp": "tab:cyan",
                        "vcn": "tab:olive"}
STARTUP_CURRENT = "output"
STARTUP_SPAN = 10e-6
SIMULATED_STYLE = {"marker": "o", "markersize": 2, "linewidth": 1}
MODEL_STYLE = {"linestyle": ":", "linewidth": 1.5}


class Curve(NamedTuple):
    x: np.ndarray
    y: np.ndarray


class Series(NamedTuple):
    """One set of curves per corner, such as the simulated one, drawn with its own style."""
    label: str
    curves: dict
    style: dict


class Bode(NamedTuple):
    frequency: np.ndarray
    magnitude_db: np.ndarray
    phase_deg: np.ndarray
    margin_deg: float
    crossing: float


class Startup(NamedTuple):
    time: np.ndarray
    supply: np.ndarray
    lines: dict
    current: np.ndarray
    ramp_end: float


# run folders

def run_folder(runs, bench, corner):
    folder = os.path.join(runs, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise MeasurementError(f"{folder} does not exist: bench {bench} has no run at {corner}")
    return folder


def simulated_cells(folder):
    """Each cell that a run simulated, and whether it came from its extracted layout, read from
    the comment that signoff writes above each subcircuit of cells.spice."""
    path = os.path.join(folder, "cells.spice")
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path} cannot be read ({error.strerror})") from None

    cells = {}
    for number, line in enumerate(lines):
        fields = line.split()
        if len(fields) < 2 or fields[0].lower() != ".subckt":
            continue
        name = fields[1]
        above = lines[number - 1].strip() if number else ""
        comment = re.fullmatch(rf"\*\s*{re.escape(name)}(,\s*extracted\b.*)?", above)
        if not comment:
            raise MeasurementError(f"{path}: subcircuit {name} has no '* {name}' line above it to say its source")
        cells[name] = comment.group(1) is not None
    if not cells:
        raise MeasurementError(f"{path} holds no subcircuit")
    return cells


def netlist_words(folders):
    """The netlists of a set of runs in words; every run must have simulated the same."""
    sources = {folder: simulated_cells(folder) for folder in folders}
    first, cells = next(iter(sources.items()))
    for folder, other in sources.items():
        if other != cells:
            raise MeasurementError(f"{folder} and {first} simulated different netlists")
    extracted = sorted(name for name, is_extracted in cells.items() if is_extracted)
    if not extracted:
        return "every cell from its schematic"
    names = extracted[0] if len(extracted) == 1 else ", ".join(extracted[:-1]) + " and " + extracted[-1]
    return f"extracted {names}, other cells from schematics"


def row(table, name):
    for entry in table:
        if entry.name == name:
            return entry
    raise MeasurementError(f"the configuration has no row {name}")


def sigma_row(table, figure_name):
    for entry in table:
        if entry.figure == figure_name and entry.statistic == "sigma":
            return entry
    raise MeasurementError(f"the configuration has no sigma row of {figure_name}")


# readers

def gbw_curve(folder):
    """GBW against common mode from one openloop run's coarse and fine sweeps."""
    coarse = glob.glob(os.path.join(folder, "ol_coarse_*.raw"))
    fine = glob.glob(os.path.join(folder, "ol_fine_*.raw"))
    if not coarse:
        raise MeasurementError(f"{folder} holds no ol_coarse_*.raw")
    points = openloop.merge_repeats([openloop.open_loop_point(path) for path in sorted(coarse + fine)])
    common_mode, _, gbw = (np.array(column) for column in zip(*points))
    try:
        measure.check_refinement(common_mode, gbw)
    except MeasurementError as error:
        raise MeasurementError(f"{folder}: GBW against vcm: {error}") from None
    return Curve(common_mode, gbw)


def model_gbw_curve(folder):
    """The model's GBW against common mode, from the model bench's block runs in the folder."""
    return Curve(*model.model_gbw(model.read_corner(folder)))


def phase_margins(folder):
    """Phase margin in degrees at each common mode of one stability run."""
    return {position: stability.loop_margin(os.path.join(folder, f"pm_{position}.raw"))[0]
            for position in stability.POSITIONS}


def loop_gain(path):
    plot = report.read_ac(path)
    frequency = plot.real_vector("frequency")
    gain = plot.vector("t")
    margin, crossing = stability.loop_margin(path)
    return Bode(frequency, 20 * np.log10(np.abs(gain)), np.degrees(np.unwrap(np.angle(gain))), margin, crossing)


def gain_errors(folder):
    results = function.common_mode_gains(folder)
    return Curve(np.array([result.common_mode for result in results]),
                 np.array([result.error_pct for result in results]))


def tap_offsets(folder, count):
    """Offsets in mV of each tap over the samples of a mismatch run; a sample without them fails."""
    if not os.path.isdir(os.path.join(folder, "spec", "offset")):
        raise MeasurementError(f"{folder} holds no offset samples (spec/offset is missing); "
                               "make mismatch leaves them there")
    samples = mismatch.read_samples(folder, "offset", count, mismatch.TAP_FIGURES)
    failed = [sample for sample in samples if sample.figures is None]
    if failed:
        raise MeasurementError(f"{folder}: {len(failed)} of {count} samples gave no offsets, "
                               f"sample {failed[0].index} first: {failed[0].failure}")
    return {figure: np.array([sample.figures[figure] for sample in samples]) for figure in mismatch.TAP_FIGURES}


def noise_spectrum(folder):
    """Input-referred noise density in nV/rtHz against frequency from one noise_spectrum run."""
    path = os.path.join(folder, "noise_spectrum.raw")
    plot = rawfile.read_one(path, "Noise")
    frequency = plot.real_vector("frequency")
    density = plot.real_vector("inoise_spectrum")
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequency does not rise over two points or more")
    if frequency[0] > NOISE_SPAN[0] * (1 + 1e-6) or frequency[-1] < NOISE_SPAN[1] * (1 - 1e-6):
        raise MeasurementError(f"{path}: the spectrum runs from {frequency[0]:.4g} Hz to {frequency[-1]:.4g} Hz, "
                               f"not over {NOISE_SPAN[0]:g} Hz .. {NOISE_SPAN[1]:g} Hz")
    if np.any(density <= 0):
        raise MeasurementError(f"{path}: the noise density is zero or negative at some frequency")
    return Curve(frequency, density * 1e9)


def startup_waveforms(folder):
    """VDD, the bias lines and the output stage's current as the startup post reads them."""
    path = os.path.join(folder, "startup.raw")
    plot = rawfile.read_one(path, "Transient")
    time = plot.real_vector("time")
    supply = report.along(plot, "v(vdd)")
    lines = {name: report.along(plot, startup.SIGNALS[name][0]) for name in STARTUP_LINES}
    current = report.along(plot, startup.SIGNALS[STARTUP_CURRENT][0])
    try:
        ramp_end = measure.rising_crossing(time, supply, startup.RAMP_END_V)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None
    return Startup(time, supply, lines, current, ramp_end)


def per_corner(runs, bench, reader):
    folders = {corner: run_folder(runs, bench, corner) for corner in CORNERS}
    return {corner: reader(folder) for corner, folder in folders.items()}, netlist_words(folders.values())


# figures

def titled_figure(title, netlist, rows_and_columns=(1, 1), **options):
    figure, axes = plt.subplots(*rows_and_columns, figsize=SIZE, dpi=DPI, layout="constrained", **options)
    figure.suptitle(f"{title}\n{netlist}", fontsize=9)
    return figure, axes


def save(figure, path):
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def gbw_figure(path, series, ratio_limit, netlist):
    """GBW against common mode of each series, with the band above the lowest GBW of the first at each corner."""
    figure, axes = titled_figure("Open-loop unity-gain bandwidth against common mode, network and 10 pF load",
                                 netlist)
    for entry in series:
        for corner, curve in entry.curves.items():
            label = corner if len(series) == 1 else f"{corner}, {entry.label}"
            axes.plot(curve.x, curve.y / 1e6, color=COLOURS[corner], label=label, **entry.style)
    for corner, curve in series[0].curves.items():
        axes.axhline(ratio_limit * curve.y.min() / 1e6, color=COLOURS[corner], linestyle="--", linewidth=0.8)
    axes.plot([], [], color="grey", linestyle="--", linewidth=0.8, label=f"{ratio_limit:.2f} × lowest GBW")
    axes.set_xlabel("common mode (V)")
    axes.set_ylabel("GBW (MHz)")
    axes.grid(alpha=0.3)
    # below the axes, since every corner's curve crosses the plot from end to end
    figure.legend(fontsize=7, ncols=5, loc="outside lower center")
    save(figure, path)


def phase_margin_figure(path, margins, limits, netlist):
    figure, axes = titled_figure("Phase margin, unity feedback into 10 pF", netlist)
    positions = list(stability.POSITIONS)
    places = np.arange(len(positions))
    for corner, values in margins.items():
        axes.plot(places, [values[position] for position in positions], "o-", color=COLOURS[corner], label=corner)
    for place, position in zip(places, positions):
        axes.hlines(limits[position], place - 0.3, place + 0.3, colors="grey", linestyles="--", linewidth=1,
                    label=f"{limits[position]:g}° limit" if place == 0 else None)
    axes.set_xticks(places, [POSITION_LABELS[position] for position in positions])
    axes.set_xlim(-0.5, len(positions) - 0.5)
    axes.set_ylim(0, 100)
    axes.set_xlabel("common mode at the follower's input")
    axes.set_ylabel("phase margin (°)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    save(figure, path)


def loop_gain_figure(path, loops, limit, corner, netlist):
    figure, (magnitude, phase) = titled_figure(f"Follower loop gain at {corner}, into 10 pF", netlist, (2, 1), sharex=True)
    colours = {"low": "tab:blue", "mid": "black", "high": "tab:red"}
    for position, loop in loops.items():
        label = f"{POSITION_LABELS[position]}: {loop.margin_deg:.1f}° at {loop.crossing / 1e6:.2f} MHz"
        magnitude.semilogx(loop.frequency, loop.magnitude_db, color=colours[position], linewidth=1, label=label)
        phase.semilogx(loop.frequency, loop.phase_deg, color=colours[position], linewidth=1)
        phase.plot(loop.crossing, loop.margin_deg - 180, "o", color=colours[position], markersize=3)
    phase.axhline(limit - 180, color="grey", linestyle="--", linewidth=1, label=f"{limit:g}° margin")
    magnitude.axhline(0, color="grey", linewidth=0.5)
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (°)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(alpha=0.3)
    magnitude.legend(fontsize=7, title="common mode: margin at crossing", title_fontsize=7)
    phase.legend(fontsize=7, loc="lower left")
    save(figure, path)


def gain_error_figure(path, errors, typical, every, netlist):
    figure, axes = titled_figure("Gain error of OUT − REF = 10 (INP − INN) against the shunt's common mode", netlist)
    for corner, curve in errors.items():
        axes.plot(curve.x, curve.y, "o-", color=COLOURS[corner], markersize=3, linewidth=1, label=corner)
    for limit, style, where in ((typical, (0, (4, 2)), "tt"), (every, (0, (8, 3)), "every corner")):
        for sign in (1, -1):
            axes.axhline(sign * limit.high, color="grey", linestyle=style, linewidth=1,
                         label=f"±{limit.high:g} % ({where})" if sign > 0 else None)
    axes.set_xlabel("shunt common mode (V)")
    axes.set_ylabel("gain error (%)")
    axes.set_ylim(-1.2 * every.high, 1.2 * every.high)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncols=3, loc="lower center")
    save(figure, path)


def offset_figure(path, offsets, limits, netlist):
    count = len(next(iter(offsets.values())))
    figure, panels = titled_figure(f"Input offset at each test tap, {count} mismatch samples at tt", netlist, (2, 2),
                           sharex=True)
    widest = max(limits.values())
    reach = max(3 * widest, max(np.abs(values).max() for values in offsets.values()))
    bins = np.arange(-reach, reach + widest / 16, widest / 16)
    grid = np.linspace(-reach, reach, 401)
    width = bins[1] - bins[0]
    for axes, (figure_name, values), units in zip(panels.flat, offsets.items(), offset.TAP_UNITS):
        tap = mismatch.TAP_FIGURES.index(figure_name) + 1
        mean, sigma = mismatch.sample_sigma(values)
        limit = limits[figure_name]
        axes.hist(values, bins=bins, color="tab:blue", alpha=0.7)
        at_limit = count * width * np.exp(-0.5 * ((grid - mean) / limit) ** 2) / (limit * np.sqrt(2 * np.pi))
        axes.plot(grid, at_limit, color="grey", linestyle="--", linewidth=1)
        axes.set_title(f"tap {tap} ({units}/32 of VDD): mean {mean:.2f} mV, σ {sigma:.2f} mV", fontsize=7)
        axes.grid(alpha=0.3)
    for axes in panels[:, 0]:
        axes.set_ylabel("samples")
    for axes in panels[1]:
        axes.set_xlabel("offset, (OUT − REF)/11 (mV)")
    panels[0, 0].plot([], [], color="grey", linestyle="--", linewidth=1,
                      label=f"normal at the σ limit, {widest:g} mV")
    panels[0, 0].legend(fontsize=6, loc="upper left")
    save(figure, path)


def noise_figure(path, spectra, goal, netlist):
    figure, axes = titled_figure("Input-referred noise at the shunt, gain 10, common mode VDD/2", netlist)
    for corner, curve in spectra.items():
        axes.loglog(curve.x, curve.y, color=COLOURS[corner], linewidth=1, label=corner)
    kind = "stretch goal" if goal.stretch else "limit"
    axes.axhline(goal.high, color="grey", linestyle="--", linewidth=1, label=f"{goal.high:g} nV/√Hz, {kind} at 10 kHz")
    axes.axvline(10e3, color="grey", linewidth=0.5)
    axes.set_xlim(*NOISE_SPAN)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/√Hz)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    save(figure, path)


def startup_figure(path, runs, limit, netlist):
    figure, panels = titled_figure("Start-up as VDD ramps from 0 V", netlist, (2, 2), sharex=True, sharey=True)
    currents = []
    for axes, (corner, run) in zip(panels.flat, runs.items()):
        time = run.time * 1e6
        axes.plot(time, run.supply, color="black", linewidth=1, label="VDD")
        for name, label in STARTUP_LINES.items():
            axes.plot(time, run.lines[name], color=STARTUP_LINE_COLOURS[name], linewidth=1, label=label)
        axes.axvline((run.ramp_end + limit.high * 1e-6) * 1e6, color="grey", linestyle="--", linewidth=1,
                     label=f"{limit.high:g} µs after VDD reaches {startup.RAMP_END_V:g} V")
        # the current is zero until the supply rises, so the log axis gets a floor
        current = axes.twinx()
        current.semilogy(time, np.maximum(run.current, 1e-9) * 1e6, color="tab:red", linewidth=0.8)
        current.set_ylim(0.1, 1e4)
        currents.append(current)
        axes.set_title(f"{corner}, VDD {run.supply[-1]:.2g} V", fontsize=8)
        axes.set_xlim(0, STARTUP_SPAN * 1e6)
        axes.grid(alpha=0.3)
    for axes in panels[:, 0]:
        axes.set_ylabel("voltage (V)")
    for left, right in zip(currents[0::2], currents[1::2]):
        left.tick_params(labelright=False)
        right.set_ylabel("output stage (µA)", color="tab:red")
    for axes in panels[1]:
        axes.set_xlabel("time (µs)")
    handles, labels = panels[0, 0].get_legend_handles_labels()
    handles.append(plt.Line2D([], [], color="tab:red", linewidth=0.8))
    labels.append("output stage current (right)")
    figure.legend(handles, labels, fontsize=6, ncols=4, loc="outside lower center")
    save(figure, path)


# command

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m csa.plots")
    parser.add_argument("--config", required=True, help="sign-off configuration whose rows give the limits")
    parser.add_argument("--runs", required=True, help="folder that signoff sim --out filled with the benches")
    parser.add_argument("--offset", required=True, help="folder of the offset mismatch run")
    parser.add_argument("--samples", type=int, required=True, help="number of samples in the offset mismatch run")
    parser.add_argument("output", help="folder for the PNG files")
    options = parser.parse_args(arguments)

    try:
        table = rows.read_rows(options.config)
        offsets = tap_offsets(options.offset, options.samples)
        offset_netlist = netlist_words([os.path.join(options.offset, "spec", "offset", f"tt_sample_{index}")
                                        for index in range(1, options.samples + 1)])
        gbw, gbw_netlist = per_corner(options.runs, "openloop", gbw_curve)
        modelled, _ = per_corner(options.runs, "model", model_gbw_curve)
        margins, margin_netlist = per_corner(options.runs, "stability", phase_margins)
        typical = run_folder(options.runs, "stability", "tt")
        loops = {position: loop_gain(os.path.join(typical, f"pm_{position}.raw")) for position in stability.POSITIONS}
        errors, error_netlist = per_corner(options.runs, "function", gain_errors)
        spectra, noise_netlist = per_corner(options.runs, "noise_spectrum", noise_spectrum)
        starts, startup_netlist = per_corner(options.runs, "startup", startup_waveforms)
        margin_limits = {position: row(table, f"pm_{position}").low for position in stability.POSITIONS}
        offset_limits = {figure_name: sigma_row(table, f"offset.{figure_name}").high
                         for figure_name in mismatch.TAP_FIGURES}
        limits = {name: row(table, name) for name in ("gbw_ratio", "function_typical", "function", "noise_stretch",
                                                      "startup")}
    except (MeasurementError, RawFileError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)

    output = options.output
    os.makedirs(output, exist_ok=True)
    gbw_figure(os.path.join(output, "gbw_common_mode.png"), [Series("transistors", gbw, SIMULATED_STYLE), Series("model", modelled, MODEL_STYLE)],
               limits["gbw_ratio"].high, gbw_netlist)
    phase_margin_figure(os.path.join(output, "phase_margin.png"), margins, margin_limits, margin_netlist)
    loop_gain_figure(os.path.join(output, "loop_gain_tt.png"), loops, max(margin_limits.values()), "tt",
                     margin_netlist)
    gain_error_figure(os.path.join(output, "gain_error.png"), errors, limits["function_typical"], limits["function"],
                      error_netlist)
    offset_figure(os.path.join(output, "offset_taps.png"), offsets, offset_limits, offset_netlist)
    noise_figure(os.path.join(output, "noise_spectrum.png"), spectra, limits["noise_stretch"], noise_netlist)
    startup_figure(os.path.join(output, "startup.png"), starts, limits["startup"], startup_netlist)


if __name__ == "__main__":
    main()
