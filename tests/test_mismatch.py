import pathlib

import numpy as np
import pytest

from csa import rows
from csa.measure import MeasurementError
from csa.post import mismatch

CONFIG_ROOT = pathlib.Path(__file__).resolve().parent / "cases" / "mismatch"
ROOT = pathlib.Path(__file__).resolve().parent.parent


def write_figures(run, figures):
    (run / "post.log").write_text("".join(f"{name} = {value:.8g}\n" for name, value in figures.items()))


def plant(folder, bench, samples, nominal=None, corner="tt"):
    """Sample folders as signoff sim leaves them: a post.log each, or the text given for a failed post; the
    nominal run takes the first sample's figures unless given."""
    (folder / "spec" / bench / corner).mkdir(parents=True)
    nominal = nominal or next((figures for figures in samples if isinstance(figures, dict)), None)
    if nominal is not None:
        write_figures(folder / "spec" / bench / corner, nominal)
    for index, figures in enumerate(samples, start=1):
        run = folder / "spec" / bench / f"{corner}_sample_{index}"
        run.mkdir()
        if isinstance(figures, str):
            (run / "post.log").write_text(figures + "\n")
        elif figures is not None:
            write_figures(run, figures)
    return folder


def taps(value):
    return {f"tap{tap}_mv": value * tap for tap in range(1, 5)}


def test_sample_sigma_of_a_planted_set():
    mean, sigma = mismatch.sample_sigma([-3.0, -1.0, 1.0, 3.0])
    assert mean == pytest.approx(0.0)
    assert sigma == pytest.approx(np.sqrt(20 / 3))
    mean, sigma = mismatch.sample_sigma([2.0, 4.0, 6.0])
    assert (mean, sigma) == (pytest.approx(4.0), pytest.approx(2.0))


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("nan")]])
def test_sigma_needs_two_finite_samples(values):
    with pytest.raises(MeasurementError):
        mismatch.sample_sigma(values)


def test_offset_sigma_per_tap_against_its_row(tmp_path):
    # tap n gets n times the set -1.5, -0.5, 0.5, 1.5, sigma 1.291 n, so tap 4 misses 4 mV
    plant(tmp_path, "offset", [taps(value) for value in (-1.5, -0.5, 0.5, 1.5)])
    samples = mismatch.read_samples(str(tmp_path), "offset", 4, mismatch.TAP_FIGURES)
    lines = mismatch.offset_lines(samples, rows.read_rows("config.toml", root=str(CONFIG_ROOT)))
    sigma = np.sqrt(5 / 3)
    assert [float(line[4]) for line in lines[1:]] == pytest.approx([sigma * tap for tap in range(1, 5)], abs=1e-4)
    assert [line[-1] for line in lines[1:]] == ["met", "met", "met", "MISSED"]
    assert lines[1][:3] == ("offset_tap1", "4", "0")


def test_failed_offset_sample_is_listed(tmp_path):
    plant(tmp_path, "offset", [taps(1.0), "offset: offset.raw: tap 2 is selected 0 times", taps(-1.0), None])
    samples = mismatch.read_samples(str(tmp_path), "offset", 4, mismatch.TAP_FIGURES)
    assert [sample.failure for sample in samples] == [None, "offset: offset.raw: tap 2 is selected 0 times", None,
                                                      "no post.log, the simulation failed"]
    lines = mismatch.offset_lines(samples, rows.read_rows("config.toml", root=str(CONFIG_ROOT)))
    assert lines[1][2] == "2"
    assert lines[1][-1] == "INCOMPLETE, 2 samples failed"


def test_missing_sample_fails(tmp_path):
    plant(tmp_path, "offset", [taps(1.0), taps(-1.0)])
    with pytest.raises(MeasurementError, match="no run of sample 3"):
        mismatch.read_samples(str(tmp_path), "offset", 3, mismatch.TAP_FIGURES)


def test_sample_without_a_figure_fails_that_sample(tmp_path):
    plant(tmp_path, "offset", [{"tap1_mv": 1.0}, taps(-1.0)])
    samples = mismatch.read_samples(str(tmp_path), "offset", 2, mismatch.TAP_FIGURES)
    assert samples[0].failure == "post.log lacks tap2_mv, tap3_mv, tap4_mv"


def openloop(gain, gbw, ratio):
    return {"gain_min_db": gain, "gbw_min_mhz": gbw, "gbw_max_mhz": gbw * ratio, "gbw_ratio": ratio}


def test_openloop_samples_each_held_to_the_rows(tmp_path):
    plant(tmp_path, "openloop", [openloop(113.2, 3.45, 1.21), openloop(69.5, 3.4, 1.22), openloop(110, 1.9, 1.31),
                                 "openloop: ol_1.raw: |H| never falls through 1"])
    samples = mismatch.read_samples(str(tmp_path), "openloop", 4, mismatch.OPENLOOP_FIGURES)
    lines = mismatch.openloop_lines(samples, rows.read_rows("config.toml", root=str(CONFIG_ROOT)))
    verdicts = [line[-1] for line in lines[1:]]
    assert verdicts[0] == "met"
    assert verdicts[1] == "MISSED dc_gain (>= 70 dB)"
    assert verdicts[2] == "MISSED gbw (>= 2 MHz), gbw_ratio (<= 1.3)"
    assert verdicts[3] == "FAILED: openloop: ol_1.raw: |H| never falls through 1"
    assert lines[1][:4] == ("1", "113.2", "3.45", "1.21")


def test_table_names_its_generator(tmp_path):
    plant(tmp_path / "offset", "offset", [taps(value) for value in (-0.5, 0.5, 0.1)])
    plant(tmp_path / "openloop", "openloop", [openloop(113, 3.4, 1.2), openloop(112, 3.3, 1.21)])
    table = tmp_path / "mismatch.txt"
    status = mismatch.main(["--config", "config.toml", "--root", str(CONFIG_ROOT),
                            "--offset", str(tmp_path / "offset"), "3", "--openloop", "tt", str(tmp_path / "openloop"), "2",
                            str(table)])
    assert status == 0
    text = table.read_text().splitlines()
    assert text[0] == "Generated by make mismatch (signoff sim --samples, csa.post.mismatch); do not edit."
    assert "Offset at tt, 3 samples" in text
    assert text[-1] == "0 offset rows and 0 open-loop samples or margins missed or failed."


def test_table_holds_each_corners_open_loop(tmp_path, capsys):
    plant(tmp_path / "offset", "offset", [taps(value) for value in (-0.5, 0.5, 0.1)])
    plant(tmp_path / "typical", "openloop", [openloop(113, 3.4, 1.2), openloop(112, 3.3, 1.21)])
    plant(tmp_path / "cold", "openloop", [openloop(111, 3.1, 1.27), openloop(110, 3.0, 1.31), openloop(110, 3.0, 1.28)],
          corner="ss_cold")
    table = tmp_path / "mismatch.txt"
    status = mismatch.main(["--config", "config.toml", "--root", str(CONFIG_ROOT),
                            "--offset", str(tmp_path / "offset"), "3",
                            "--openloop", "tt", str(tmp_path / "typical"), "2",
                            "--openloop", "ss_cold", str(tmp_path / "cold"), "3", str(table)])
    assert status == 1
    text = table.read_text().splitlines()
    assert "Open loop at tt, 2 samples, each held to the binding rows" in text
    assert "Open loop at ss_cold, 3 samples, each held to the binding rows" in text
    assert text[-1] == "0 offset rows and 2 open-loop samples or margins missed or failed."
    assert capsys.readouterr().out.startswith("mismatch: ss_cold 2 110 3 1.31 MISSED gbw_ratio")


def test_schematic_run_of_a_drawn_configuration_names_no_layout(tmp_path):
    plant(tmp_path / "offset", "offset", [taps(value) for value in (-0.5, 0.5)])
    plant(tmp_path / "openloop", "openloop", [openloop(113, 3.4, 1.2), openloop(113, 3.4, 1.21)])
    for view, expected in (([], "csa_bias, csa_gm, csa_network, csa_output, csa_summing from their extracted layouts"), (["--schematic"], "every cell from its schematic")):
        table = tmp_path / "mismatch.txt"
        status = mismatch.main(["--config", "signoff/senseamp.toml", "--root", str(ROOT), *view,
                                "--offset", str(tmp_path / "offset"), "2", "--openloop", "tt", str(tmp_path / "openloop"), "2",
                                str(table)])
        assert status == 0
        assert expected in table.read_text().splitlines()[1]


def test_missing_run_writes_no_table(tmp_path):
    plant(tmp_path / "offset", "offset", [taps(value) for value in (-0.5, 0.5)])
    table = tmp_path / "mismatch.txt"
    status = mismatch.main(["--config", "config.toml", "--root", str(CONFIG_ROOT),
                            "--offset", str(tmp_path / "offset"), "2", "--openloop", "tt", str(tmp_path / "absent"), "2",
                            str(table)])
    assert status == 1
    assert not table.exists()


def test_project_configuration_holds_the_rows_judged_here():
    root = CONFIG_ROOT.parent.parent.parent
    held = {row.name: row for row in rows.read_rows("signoff/senseamp.toml", root=str(root))}
    assert (held["dc_gain"].low, held["gbw"].low, held["gbw_ratio"].high) == (70, 2.0, 1.30)
    assert all(held[f"offset_tap{tap}"].statistic == "sigma" for tap in range(1, 5))


def margin_of(tmp_path, nominal_ratio, ratios):
    samples = [openloop(112, 3.3, ratio) for ratio in ratios]
    plant(tmp_path / "openloop", "openloop", samples, nominal=openloop(112, 3.3, nominal_ratio))
    table = tmp_path / "mismatch.txt"
    status = mismatch.main(["--config", "config.toml", "--root", str(CONFIG_ROOT),
                            "--openloop", "tt", str(tmp_path / "openloop"), str(len(ratios)), str(table)])
    lines = table.read_text().splitlines()
    return status, lines, lines[lines.index("GBW ratio at tt, the nominal run's figure plus three sigma of the samples") + 3]


def test_ratio_margin_is_the_nominal_plus_three_sigma(tmp_path):
    # samples 1.20, 1.22, 1.24: sigma 0.02, so 1.23 + 0.06
    status, lines, margin = margin_of(tmp_path, 1.23, [1.20, 1.22, 1.24])
    assert status == 0
    assert margin.split()[:5] == ["1.2300", "1.2200", "0.0200", "1.2900", "<="]
    assert margin.endswith("met")
    assert "Offset at tt: not run in this run (OFFSET_SAMPLES=0)." in lines


def test_ratio_margin_over_the_row_fails_though_every_sample_holds(tmp_path):
    # every sample within 1.30, but 1.26 + 3 x 0.02 is 1.32
    status, lines, margin = margin_of(tmp_path, 1.26, [1.29, 1.27, 1.25])
    assert status == 1
    assert margin.split()[3] == "1.3200"
    assert margin.endswith("MISSED")


def test_ratio_margin_without_a_nominal_run_fails(tmp_path):
    folder = plant(tmp_path / "openloop", "openloop", [openloop(112, 3.3, 1.2), openloop(112, 3.3, 1.21)])
    (folder / "spec" / "openloop" / "tt" / "post.log").unlink()
    table = tmp_path / "mismatch.txt"
    status = mismatch.main(["--config", "config.toml", "--root", str(CONFIG_ROOT),
                            "--openloop", "tt", str(folder), "2", str(table)])
    assert status == 1
    assert not table.exists()


def test_mismatch_configuration_with_its_sample_row_judges_the_open_loop(tmp_path):
    held = rows.read_rows("benches/mismatch.toml", root=str(ROOT))
    samples = [mismatch.Sample(1, openloop(112, 3.3, 1.24), None), mismatch.Sample(2, openloop(112, 3.3, 1.31), None)]
    lines = mismatch.openloop_lines(samples, held)
    assert lines[1][-1] == "met"
    assert lines[2][-1].startswith("MISSED gbw_ratio")
