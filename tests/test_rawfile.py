import os
import shutil

import numpy as np
import pytest

from csa import rawfile
from csa.rawfile import RawFileError

CASES = os.path.join(os.path.dirname(__file__), "cases")
CORNER_FREQUENCY = 1 / (2 * np.pi * 1e3 * 1e-9)


def case(name):
    return os.path.join(CASES, name)


def copy_case(name, tmp_path):
    return shutil.copy(case(name), tmp_path / name)


@pytest.mark.parametrize("name", ["rc_ac_binary.raw", "rc_ac_ascii.raw"])
def test_ac_plot_is_the_rc_pole(name):
    plot = rawfile.read_one(case(name), "AC")
    frequency = plot.real_vector("frequency")
    expected = 1 / (1 + 1j * frequency / CORNER_FREQUENCY)

    assert plot.is_complex
    assert len(plot) == 9
    assert np.allclose(plot.vector("out"), expected, rtol=1e-9, atol=0)
    assert np.allclose(plot.vector("v(in)"), 1, rtol=1e-12, atol=0)


def test_binary_and_ascii_agree():
    for analysis in ("ac", "tran"):
        binary = rawfile.read(case(f"rc_{analysis}_binary.raw"))[0]
        ascii_ = rawfile.read(case(f"rc_{analysis}_ascii.raw"))[0]
        assert binary.names == ascii_.names
        assert np.allclose(binary.data, ascii_.data, rtol=1e-14, atol=1e-30)


def test_transient_follows_the_step():
    plot = rawfile.read_one(case("rc_tran_binary.raw"), "Transient")
    time = plot.real_vector("time")
    source = plot.real_vector("in")
    output = plot.real_vector("out")

    assert not plot.is_complex
    assert time[0] == 0 and time[-1] == pytest.approx(3e-6)
    assert np.all(source[time <= 1e-6] == 0)
    assert np.all(source[time >= 1.1e-6] == pytest.approx(1))
    assert output[-1] == pytest.approx(1 - np.exp(-1.9), rel=0.02)


def test_appended_plots_read_in_order():
    plots = rawfile.read(case("rc_two_plots.raw"))

    assert [plot.name for plot in plots] == ["AC Analysis", "Transient Analysis"]
    assert [plot.is_complex for plot in plots] == [True, False]
    assert np.allclose(plots[0].vector("out"), rawfile.read(case("rc_ac_binary.raw"))[0].vector("out"))
    with pytest.raises(RawFileError, match="2 plots"):
        rawfile.read_one(case("rc_two_plots.raw"), "AC")


def test_wrong_analysis_and_missing_vector_fail():
    with pytest.raises(RawFileError, match="Transient plot is expected"):
        rawfile.read_one(case("rc_ac_binary.raw"), "Transient")
    plot = rawfile.read_one(case("rc_ac_binary.raw"), "AC")
    with pytest.raises(RawFileError, match="no vector 'a'.*frequency, v\\(out\\), v\\(in\\)"):
        plot.vector("a")
    with pytest.raises(RawFileError, match="is complex"):
        plot.real_vector("out")


def test_missing_and_empty_files_fail(tmp_path):
    with pytest.raises(RawFileError, match="cannot be read"):
        rawfile.read(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        rawfile.read(tmp_path / "empty.raw")


@pytest.mark.parametrize("name", ["rc_ac_binary.raw", "rc_tran_binary.raw", "rc_two_plots.raw"])
def test_cut_binary_data_fails(name, tmp_path):
    path = copy_case(name, tmp_path)
    content = path.read_bytes()
    path.write_bytes(content[:-20])

    with pytest.raises(RawFileError, match="truncated") as error:
        rawfile.read(path)
    assert str(path) in str(error.value)


@pytest.mark.parametrize("name", ["rc_ac_ascii.raw", "rc_tran_ascii.raw"])
def test_cut_ascii_data_fails(name, tmp_path):
    path = copy_case(name, tmp_path)
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:-4]))

    with pytest.raises(RawFileError, match="truncated"):
        rawfile.read(path)


@pytest.mark.parametrize("old, new, problem", [
    ("No. Points: 9", "No. Points: 9x", "not a whole number"),
    ("Flags: complex", "Flags: smooth", "neither real nor complex"),
    ("No. Variables: 3", "No. Variables: 4", "variable"),
    ("Plotname: AC Analysis", "Plotname AC Analysis", "garbled header line"),
    ("Title:", "Tilte:", "not 'Title:'"),
    ("\t1\tv(out)\tvoltage", "\t7\tv(out)\tvoltage", "garbled variable line"),
])
def test_garbled_header_fails(old, new, problem, tmp_path):
    for name in ("rc_ac_binary.raw", "rc_ac_ascii.raw"):
        path = copy_case(name, tmp_path)
        content = path.read_bytes()
        assert old.encode() in content
        path.write_bytes(content.replace(old.encode(), new.encode(), 1))

        with pytest.raises(RawFileError, match=problem):
            rawfile.read(path)


def test_non_numeric_value_fails(tmp_path):
    path = copy_case("rc_tran_ascii.raw", tmp_path)
    lines = path.read_text().splitlines(keepends=True)
    row = next(index for index, line in enumerate(lines) if line.startswith(" 5\t"))
    lines[row + 1] = "\t1.2345e-0x\n"
    path.write_text("".join(lines))

    with pytest.raises(RawFileError, match="point 5 has a value '1.2345e-0x' that is not a number"):
        rawfile.read(path)


def test_non_finite_binary_value_fails(tmp_path):
    path = copy_case("rc_tran_binary.raw", tmp_path)
    content = path.read_bytes()
    path.write_bytes(content[:-8] + np.array([np.nan]).tobytes())

    with pytest.raises(RawFileError, match="not a finite number"):
        rawfile.read(path)


def test_scalar_made_by_let_is_one_value():
    plot = rawfile.read_one(os.path.join(CASES, "openloop", "ol_coarse_0.20.raw"), "AC")
    assert plot.names[:3] == ["frequency", "a", "vcm"]
    assert plot.lengths[:3] == [29, 29, 1]
    assert plot.real_vector("dc_shunt") == pytest.approx([(11 * 0.2 - 1.2) / 10], abs=1e-12)
    assert plot.real_vector("vcm") == pytest.approx([0.2], abs=0)
    assert len(plot.vector("a")) == 29


@pytest.mark.parametrize("old, new, problem", [
    (b"Flags: complex", b"Flags: complex unpadded", "unpadded"),
    (b"No. Points: 9\n", b"No. Points: 9\nDimensions: 3,3\n", "nested sweeps"),
    (b"\t2\tv(in)\tvoltage", b"\t2\tv(in)\tvoltage dims=3,3", "multidimensional"),
])
def test_unpadded_and_nested_plots_fail(old, new, problem, tmp_path):
    path = copy_case("rc_ac_binary.raw", tmp_path)
    content = path.read_bytes()
    assert old in content
    path.write_bytes(content.replace(old, new, 1))
    with pytest.raises(RawFileError, match=problem):
        rawfile.read(path)


def test_writer_reads_back_as_ngspice_wrote_it(tmp_path):
    from raw_writer import write_raw
    original = rawfile.read_one(case("rc_ac_binary.raw"), "AC")
    path = tmp_path / "copy.raw"
    write_raw(path, original.name, {name: original.vector(name) for name in original.names}, is_complex=True)
    copy = rawfile.read_one(path, "AC")
    assert copy.names == original.names and copy.types == original.types
    assert np.array_equal(copy.data, original.data)
