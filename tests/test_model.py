import os
import subprocess
import sys

import numpy as np
import pytest
from scipy.optimize import brentq

from csa import model
from csa.rawfile import RawFileError
from raw_writer import operating_point, write_raw

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# planted corner: a constant-gm stage with a dip at each handover, a Miller stage and the summing poles
VDD = 3.3
REF = 1.2
CC = 5e-12
ZERO = 10e6
POLE = 25e6
FOLD = 40e6
MIRROR = 8e6
LOAD_MIRROR = 3e6
TRANSIMPEDANCE_DC = 7e9
GAIN_P, GAIN_N = 1.0, 1.02
OFFSET_P, OFFSET_N = 1e-3, -2e-3
SUMMING_CURRENT = 20e-9
# AP follows the shunt by 10/11 as in the amplifier, and OUT reaches AM a little weaker than 1/11
NETWORK_PASS = 10 / 11
FEEDBACK = 1 / 11.02
NETWORK_RATIO = NETWORK_PASS / FEEDBACK
HALF = 1e-3
DELTA = 1e-3
FREQUENCY = 10.0 ** np.arange(-2, 8.0001, 0.05)


def pair_gm(common_mode):
    """Each pair fades near its rail; the p pair loses the Zener's share where both conduct."""
    n_on = 1 / (1 + np.exp(-(common_mode - 0.5) / 0.04))
    p_on = 1 / (1 + np.exp((common_mode - 2.8) / 0.04))
    return 130e-6 * p_on * (1 - 0.45 * n_on), 140e-6 * n_on * (1 - 0.5 * p_on)


def write_gm(folder, swap_pairs=False, flip_p=False, offset_p=OFFSET_P):
    """The two sweeps as the bench writes them, downwards in common mode."""
    common_mode = np.round(np.arange(0.1, VDD - 0.1 + 1e-9, 0.005), 6)[::-1]
    gm_p, gm_n = pair_gm(common_mode)
    if swap_pairs:
        gm_p, gm_n = gm_n, gm_p
    tail_p, tail_n = gm_p * 0.09, gm_n * 0.07
    for name, difference in (("plus", 2 * HALF), ("minus", -2 * HALF)):
        p = gm_p * (difference + offset_p)
        n = gm_n * (difference + OFFSET_N)
        servo = GAIN_P * p + GAIN_N * n + SUMMING_CURRENT
        pm, pp = tail_p / 2 + p / 2, tail_p / 2 - p / 2
        if flip_p:
            pm, pp = pp, pm
        probes = {"vservo": servo, "vpp": pp, "vpm": pm, "vnp": tail_n / 2 + n / 2, "vnm": tail_n / 2 - n / 2}
        vectors = {"vcm": common_mode, "v(vdd)": np.full(common_mode.size, VDD), "difference": difference}
        vectors.update({f"i({probe})": value for probe, value in probes.items()})
        write_raw(folder / f"model_gm_{name}.raw", "DC transfer characteristic", vectors)


def planted_output(frequency, cc=CC):
    return -TRANSIMPEDANCE_DC * (1 + 1j * frequency / ZERO) / (
        (1 + 2j * np.pi * frequency * cc * TRANSIMPEDANCE_DC) * (1 + 1j * frequency / POLE))


def planted_folds(frequency):
    fold = 1 / (1 + 1j * frequency / FOLD)
    p = fold * (1 + 1j * frequency / (2 * MIRROR)) / (1 + 1j * frequency / MIRROR)
    return p, p / (1 + 1j * frequency / LOAD_MIRROR)


def write_transfers(folder, cc=CC):
    gn = planted_output(FREQUENCY, cc)
    fold_p, fold_n = planted_folds(FREQUENCY)
    for part, transimpedance in (("gn", gn), ("p", gn * GAIN_P * fold_p), ("n", gn * GAIN_N * fold_n)):
        write_raw(folder / f"model_transfer_{part}.raw", "AC Analysis", {"frequency": FREQUENCY, "z": transimpedance},
                  is_complex=True)


def network_levels(shunt, raised):
    """A linear network: AP and AM with one terminal raised by DELTA, ratio and feedback planted."""
    ap = NETWORK_PASS * shunt + (1 - NETWORK_PASS) * REF
    am = ap.copy()
    if raised == "inp":
        ap = ap + NETWORK_PASS * DELTA
    if raised == "inn":
        am = am + NETWORK_PASS * DELTA
    if raised == "out":
        am = am + FEEDBACK * DELTA
    return ap, am


def write_network(folder):
    shunt = np.round(np.arange(-0.03, 3.42 + 1e-9, 0.01), 6)
    for raised in ("base", "inp", "inn", "out"):
        ap, am = network_levels(shunt, raised)
        write_raw(folder / f"model_network_{raised}.raw", "DC transfer characteristic",
                  {"vcm": shunt, "v(vdd)": np.full(shunt.size, VDD), "delta": DELTA, "v(ap)": ap, "v(am)": am})


def write_noise(folder, points=("mid",)):
    frequency = 10.0 ** np.arange(1, 6.0001, 0.1)
    amplifier = 20e-9 * np.sqrt(1 + 1e3 / frequency)
    shunts = {"low": 0.0, "mid": VDD / 2, "high": VDD}
    for name in points:
        for part, spectrum in (("amplifier", amplifier), ("network", np.full(frequency.size, 17e-9))):
            write_raw(folder / f"model_noise_{part}_{name}.raw", "Noise Spectral Density Curves",
                      {"frequency": frequency, part: spectrum, "shunt_vcm": shunts[name]})


def planted_gbw(common_mode, cc=CC):
    """Unity crossing of the planted response, solved apart from the model's own code."""
    gm_p, gm_n = pair_gm(common_mode)

    def gain(frequency):
        fold_p, fold_n = planted_folds(frequency)
        current = GAIN_P * gm_p * fold_p + GAIN_N * gm_n * fold_n
        return abs(current * planted_output(frequency, cc)) - 1

    return brentq(gain, 1e5, 1e8, xtol=1e-3)


def write_transistors(folder, levels, scale=1.0):
    """Open-loop runs as the transistors would give them, with their GBW scaled by `scale`."""
    for k, level in enumerate(levels):
        frequency = 10.0 ** np.arange(np.log10(3e5), np.log10(3e7) + 1e-9, 0.05)
        gbw = planted_gbw(level) * scale
        write_raw(folder / f"model_openloop_{k}.raw", "AC Analysis",
                  {"frequency": frequency, "a": gbw / (1j * frequency), "vcm": level,
                   "shunt_vcm": (11 * level - REF) / 10, **operating_point(level, REF)}, is_complex=True)


@pytest.fixture
def corner(tmp_path):
    write_gm(tmp_path)
    write_transfers(tmp_path)
    write_network(tmp_path)
    write_noise(tmp_path)
    return tmp_path


LEVELS = [0.1, 0.5, 1.5, 2.8, 3.2]


def run_model(folder, *arguments):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    return subprocess.run([sys.executable, "-m", "csa.model", *arguments, str(folder)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def printed(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


# blocks

def test_planted_stage_gives_its_gm_shares_and_offsets(corner):
    stage = model.read_input_stage(corner)
    gm_p, gm_n = pair_gm(stage.common_mode)
    assert stage.gm_p == pytest.approx(gm_p, rel=1e-9, abs=1e-15)
    assert stage.gm_n == pytest.approx(gm_n, rel=1e-9, abs=1e-15)
    gains = model.summing_gains(stage)
    assert (gains.p, gains.n) == pytest.approx((GAIN_P, GAIN_N), rel=1e-9)
    shares = model.offset_shares(stage, gains)
    assert (shares.p, shares.n) == pytest.approx((OFFSET_P, OFFSET_N), rel=1e-9)
    assert shares.summing == pytest.approx(SUMMING_CURRENT, rel=1e-6)
    expected = (GAIN_P * gm_p * OFFSET_P + GAIN_N * gm_n * OFFSET_N + SUMMING_CURRENT) / (GAIN_P * gm_p + GAIN_N * gm_n)
    assert model.amplifier_offset(stage, gains, shares) == pytest.approx(expected, rel=1e-6)


def test_planted_output_stage_and_fold_poles_are_found(corner):
    frequency, gn = model.read_transfer(corner / "model_transfer_gn.raw")
    output = model.output_stage(frequency, gn)
    assert output.cc == pytest.approx(CC, rel=1e-4)
    assert output.zero == pytest.approx(ZERO, rel=1e-3)
    assert output.pole == pytest.approx(POLE, rel=3e-3)
    assert output.transimpedance_dc == pytest.approx(TRANSIMPEDANCE_DC, rel=1e-3)
    _, p = model.read_transfer(corner / "model_transfer_p.raw")
    _, n = model.read_transfer(corner / "model_transfer_n.raw")
    poles = model.fold_poles(frequency, gn, p, n)
    assert tuple(poles) == pytest.approx((FOLD, MIRROR, LOAD_MIRROR), rel=1e-2)


def test_first_order_gbw_is_gm_over_2_pi_cc():
    far = model.FoldPoles(np.inf, np.inf, np.inf)
    output = model.OutputStage(CC, np.inf, np.inf, TRANSIMPEDANCE_DC)
    gbw = model.unity_gain_frequency(120e-6, 0.5, output, far)
    assert gbw == pytest.approx(120e-6 / (2 * np.pi * CC), rel=1e-6)

    # with the output pole alone, f^2 (1 + f^2/f_o^2) = (gm/(2 pi Cc))^2
    first = 120e-6 / (2 * np.pi * CC)
    with_pole = model.unity_gain_frequency(120e-6, 0.5, output._replace(pole=POLE), far)
    assert with_pole ** 2 * (1 + with_pole ** 2 / POLE ** 2) == pytest.approx(first ** 2, rel=1e-6)


def test_planted_gm_curve_gives_its_gbw_curve(corner):
    corner_data = model.read_corner(corner)
    common_mode, gbw = model.model_gbw(corner_data)
    for level in (0.1, 0.5, 1.65, 2.8, 3.2):
        assert np.interp(level, common_mode, gbw) == pytest.approx(planted_gbw(level), rel=3e-3)


def test_planted_network_gives_its_ratio_and_gain_error(corner):
    network = model.read_network(corner)
    assert network.ratio == pytest.approx(NETWORK_RATIO, rel=1e-9)
    assert network.feedback == pytest.approx(FEEDBACK, rel=1e-9)
    assert network.level == pytest.approx((10 * network.shunt + REF) / 11, rel=1e-9)
    assert model.gain_error_pct(NETWORK_RATIO, FEEDBACK, 1e6) == pytest.approx(
        100 * (NETWORK_RATIO / (1 + 11.02 / 1e6) / 10 - 1), rel=1e-12)


def test_input_noise_adds_in_power_and_refers_through_the_network():
    assert model.input_noise(30e-9, 40e-9, 10, 1 / 11) == pytest.approx(50e-9 * 1.1, rel=1e-12)


# the model against the transistors

def test_model_bench_figures_of_a_planted_corner(corner):
    write_transistors(corner, LEVELS, scale=1 / 1.05)
    figures = printed(run_model(corner))
    assert figures["gbw_error_pct"] == pytest.approx(5.0, abs=0.3)
    assert figures["gbw_error_signed_pct"] > 0
    assert figures["cc_pf"] == pytest.approx(CC * 1e12, rel=1e-3)
    assert figures["gain_error_pct"] == pytest.approx(100 * (NETWORK_RATIO / 10 - 1), abs=2e-3)
    assert figures["offset_p_uv"] == pytest.approx(OFFSET_P * 1e6, rel=1e-6)
    assert figures["input_nv"] == pytest.approx(np.hypot(20 * np.sqrt(1.1), 17) * 1.1, rel=1e-3)
    planted = [planted_gbw(level) for level in np.arange(0.1, 3.2001, 0.005)]
    assert figures["gbw_ratio"] == pytest.approx(max(planted) / min(planted), rel=3e-3)


def test_halved_cc_in_the_block_run_is_caught(corner):
    write_transfers(corner, cc=CC / 2)
    write_transistors(corner, LEVELS)
    figures = printed(run_model(corner))
    assert figures["gbw_error_pct"] > 80
    assert figures["cc_pf"] == pytest.approx(CC / 2 * 1e12, rel=1e-3)


def test_pair_shares_swapped_between_the_pairs_are_caught(corner):
    write_gm(corner, swap_pairs=True)
    write_transistors(corner, LEVELS)
    assert printed(run_model(corner))["gbw_error_pct"] > 10


def test_pair_drains_swapped_fail(corner):
    write_gm(corner, flip_p=True)
    write_transistors(corner, LEVELS)
    result = run_model(corner)
    assert result.returncode != 0
    assert "not about 1 each" in result.stderr


@pytest.mark.parametrize("errors", [(8.0, -9.0), (-9.0, 8.0)])
def test_largest_error_is_picked_in_either_order(errors):
    transistors = {0.5: 1e6, 2.8: 2e6}
    model_gbw = {level: gbw * (1 + error / 100) for (level, gbw), error in zip(transistors.items(), errors)}
    worst_at, worst = model.largest_error(model_gbw, transistors)
    assert worst == pytest.approx(-9.0)
    assert worst_at == list(transistors)[errors.index(-9.0)]


# missing and garbled runs

@pytest.mark.parametrize("name", ["model_gm_minus.raw", "model_transfer_p.raw", "model_network_out.raw",
                                  "model_noise_network_mid.raw"])
def test_missing_block_run_fails(corner, name):
    write_transistors(corner, LEVELS)
    os.remove(corner / name)
    result = run_model(corner)
    assert result.returncode != 0
    assert result.stdout == ""
    assert name in result.stderr


def test_garbled_block_run_fails(corner):
    write_transistors(corner, LEVELS)
    content = (corner / "model_transfer_gn.raw").read_bytes()
    (corner / "model_transfer_gn.raw").write_bytes(content[:-40])
    result = run_model(corner)
    assert result.returncode != 0
    assert "model_transfer_gn.raw" in result.stderr


def test_too_few_transistor_runs_fail(corner):
    write_transistors(corner, LEVELS[:2])
    result = run_model(corner)
    assert result.returncode != 0
    assert "three or more are needed" in result.stderr


def test_block_runs_alone_give_no_comparison(corner):
    fails = run_model(corner, "--runs", "records")
    assert fails.returncode != 0
    assert "model_noise_amplifier_low.raw" in fails.stderr
    write_noise(corner, ("low", "mid", "high"))
    figures = printed(run_model(corner, "--runs", "records"))
    assert "gbw_error_pct" not in figures
    assert "gbw_ratio" in figures
    assert list(printed(run_model(corner, "--runs", "offset"))) == ["offset_uv", "offset_p_uv", "offset_n_uv"]


def test_short_transfer_run_fails(corner):
    keep = FREQUENCY > 1
    gn = planted_output(FREQUENCY[keep])
    write_raw(corner / "model_transfer_gn.raw", "AC Analysis", {"frequency": FREQUENCY[keep], "z": gn}, is_complex=True)
    with pytest.raises(RawFileError, match="does not cover"):
        model.read_corner(corner)


def test_model_needs_a_folder():
    result = run_model("/nonexistent/folder")
    assert result.returncode != 0
    assert "does not exist" in result.stderr
