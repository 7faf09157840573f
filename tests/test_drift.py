import os
import shutil

import numpy as np
import pytest

from csa import drift as table
from csa.post import drift
from raw_writer import write_raw
from test_datasheet import render
from test_post import cut_tail, fails, figures, run_post

# drift_*.raw as benches/drift.sp writes them, one sweep a temperature, from a planted offset a + b (T - 27)
# and gain 10 (1 + c (T - 27))
REFERENCE = 1.2
OFFSETS = {"low": (100e-6, 0.2e-6), "mid": (-50e-6, -0.5e-6), "high": (20e-6, 0.1e-6)}
GAINS = {"low": 5e-6, "mid": -2e-6, "high": 1e-6}
SENSES = (-0.05, 0.0, 0.05, 0.1)
PLAIN = ("ladder", "soff", "tie", "sel0", "sel1", "sel2", "sel3")
INVERTED = ("ladderb", "soffb", "tieb", "selb0", "selb1", "selb2", "selb3")


def sweep_vectors(temperature, supply=3.3, offsets=OFFSETS, gains=GAINS):
    """The shunt from 0 V to VDD in steps of VDD/32, planted at 0 V, VDD/2 and VDD, no offset and gain 10 between."""
    columns = {name: [] for name in ("v(v-sweep)", "v(thermometer)", "v(inp)", "v(inn)", "v(out)", "v(ref)",
                                     "v(vdd)", "i(vmeterp)", "i(vmetern)")}
    for step in range(33):
        level = supply * step / 32
        position = {0: "low", 16: "mid", 32: "high"}.get(step)
        start, slope = offsets[position] if position else (0.0, 0.0)
        offset = start + slope * (temperature - 27)
        gain = 10 * (1 + (gains[position] if position else 0.0) * (temperature - 27))
        for sense in SENSES:
            out = REFERENCE + 11 * offset + gain * sense
            for name, value in (("v(v-sweep)", sense), ("v(thermometer)", temperature), ("v(inp)", level + sense),
                                ("v(inn)", level), ("v(out)", out), ("v(ref)", REFERENCE), ("v(vdd)", supply),
                                ("i(vmeterp)", (level + sense - REFERENCE) / 110e3),
                                ("i(vmetern)", (level - out) / 110e3)):
                columns[name].append(value)
    points = len(columns["v(inn)"])
    vectors = {"v(v-sweep)": columns.pop("v(v-sweep)"), "temperature": temperature}
    vectors.update({name: np.array(values) for name, values in columns.items()})
    vectors.update({f"v(xdut.{line})": np.zeros(points) for line in PLAIN})
    vectors.update({f"v(xdut.{line})": np.full(points, supply) for line in INVERTED})
    return vectors


def write_run(folder, **planted):
    os.makedirs(folder, exist_ok=True)
    for temperature in (-40, 27, 125):
        write_raw(os.path.join(folder, f"drift_{temperature}.raw"), "DC transfer characteristic",
                  sweep_vectors(temperature, **planted))
    return folder


def change(folder, temperature, index, **vectors):
    """Rewrite one sweep with some vectors changed at one point, or whole where given a scalar for a label."""
    values = sweep_vectors(temperature)
    for name, value in vectors.items():
        if np.ndim(values[name]) == 0:
            values[name] = value
        else:
            values[name] = np.array(values[name], dtype=float)
            values[name][index] = value
    write_raw(os.path.join(folder, f"drift_{temperature}.raw"), "DC transfer characteristic", values)


def test_drift_gives_the_planted_slopes(tmp_path):
    values = figures("drift", drift.drift, write_run(tmp_path / "run"))

    for position, (_, slope) in OFFSETS.items():
        assert values[f"offset_drift_{position}_uv_per_c"] == pytest.approx(slope * 1e6, rel=1e-6)
        assert values[f"gain_drift_{position}_ppm_per_c"] == pytest.approx(GAINS[position] * 1e6, rel=1e-6)
        assert values[f"offset_{position}_room_uv"] == pytest.approx(OFFSETS[position][0] * 1e6, rel=1e-6)
    assert values["offset_drift_uv_per_c"] == pytest.approx(-0.5, rel=1e-6)
    assert values["gain_drift_ppm_per_c"] == pytest.approx(5.0, rel=1e-6)
    assert values["inp_low_cold_ua"] == pytest.approx(-REFERENCE / 110e3 * 1e6, rel=1e-6)
    assert values["inn_high_hot_ua"] == pytest.approx((3.3 - REFERENCE - 11 * (20e-6 + 0.1e-6 * 98)) / 110e3 * 1e6,
                                                      rel=1e-6)


@pytest.mark.parametrize("offsets, gains, offset_worst, gain_worst", [
    ({"low": (0, 0.9e-6), "mid": (0, 0.1e-6), "high": (0, -0.3e-6)},
     {"low": -1e-6, "mid": 0.5e-6, "high": 8e-6}, 0.9, 8.0),
    ({"low": (0, -0.3e-6), "mid": (0, 0.1e-6), "high": (0, 0.9e-6)},
     {"low": 8e-6, "mid": 0.5e-6, "high": -1e-6}, 0.9, 8.0),
    ({"low": (0, 0.3e-6), "mid": (0, 0.1e-6), "high": (0, -0.9e-6)},
     {"low": -8e-6, "mid": 0.5e-6, "high": 1e-6}, -0.9, -8.0),
])
def test_drift_worst_in_either_order(offsets, gains, offset_worst, gain_worst, tmp_path):
    values = figures("drift", drift.drift, write_run(tmp_path / "run", offsets=offsets, gains=gains))
    assert values["offset_drift_uv_per_c"] == pytest.approx(offset_worst, rel=1e-6)
    assert values["gain_drift_ppm_per_c"] == pytest.approx(gain_worst, rel=1e-6)


@pytest.mark.parametrize("vectors, problem", [
    ({"v(thermometer)": 27.0}, "the simulation ran at 27 C to 125 C, the sweep is labelled 125 C"),
    ({"v(xdut.sel2)": 0.2}, "point 68: a shifter output sits 200 mV from its rail"),
    ({"v(xdut.tieb)": 3.0}, "point 68: a shifter output sits 300 mV from its rail"),
    ({"v(out)": REFERENCE + 0.2}, "point 68: OUT sits at 1.4 V"),
    ({"v(inp)": 1.8}, "point 68: INP - INN is 0.15 V, where the sweep asks for 0.1 V"),
    ({"v(inp)": 1.8, "v(v-sweep)": 0.1, "v(inn)": 1.7}, "the shunt at 1.7 V is no step of VDD/32 from 0 V to VDD"),
    ({"v(inp)": 1.67, "v(v-sweep)": 0.02}, "the sense voltage 0.02 V is none of"),
    ({"v(inp)": 1.6, "v(v-sweep)": -0.05, "v(out)": 0.7}, "point 68: a second point at shunt step 16, sense -0.05 V"),
])
def test_drift_point_off_its_label_fails(vectors, problem, tmp_path):
    folder = write_run(tmp_path / "run")
    change(folder, 125, 67, **vectors)
    fails(run_post("drift", folder=folder), problem)


def test_drift_sweep_at_another_temperature_fails(tmp_path):
    folder = write_run(tmp_path / "run")
    values = sweep_vectors(100)
    write_raw(folder / "drift_125.raw", "DC transfer characteristic", values)
    fails(run_post("drift", folder=folder), "drift_125.raw: the sweep is labelled 100 C, not -40, 27 or 125 C")


def test_drift_missing_or_repeated_sweep_fails(tmp_path):
    folder = write_run(tmp_path / "run")
    shutil.copy(folder / "drift_27.raw", folder / "drift_again.raw")
    fails(run_post("drift", folder=folder), "drift_again.raw: a second sweep at 27 C")

    os.remove(folder / "drift_again.raw")
    values = sweep_vectors(-40)
    write_raw(folder / "drift_-40.raw", "DC transfer characteristic",
              {name: value[:131] if np.ndim(value) else value for name, value in values.items()})
    fails(run_post("drift", folder=folder), "lacks the points at -40 C, shunt step 32, sense 0.1 V")

    os.remove(folder / "drift_-40.raw")
    fails(run_post("drift", folder=folder), "lacks the points at -40 C, shunt step 0, sense -0.05 V; -40 C, shunt step 0, "
                                            "sense 0 V; -40 C, shunt step 0, sense 0.05 V and 129 more")


@pytest.mark.parametrize("damage, problem", [
    ("truncate", "file truncated"),
    ("garble", "not a whole number"),
    ("no current", "no vector 'i(vmetern)'"),
    ("no shifter", "no vector 'xdut.selb3'"),
    ("operating point", "holds a plot 'Operating Point'"),
])
def test_drift_bad_raw_file_fails(damage, problem, tmp_path):
    folder = write_run(tmp_path / "run")
    path = folder / "drift_-40.raw"
    values = sweep_vectors(-40)
    if damage == "truncate":
        cut_tail(path)
    elif damage == "garble":
        path.write_bytes(path.read_bytes().replace(b"No. Points: 132", b"No. Points: many"))
    elif damage in ("no current", "no shifter"):
        del values["i(vmetern)" if damage == "no current" else "v(xdut.selb3)"]
        write_raw(path, "DC transfer characteristic", values)
    else:
        write_raw(path, "Operating Point", values)
    fails(run_post("drift", folder=folder), problem)


def test_drift_empty_folder_fails(tmp_path):
    fails(run_post("drift", folder=tmp_path), "lacks the points at -40 C, shunt step 0, sense -0.05 V")


# csa.drift: the table of make drift from the runs' folders

SAMPLE_SLOPES = (0.3e-6, -0.1e-6, 0.5e-6)


def write_runs(tmp_path, broken_sample=None):
    samples = tmp_path / "samples" / "spec" / "drift"
    for index, slope in enumerate(SAMPLE_SLOPES, start=1):
        offsets = {position: (0.0, slope * factor) for position, factor in (("low", 1), ("mid", 2), ("high", -1))}
        write_run(samples / f"tt_sample_{index}", offsets=offsets)
    if broken_sample:
        change(samples / f"tt_sample_{broken_sample}", 27, 5, **{"v(xdut.soff)": 0.5})
    processes = tmp_path / "processes" / "spec" / "drift"
    write_run(processes / "tt")
    write_run(processes / "ss_2v7", supply=2.7, gains={"low": -3e-6, "mid": 1e-6, "high": 2e-6})
    write_run(processes / "ff_3v6", supply=3.6, gains={"low": 1e-6, "mid": 7e-6, "high": 2e-6})
    return ["--command", "make drift", "--samples", str(tmp_path / "samples"), str(len(SAMPLE_SLOPES)),
            "--processes", str(tmp_path / "processes")]


def summary_row(text, parameter, conditions_start=""):
    lines = text.split("\n")
    for index, line in enumerate(lines):
        if line == f"   * - {parameter}" and lines[index + 1].startswith(f"     - {conditions_start}"):
            return [cell.removeprefix("     - ").strip() for cell in lines[index + 1:index + 6]]
    raise AssertionError(f"no row {parameter}")


def test_table_gives_the_datasheet_lines(tmp_path):
    output = tmp_path / "drift.rst"
    assert table.main(write_runs(tmp_path) + [str(output)]) == 0
    text = output.read_text()

    assert text.startswith(".. Generated by make drift (signoff sim of benches/drift.toml, csa.drift)")
    assert "\nFrom make drift, on the schematic netlists.\n" in text
    slopes = np.array(SAMPLE_SLOPES) * 1e6
    sigma = max(np.std(slopes * factor, ddof=1) for factor in (1, 2, -1))
    assert summary_row(text, "Offset drift, sigma")[2] == f"{sigma:.3g}"
    assert summary_row(text, "Offset drift, largest sample")[3] == "1"
    assert summary_row(text, "Offset drift, sigma")[0].startswith("3 of 3 samples")
    assert summary_row(text, "Gain drift")[1:4] == ["−3", "−2", "7"]
    low = summary_row(text, "Input current, INP or INN", "shunt at 0 V")
    assert low[1:4] == [f"{-REFERENCE / 110e3 * 1e6:.3g}".replace("-", "−")] * 3
    high = summary_row(text, "Input current, INP or INN", "shunt at VDD")
    assert high[1] == f"{(2.7 - REFERENCE) / 110e3 * 1e6:.3g}"
    assert high[3] == f"{(3.6 - REFERENCE - 11 * 20e-6 - 11 * 0.1e-6 * 98) / 110e3 * 1e6:.3g}"
    assert "Every run gave its points." in text

    tree, warnings = render(output)
    assert warnings == ""


def test_table_lists_a_failed_sample_and_leaves_it_out(tmp_path):
    output = tmp_path / "drift.rst"
    assert table.main(write_runs(tmp_path, broken_sample=3) + [str(output)]) == 0
    text = output.read_text()

    assert summary_row(text, "Offset drift, sigma")[0].startswith("2 of 3 samples")
    sigma = max(np.std(np.array(SAMPLE_SLOPES[:2]) * 1e6 * factor, ddof=1) for factor in (1, 2, -1))
    assert summary_row(text, "Offset drift, sigma")[2] == f"{sigma:.3g}"
    assert "- sample 3: " in text and "a shifter output sits 500 mV from its rail" in text


def test_table_lists_a_failed_process_run(tmp_path):
    arguments = write_runs(tmp_path)
    os.remove(tmp_path / "processes" / "spec" / "drift" / "ff_3v6" / "drift_125.raw")
    output = tmp_path / "drift.rst"
    assert table.main(arguments + [str(output)]) == 0
    text = output.read_text()
    assert "- ff_3v6: " in text and "lacks the points at 125 C, shunt step 0, sense -0.05 V" in text
    assert summary_row(text, "Gain drift")[0].endswith("ff_3v6 failed")
    assert summary_row(text, "Gain drift")[3] == "5"


def test_table_without_runs_or_with_extra_samples_fails(tmp_path, capsys):
    output = tmp_path / "drift.rst"
    arguments = write_runs(tmp_path)
    write_run(tmp_path / "samples" / "spec" / "drift" / "tt_sample_4")
    assert table.main(arguments + [str(output)]) == 1
    assert "has runs beyond 3 samples (sample 4)" in capsys.readouterr().err

    assert table.main(["--command", "c", "--samples", str(tmp_path / "absent"), "3", "--processes",
                       str(tmp_path / "processes"), str(output)]) == 1
    assert "holds no drift runs" in capsys.readouterr().err
    assert not output.exists()


def test_table_with_one_sample_left_fails(tmp_path, capsys):
    arguments = write_runs(tmp_path, broken_sample=1)
    change(tmp_path / "samples" / "spec" / "drift" / "tt_sample_2", 27, 5, **{"v(xdut.soff)": 0.5})
    assert table.main(arguments + [str(tmp_path / "drift.rst")]) == 1
    assert "1 of 3 samples ran, a sigma needs two or more" in capsys.readouterr().err
