import os
import struct
import subprocess
import sys

import numpy as np
import pytest

from csa import plots
from csa.measure import MeasurementError
from csa.rawfile import RawFileError
import test_model
from raw_writer import operating_point, write_raw
from test_measure import two_pole_margin
from test_mismatch import plant, taps

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FREQUENCY = np.logspace(0, 9, 181)

SCHEMATIC_CELLS = "* The cells of bench x\n* csa_bias\n.subckt csa_bias a b\n.ends\n* csa_gm\n.subckt csa_gm a b\n.ends\n"
EXTRACTED_CELLS = ("* The cells of bench x\n* csa_gm, extracted by Magic\n.subckt csa_gm a b\n.ends\n"
                   "* csa_summing, extracted by Magic\n.subckt csa_summing a b\n.ends\n"
                   "* csa_bias\n.subckt csa_bias a b\n.ends\n")


def run_folder(folder, cells=EXTRACTED_CELLS):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    return folder


# openloop: a = GBW/(j f), whose magnitude falls through 1 exactly at GBW

def planted_gbw(common_mode):
    return 3e6 * (1 + 0.5 * (common_mode - 0.4) ** 2)


def write_open_loop(path, common_mode):
    write_raw(path, "AC Analysis", {"frequency": FREQUENCY, "a": planted_gbw(common_mode) / (1j * FREQUENCY),
                                    "vcm": [common_mode], **operating_point(common_mode)}, is_complex=True)


def plant_open_loop(folder, fine=True):
    coarse = np.round(np.arange(0.1, 1.0 + 1e-9, 0.05), 9)
    for index, common_mode in enumerate(coarse):
        write_open_loop(folder / f"ol_coarse_{index}.raw", common_mode)
    # as the deck does, the refinement repeats the coarse points 50 mV either side of the dip
    refined = [round(0.4 + 0.005 * step, 9) for step in range(-9, 10) if step] if fine else []
    for index, common_mode in enumerate(refined):
        write_open_loop(folder / f"ol_fine_{index}.raw", common_mode)
    return np.unique(np.concatenate((coarse, refined)))


def test_gbw_curve_holds_the_planted_points(tmp_path):
    common_modes = plant_open_loop(tmp_path)
    curve = plots.gbw_curve(str(tmp_path))
    assert curve.x == pytest.approx(common_modes)
    assert curve.y == pytest.approx(planted_gbw(common_modes), rel=1e-9)
    assert curve.x[np.argmin(curve.y)] == pytest.approx(0.4)


def test_gbw_curve_without_refinement_fails(tmp_path):
    plant_open_loop(tmp_path, fine=False)
    with pytest.raises(MeasurementError, match="lack their 5 mV refinement"):
        plots.gbw_curve(str(tmp_path))


def test_gbw_curve_without_common_mode_vector_fails(tmp_path):
    plant_open_loop(tmp_path)
    write_raw(tmp_path / "ol_coarse_3.raw", "AC Analysis", {"frequency": FREQUENCY, "a": 1e6 / (1j * FREQUENCY)},
              is_complex=True)
    with pytest.raises(RawFileError, match="no vector 'vcm'"):
        plots.gbw_curve(str(tmp_path))


def test_gbw_curve_of_an_empty_folder_fails(tmp_path):
    with pytest.raises(MeasurementError, match="holds no ol_coarse"):
        plots.gbw_curve(str(tmp_path))


# stability: two-pole loop gains of known margin

SECOND_POLES = {"low": 5e6, "mid": 10e6, "high": 20e6}


def plant_loops(folder, leave_out=None):
    frequency = np.logspace(-2, 9, 441)
    for position, second_pole in SECOND_POLES.items():
        if position != leave_out:
            loop = 1000 / ((1 + 1j * frequency / 10e3) * (1 + 1j * frequency / second_pole))
            write_raw(folder / f"pm_{position}.raw", "AC Analysis", {"frequency": frequency, "t": loop},
                      is_complex=True)


def test_phase_margins_and_loop_gain_of_two_pole_loops(tmp_path):
    plant_loops(tmp_path)
    margins = plots.phase_margins(str(tmp_path))
    for position, second_pole in SECOND_POLES.items():
        assert margins[position] == pytest.approx(two_pole_margin(1000, 10e3, second_pole)[0], abs=0.1)

    bode = plots.loop_gain(str(tmp_path / "pm_mid.raw"))
    margin, crossing = two_pole_margin(1000, 10e3, 10e6)
    assert bode.magnitude_db[0] == pytest.approx(60, abs=1e-6)
    assert bode.phase_deg[0] == pytest.approx(0, abs=0.01)
    assert bode.phase_deg[-1] == pytest.approx(-180, abs=1)
    assert bode.margin_deg == pytest.approx(margin, abs=0.1)
    assert bode.crossing == pytest.approx(crossing, rel=3e-3)


def test_missing_loop_fails(tmp_path):
    plant_loops(tmp_path, leave_out="high")
    with pytest.raises(RawFileError, match="pm_high.raw: cannot be read"):
        plots.phase_margins(str(tmp_path))


# function: plateaus of two shunt voltages at each common mode, gain 10 (1 + error)

PLANTED_ERRORS = {0.0: 0.2, 1.5: -0.1, 3.0: 0.4}


def plant_function(folder, errors=PLANTED_ERRORS, leave_out=None):
    time, pins = [], {name: [] for name in ("out", "ref", "inp", "inn", "cm_src", "diff_src")}
    start = 0.0
    for common_mode, error in errors.items():
        for shunt in (-0.05, 0.1):
            plateau = start + np.linspace(0, 10e-6, 101)
            time.extend(plateau)
            pins["cm_src"].extend([common_mode] * plateau.size)
            pins["diff_src"].extend([shunt * 10] * plateau.size)
            pins["inp"].extend([common_mode + shunt / 2] * plateau.size)
            pins["inn"].extend([common_mode - shunt / 2] * plateau.size)
            pins["ref"].extend([1.2] * plateau.size)
            pins["out"].extend([1.2 + 0.003 + 10 * (1 + error / 100) * shunt] * plateau.size)
            start = plateau[-1] + 0.5e-6
    vectors = {"time": np.array(time)} | {f"v({name})": np.array(values) for name, values in pins.items()
                                           if name != leave_out}
    write_raw(folder / "function.raw", "Transient Analysis", vectors)


def test_gain_errors_at_the_planted_common_modes(tmp_path):
    plant_function(tmp_path)
    curve = plots.gain_errors(str(tmp_path))
    assert curve.x == pytest.approx(list(PLANTED_ERRORS))
    assert curve.y == pytest.approx(list(PLANTED_ERRORS.values()), abs=1e-9)


def test_gain_errors_without_output_fail(tmp_path):
    plant_function(tmp_path, leave_out="out")
    with pytest.raises(RawFileError, match="no vector 'out'"):
        plots.gain_errors(str(tmp_path))


# offset: post.log of each mismatch sample

def test_tap_offsets_of_planted_samples(tmp_path):
    plant(tmp_path, "offset", [taps(value) for value in (-1.5, -0.5, 0.5, 1.5)])
    offsets = plots.tap_offsets(str(tmp_path), 4)
    assert list(offsets) == ["tap1_mv", "tap2_mv", "tap3_mv", "tap4_mv"]
    assert offsets["tap3_mv"] == pytest.approx([-4.5, -1.5, 1.5, 4.5])


def test_missing_mismatch_folder_fails(tmp_path):
    with pytest.raises(MeasurementError, match="holds no offset samples"):
        plots.tap_offsets(str(tmp_path / "mismatch"), 200)


def test_failed_or_missing_sample_fails(tmp_path):
    plant(tmp_path, "offset", [taps(1.0), "offset: tap 2 is selected 0 times", taps(-1.0)])
    with pytest.raises(MeasurementError, match="1 of 3 samples gave no offsets, sample 2 first"):
        plots.tap_offsets(str(tmp_path), 3)
    with pytest.raises(MeasurementError, match="no run of sample 4"):
        plots.tap_offsets(str(tmp_path), 4)


# noise: the density of noise_spectrum.raw in nV/rtHz

def plant_noise(folder, stop=1e6, vectors=("inoise_spectrum", "onoise_spectrum")):
    frequency = np.logspace(1, np.log10(stop), 10 * round(np.log10(stop) - 1) + 1)
    density = 40e-9 * np.sqrt(1 + 1e4 / frequency)
    planted = {"inoise_spectrum": density, "onoise_spectrum": 10 * density}
    write_raw(folder / "noise_spectrum.raw", "Noise Spectral Density Curves",
              {"frequency": frequency} | {name: planted[name] for name in vectors})
    return frequency, density


def test_noise_spectrum_in_nanovolts(tmp_path):
    frequency, density = plant_noise(tmp_path)
    curve = plots.noise_spectrum(str(tmp_path))
    assert curve.x == pytest.approx(frequency)
    assert curve.y == pytest.approx(density * 1e9)
    assert curve.y[30] == pytest.approx(40 * np.sqrt(2))


def test_noise_spectrum_short_or_without_input_noise_fails(tmp_path):
    plant_noise(tmp_path, stop=1e5)
    with pytest.raises(MeasurementError, match="not over 10 Hz .. 1e"):
        plots.noise_spectrum(str(tmp_path))
    plant_noise(tmp_path, vectors=("onoise_spectrum",))
    with pytest.raises(RawFileError, match="no vector 'inoise_spectrum'"):
        plots.noise_spectrum(str(tmp_path))


# startup: VDD ramps to 3.3 V in 1 us and the bias lines follow

def plant_startup(folder, leave_out=None):
    time = np.linspace(0, 24e-6, 2401)
    supply = np.minimum(time / 1e-6, 1) * 3.3
    settled = 1 - np.exp(-np.maximum(time - 1e-6, 0) / 0.3e-6)
    vectors = {"time": time, "v(vdd)": supply, "v(core)": 0.04 * settled, "vbp": 0.9 * settled,
               "v(vbn)": 0.75 * settled, "vcp": 1.1 * settled, "v(vcn)": 1.1 * settled,
               "i(output)": 100e-6 * settled, "i(injector)": 1e-12 + 0 * time, "i(branch)": 3e-6 * settled}
    write_raw(folder / "startup.raw", "Transient Analysis",
              {name: values for name, values in vectors.items() if name != leave_out})
    return time, supply


def test_startup_waveforms_as_the_post_reads_them(tmp_path):
    time, supply = plant_startup(tmp_path)
    run = plots.startup_waveforms(str(tmp_path))
    assert run.ramp_end == pytest.approx(2.7 / 3.3 * 1e-6)
    assert run.supply == pytest.approx(supply)
    assert sorted(run.lines) == ["core", "vbn", "vbp", "vcn", "vcp"]
    assert run.lines["vbn"][-1] == pytest.approx(0.75)
    assert run.current[-1] == pytest.approx(100e-6)


def test_startup_without_a_bias_line_fails(tmp_path):
    plant_startup(tmp_path, leave_out="vcp")
    with pytest.raises(RawFileError, match="no vector 'vcp'"):
        plots.startup_waveforms(str(tmp_path))


# netlists named in the titles

def test_netlist_words_from_the_cells_of_each_run(tmp_path):
    extracted = [run_folder(tmp_path / corner) for corner in ("tt", "ss_cold")]
    assert plots.netlist_words(extracted) == "extracted csa_gm and csa_summing, other cells from schematics"
    schematic = run_folder(tmp_path / "schematic", SCHEMATIC_CELLS)
    assert plots.netlist_words([schematic]) == "every cell from its schematic"
    with pytest.raises(MeasurementError, match="simulated different netlists"):
        plots.netlist_words(extracted + [schematic])


def test_cells_without_their_source_line_fail(tmp_path):
    folder = run_folder(tmp_path / "tt", "* The cells of bench x\n.subckt csa_gm a b\n.ends\n")
    with pytest.raises(MeasurementError, match="subcircuit csa_gm has no"):
        plots.netlist_words([folder])
    with pytest.raises(MeasurementError, match="cells.spice cannot be read"):
        plots.netlist_words([tmp_path])


def test_model_curve_is_the_models_gbw(tmp_path):
    plant_model(tmp_path)
    curve = plots.model_gbw_curve(str(tmp_path))
    assert curve.x[0] == pytest.approx(0.1) and curve.x[-1] == pytest.approx(test_model.VDD - 0.1)
    points = range(0, len(curve.x), 10)
    assert [curve.y[index] for index in points] == pytest.approx(
        [test_model.planted_gbw(curve.x[index]) for index in points], rel=0.02)


def test_gbw_figure_draws_a_second_series_on_the_same_axes(tmp_path):
    plant_open_loop(tmp_path)
    curve = plots.gbw_curve(str(tmp_path))
    simulated = plots.Series("simulated", {"tt": curve}, plots.SIMULATED_STYLE)
    second = plots.Series("second", {"tt": plots.Curve(curve.x, 1.1 * curve.y)}, {"linestyle": ":"})
    path = tmp_path / "gbw.png"
    plots.gbw_figure(str(path), [simulated, second], 1.3, "every cell from its schematic")
    assert png_size(path) == (640, 420)


# the command, on planted runs at the four corners

def plant_runs(folder):
    for corner in plots.CORNERS:
        plant_open_loop(run_folder(folder / "spec" / "openloop" / corner))
        plant_loops(run_folder(folder / "spec" / "stability" / corner))
        plant_function(run_folder(folder / "spec" / "function" / corner))
        plant_noise(run_folder(folder / "spec" / "noise_spectrum" / corner))
        plant_startup(run_folder(folder / "spec" / "startup" / corner))
        plant_model(run_folder(folder / "spec" / "model" / corner))
    return folder


def plant_model(folder):
    test_model.write_gm(folder)
    test_model.write_transfers(folder)
    test_model.write_network(folder)
    test_model.write_noise(folder)


def plant_mismatch(folder, count=20):
    plant(folder, "offset", [taps(value) for value in np.linspace(-1, 1, count)])
    for index in range(1, count + 1):
        (folder / "spec" / "offset" / f"tt_sample_{index}" / "cells.spice").write_text(SCHEMATIC_CELLS)
    return folder


def run_plots(runs, mismatch, output):
    return subprocess.run([sys.executable, "-m", "csa.plots", "--config", "benches/plots.toml", "--runs", str(runs),
                           "--offset", str(mismatch), "--samples", "20", str(output)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def png_size(path):
    with open(path, "rb") as stream:
        header = stream.read(24)
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_command_draws_every_figure(tmp_path):
    result = run_plots(plant_runs(tmp_path / "runs"), plant_mismatch(tmp_path / "mismatch"), tmp_path / "plots")
    assert result.returncode == 0, result.stderr
    names = sorted(os.listdir(tmp_path / "plots"))
    assert names == ["gain_error.png", "gbw_common_mode.png", "loop_gain_tt.png", "noise_spectrum.png",
                     "offset_taps.png", "phase_margin.png", "startup.png"]
    for name in names:
        path = tmp_path / "plots" / name
        assert png_size(path) == (640, 420)
        assert os.path.getsize(path) < 100e3


def test_command_without_mismatch_run_fails_and_draws_nothing(tmp_path):
    result = run_plots(plant_runs(tmp_path / "runs"), tmp_path / "mismatch", tmp_path / "plots")
    assert result.returncode == 1
    assert "holds no offset samples" in result.stderr
    assert not (tmp_path / "plots").exists()


def test_command_with_a_corner_missing_fails(tmp_path):
    runs = plant_runs(tmp_path / "runs")
    for path in (runs / "spec" / "startup" / "ss_hot").iterdir():
        path.unlink()
    (runs / "spec" / "startup" / "ss_hot").rmdir()
    result = run_plots(runs, plant_mismatch(tmp_path / "mismatch"), tmp_path / "plots")
    assert result.returncode == 1
    assert "bench startup has no run at ss_hot" in result.stderr
