import argparse
import glob
import os
import sys
from typing import NamedTuple

import numpy as np
from scipy.optimize import brentq, least_squares

from csa import measure, rawfile
from csa.measure import MeasurementError
from csa.post import report
from csa.post.openloop import open_loop_gbw
from csa.rawfile import RawFileError

RAIL_MARGIN = 0.1
GAIN = 10.0

# Cc is read where the Miller integrator holds alone, the poles and the zero fitted around the crossing
CC_FREQUENCY = 100e3
FIT_BAND = (0.5e6, 10e6)

# the summing stage's current gains are read far below its poles, the DC transimpedance below the dominant pole
CURRENT_GAIN_FREQUENCY = 1e3
LOWEST_FREQUENCY = 0.1

# the summing stage's shares must add up to gm_total within this, or the decomposition is wrong
SHARE_TOLERANCE = 0.01

NOISE_FREQUENCY = 10e3

# noise points that each kind of run simulates
NOISE_POINTS = {"signoff": ("mid",), "records": ("low", "mid", "high"), "offset": ()}


# input stage into the summing stage

class InputStage(NamedTuple):
    """gm and zero-input currents against common mode, each pair's oriented so that its gm is positive."""
    common_mode: np.ndarray
    vdd: float
    gm_total: np.ndarray
    gm_p: np.ndarray
    gm_n: np.ndarray
    current_total: np.ndarray
    current_p: np.ndarray
    current_n: np.ndarray
    tail_p: np.ndarray
    tail_n: np.ndarray


def read_sweep(path):
    """One gm sweep, sorted by common mode, with its input difference."""
    plot = rawfile.read_one(path, "DC")
    common_mode = report.along(plot, "vcm")
    order = np.argsort(common_mode)
    currents = {name: plot.real_vector(f"i({name})")[order] for name in ("vservo", "vpp", "vpm", "vnp", "vnm")}
    return common_mode[order], report.constant(plot, "vdd"), report.constant(plot, "difference"), currents


def read_input_stage(folder):
    """The two gm sweeps of one circuit, with the input difference of one sweep reversed in the other."""
    (common_mode, vdd, plus, up), (other, _, minus, down) = (
        read_sweep(os.path.join(folder, f"model_gm_{name}.raw")) for name in ("plus", "minus"))
    if len(other) != len(common_mode) or np.any(np.abs(other - common_mode) > 1e-9):
        raise MeasurementError(f"{folder}: the two gm sweeps have different common modes")
    difference = plus - minus
    if plus <= 0 or minus >= 0:
        raise MeasurementError(f"{folder}: the gm sweeps' input differences are {plus:g} and {minus:g} V, "
                               "a positive and a negative one are expected")

    # PMOS drains push current into the fold, NMOS drains pull it from their loads
    p_up, p_down = up["vpm"] - up["vpp"], down["vpm"] - down["vpp"]
    n_up, n_down = up["vnp"] - up["vnm"], down["vnp"] - down["vnm"]
    # currents at zero input, between the two sweeps
    zero_input = -minus / difference
    return InputStage(
        common_mode=common_mode,
        vdd=vdd,
        gm_total=(up["vservo"] - down["vservo"]) / difference,
        gm_p=(p_up - p_down) / difference,
        gm_n=(n_up - n_down) / difference,
        current_total=down["vservo"] + zero_input * (up["vservo"] - down["vservo"]),
        current_p=p_down + zero_input * (p_up - p_down),
        current_n=n_down + zero_input * (n_up - n_down),
        tail_p=(up["vpp"] + up["vpm"] + down["vpp"] + down["vpm"]) / 2,
        tail_n=(up["vnp"] + up["vnm"] + down["vnp"] + down["vnm"]) / 2,
    )


def at(stage, common_mode, values):
    if np.min(common_mode) < stage.common_mode[0] - 1e-6 or np.max(common_mode) > stage.common_mode[-1] + 1e-6:
        raise MeasurementError(f"common mode {np.min(common_mode):.4g} .. {np.max(common_mode):.4g} V lies outside "
                               f"the gm sweep's {stage.common_mode[0]:.4g} .. {stage.common_mode[-1]:.4g} V")
    return np.interp(common_mode, stage.common_mode, values)


class SummingGains(NamedTuple):
    p: float
    n: float


def summing_gains(stage):
    """Current gains of the summing stage from each pair, from gm_total = a_p gm_p + a_n gm_n."""
    pairs = np.column_stack([stage.gm_p, stage.gm_n])
    (gain_p, gain_n), *_ = np.linalg.lstsq(pairs, stage.gm_total, rcond=None)
    residual = np.max(np.abs(pairs @ [gain_p, gain_n] - stage.gm_total)) / np.max(stage.gm_total)
    if residual > SHARE_TOLERANCE:
        raise MeasurementError(f"the pairs' gm add up to gm_total only within {residual:.2%} of its largest value")
    if not (0.5 < gain_p < 1.5 and 0.5 < gain_n < 1.5):
        raise MeasurementError(f"the summing stage passes {gain_p:.3g} of the p pair and {gain_n:.3g} of the n pair, "
                               "not about 1 each")
    return SummingGains(gain_p, gain_n)


def share_p(stage, gains):
    """The p pair's share of the summing stage's output current."""
    p = gains.p * stage.gm_p
    return p / (p + gains.n * stage.gm_n)


# summing stage and output stage, from their transimpedances to OUT

class OutputStage(NamedTuple):
    cc: float
    zero: float
    pole: float
    transimpedance_dc: float


class FoldPoles(NamedTuple):
    fold: float
    mirror: float
    load_mirror: float


def read_transfer(path):
    plot = report.read_ac(path)
    frequency = plot.real_vector("frequency")
    transimpedance = plot.vector("z")
    if frequency[0] > LOWEST_FREQUENCY or frequency[-1] < FIT_BAND[1]:
        raise RawFileError(path, f"runs from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, which does not cover "
                                 f"{LOWEST_FREQUENCY:.4g} .. {FIT_BAND[1]:.4g} Hz")
    return frequency, transimpedance


def interpolate(frequency, response, point):
    """A response at one frequency, its magnitude and phase interpolated in log frequency."""
    log_frequency = np.log10(frequency)
    magnitude = np.interp(np.log10(point), log_frequency, np.log(np.abs(response)))
    phase = np.interp(np.log10(point), log_frequency, np.unwrap(np.angle(response)))
    return np.exp(magnitude + 1j * phase)


def output_stage(frequency, transimpedance):
    """Z(f) = (1 + jf/f_z) / (j 2 pi f Cc (1 + jf/f_o)) from GN to OUT, with the nulling zero and the output pole."""
    at_cc = interpolate(frequency, transimpedance, CC_FREQUENCY)
    cc = 1 / (2 * np.pi * CC_FREQUENCY * abs(at_cc))

    # H = (1 + jf/f_z)/(1 + jf/f_o) is linear in 1/f_z and 1/f_o: H/f_o - 1/f_z = -j(1 - H)/f;
    # the stage inverts, and only the sign of j f Z(f) is taken from Cc's frequency, whose phase
    # already holds half a degree of the zero and the pole
    sign = np.sign((1j * at_cc).real)
    band = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    shape = sign * transimpedance[band] * 2j * np.pi * frequency[band] * cc
    right = -1j * (1 - shape) / frequency[band]
    rows = np.concatenate([np.column_stack([shape.real, -np.ones(shape.size)]),
                           np.column_stack([shape.imag, np.zeros(shape.size)])])
    (inverse_pole, inverse_zero), *_ = np.linalg.lstsq(rows, np.concatenate([right.real, right.imag]), rcond=None)
    if inverse_pole <= 0:
        raise MeasurementError(f"the output stage's fitted pole is at {1 / inverse_pole:.4g} Hz, not a left-half-plane pole")
    zero = 1 / inverse_zero if inverse_zero > 0 else np.inf
    return OutputStage(cc, zero, 1 / inverse_pole, abs(transimpedance[0]))


def output_shape(frequency, output):
    return (1 + 1j * frequency / output.zero) / (1 + 1j * frequency / output.pole)


def fold_responses(frequency, poles):
    """The summing stage's current transfer from each pair's drains to GN.

    Half of the p pair's signal reaches GN through the fold node alone and half through the
    bottom mirror as well, which gives a pole-zero doublet; the n pair's goes through its load
    mirror first."""
    fold = 1 / (1 + 1j * frequency / poles.fold)
    mirror = (1 + 1j * frequency / (2 * poles.mirror)) / (1 + 1j * frequency / poles.mirror)
    p = fold * mirror
    return p, p / (1 + 1j * frequency / poles.load_mirror)


def fold_poles(frequency, gn, p, n):
    """Fold, mirror and load-mirror poles from the transimpedances of each pair's drains over that of GN."""
    band = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])

    def normalised(transimpedance):
        transfer = transimpedance / gn
        return transfer[band] / interpolate(frequency, transfer, CURRENT_GAIN_FREQUENCY)

    measured_p, measured_n = normalised(p), normalised(n)

    def residual(log_poles):
        model_p, model_n = fold_responses(frequency[band], FoldPoles(*np.exp(log_poles)))
        errors = np.concatenate([model_p / measured_p - 1, model_n / measured_n - 1])
        return np.concatenate([errors.real, errors.imag])

    solution = least_squares(residual, np.log([4 * FIT_BAND[1], FIT_BAND[1], FIT_BAND[1]]))
    if not solution.success:
        raise MeasurementError(f"the fold poles do not fit: {solution.message}")
    return FoldPoles(*np.exp(solution.x))


# GBW

def open_loop_gain(frequency, gm_total, p_share, output, poles):
    """A(f) = gm_total / (j 2 pi f Cc) with the output stage's shape and each pair's fold response by its share."""
    fold_p, fold_n = fold_responses(frequency, poles)
    return gm_total / (2j * np.pi * frequency * output.cc) * output_shape(frequency, output) * (
        p_share * fold_p + (1 - p_share) * fold_n)


def unity_gain_frequency(gm_total, p_share, output, poles):
    first_order = gm_total / (2 * np.pi * output.cc)

    def excess(frequency):
        return abs(open_loop_gain(frequency, gm_total, p_share, output, poles)) - 1

    low, high = first_order / 10, first_order * 10
    if excess(low) <= 0 or excess(high) >= 0:
        raise MeasurementError(f"|A| does not fall through 1 between {low:.4g} and {high:.4g} Hz")
    return brentq(excess, low, high, xtol=1e-6 * first_order)


def gbw_curve(stage, gains, output, poles):
    shares = share_p(stage, gains)
    return np.array([unity_gain_frequency(gm, share, output, poles) for gm, share in zip(stage.gm_total, shares)])


def largest_error(model, transistors):
    """(common mode, error in %) of the model's GBW against the transistors' that is largest in magnitude."""
    errors = {common_mode: 100 * (model[common_mode] / gbw - 1) for common_mode, gbw in transistors.items()}
    return measure.worst_entry(errors)


# network and gain error

class Network(NamedTuple):
    """The network with its shunt gates at each shunt common mode, OUT at REF and no shunt voltage."""
    shunt: np.ndarray
    level: np.ndarray
    ratio: np.ndarray
    feedback: np.ndarray
    offset: np.ndarray


def read_network(folder):
    """The network as it is and with INP, INN or OUT raised, each sweep of the same circuit."""
    runs = {}
    for name in ("base", "inp", "inn", "out"):
        path = os.path.join(folder, f"model_network_{name}.raw")
        plot = rawfile.read_one(path, "DC")
        runs[name] = (report.along(plot, "vcm"), report.constant(plot, "delta"),
                      plot.real_vector("v(ap)"), plot.real_vector("v(am)"))
    shunt, delta, ap, am = runs["base"]
    for name, (other, other_delta, _, _) in runs.items():
        if len(other) != len(shunt) or np.any(np.abs(other - shunt) > 1e-9) or other_delta != delta:
            raise MeasurementError(f"{folder}: the network sweep with {name} raised runs over other points")
    if delta <= 0:
        raise MeasurementError(f"{folder}: the network's perturbation is {delta:g} V")

    # AP = AM at the amplifier's inputs: a dINP - c dINN = d dOUT, so OUT - REF = (a + c)/(2d) (INP - INN)
    a = (runs["inp"][2] - ap) / delta
    c = (runs["inn"][3] - am) / delta
    d = (runs["out"][3] - am) / delta
    if np.any(d <= 0) or np.any(a <= 0) or np.any(c <= 0):
        raise MeasurementError(f"{folder}: a terminal of the network does not reach AP or AM")
    return Network(shunt, ap, (a + c) / (2 * d), d, ap - am)


def closed_loop_gain(ratio, feedback, a_ol):
    return ratio / (1 + 1 / (a_ol * feedback))


def gain_error_pct(ratio, feedback, a_ol):
    return 100 * (closed_loop_gain(ratio, feedback, a_ol) / GAIN - 1)


# offset against common mode

class OffsetShares(NamedTuple):
    """Each pair's input offset, and the summing stage's own current: fixed, plus a share of each pair's tail."""
    p: float
    n: float
    summing: float
    summing_p: float
    summing_n: float


def pair_offset(gm, current):
    """Vos of a pair from current = gm Vos, weighted by gm so that a pair that is off does not count."""
    return np.sum(gm * current) / np.sum(gm * gm)


def offset_shares(stage, gains):
    vos_p = pair_offset(stage.gm_p, stage.current_p)
    vos_n = pair_offset(stage.gm_n, stage.current_n)
    summing = stage.current_total - gains.p * stage.current_p - gains.n * stage.current_n
    tails = np.column_stack([np.ones(stage.common_mode.size), stage.tail_p, stage.tail_n])
    (fixed, from_p, from_n), *_ = np.linalg.lstsq(tails, summing, rcond=None)
    return OffsetShares(vos_p, vos_n, fixed, from_p, from_n)


def amplifier_offset(stage, gains, shares):
    """Vos(Vcm) = (a_p gm_p Vos_p + a_n gm_n Vos_n + I_s(Vcm)) / gm_total, in series with INP."""
    summing = shares.summing + shares.summing_p * stage.tail_p + shares.summing_n * stage.tail_n
    return (gains.p * stage.gm_p * shares.p + gains.n * stage.gm_n * shares.n + summing) / stage.gm_total


def reading(amplifier, network_offset, feedback):
    """(OUT - REF)/11 with both inputs on one node, as the test mode reads it."""
    return (amplifier + network_offset) / (11 * feedback)


# noise

def read_noise(path, name):
    plot = rawfile.read_one(path, "noise")
    return plot.real_vector("frequency"), plot.real_vector(name), report.constant(plot, "shunt_vcm")


def input_noise(amplifier, network, ratio, feedback):
    """Both blocks' noise sits at the amplifier's input, so it reaches the shunt through 1/(ratio x feedback)."""
    return np.sqrt(amplifier ** 2 + network ** 2) / (ratio * feedback)


# one corner

class Corner(NamedTuple):
    """The block runs of one corner; a run that the kind of run left out is None."""
    stage: InputStage
    gains: SummingGains
    network: Network
    output: OutputStage = None
    poles: FoldPoles = None
    noise: dict = None


def read_corner(folder, runs="signoff"):
    def path(name):
        return os.path.join(folder, name)

    stage = read_input_stage(folder)
    corner = Corner(stage, summing_gains(stage), read_network(folder))
    if runs == "offset":
        return corner

    frequency, gn = read_transfer(path("model_transfer_gn.raw"))
    transfers = [read_transfer(path(f"model_transfer_{part}.raw")) for part in ("p", "n")]
    if any(len(other) != len(frequency) or np.any(other != frequency) for other, _ in transfers):
        raise MeasurementError(f"{folder}: the transfer runs have different frequencies")

    noise = {}
    for name in NOISE_POINTS[runs]:
        amplifier = read_noise(path(f"model_noise_amplifier_{name}.raw"), "amplifier")
        network = read_noise(path(f"model_noise_network_{name}.raw"), "network")
        if len(amplifier[0]) != len(network[0]) or np.any(amplifier[0] != network[0]):
            raise MeasurementError(f"{folder}: the {name} noise runs have different frequencies")
        noise[name] = (amplifier[0], amplifier[1], network[1], network[2])
    return corner._replace(output=output_stage(frequency, gn), poles=fold_poles(frequency, gn, *(z for _, z in transfers)),
                           noise=noise)


def at_shunt(corner, shunt):
    """Amplifier input level, network ratio, feedback factor and network offset at shunt common modes."""
    network = corner.network
    if np.min(shunt) < network.shunt[0] - 1e-6 or np.max(shunt) > network.shunt[-1] + 1e-6:
        raise MeasurementError(f"shunt common mode {np.min(shunt):.4g} .. {np.max(shunt):.4g} V lies outside the "
                               f"network sweep's {network.shunt[0]:.4g} .. {network.shunt[-1]:.4g} V")
    return [np.interp(shunt, network.shunt, vector)
            for vector in (network.level, network.ratio, network.feedback, network.offset)]


def shunt_range(corner):
    """The network sweep's points over the product's shunt range, 0 V to VDD."""
    shunt, vdd = corner.network.shunt, corner.stage.vdd
    if shunt[0] > 1e-6 or shunt[-1] < vdd - 1e-6:
        raise MeasurementError(f"the network sweep runs from {shunt[0]:.4g} to {shunt[-1]:.4g} V, not over 0 .. {vdd:.4g} V")
    return shunt[(shunt >= -1e-6) & (shunt <= vdd + 1e-6)]


def offset_curve(corner, shunt):
    """The test mode's reading against shunt common mode, and the amplifier's input level there."""
    level, _, feedback, network_offset = at_shunt(corner, shunt)
    amplifier = amplifier_offset(corner.stage, corner.gains, offset_shares(corner.stage, corner.gains))
    return reading(at(corner.stage, level, amplifier), network_offset, feedback), level


def gain_error_curve(corner, shunt):
    level, ratio, feedback, _ = at_shunt(corner, shunt)
    a_ol = at(corner.stage, level, corner.stage.gm_total) * corner.output.transimpedance_dc
    return gain_error_pct(ratio, feedback, a_ol), a_ol


def noise_spectrum(corner, name):
    """Frequency and input noise referred to the shunt, with the amplifier's and the network's parts."""
    frequency, amplifier, network, shunt = corner.noise[name]
    _, ratio, feedback, _ = at_shunt(corner, shunt)
    scale = ratio * feedback
    return frequency, input_noise(amplifier, network, ratio, feedback), amplifier / scale, network / scale, shunt


def noise_at(corner, name, point):
    frequency, total, *_ = noise_spectrum(corner, name)
    return float(np.exp(np.interp(np.log(point), np.log(frequency), np.log(total))))


def model_gbw(corner):
    """The model's GBW over the gm sweep, checked to cover 0.1 V to VDD - 0.1 V."""
    stage = corner.stage
    gbw = gbw_curve(stage, corner.gains, corner.output, corner.poles)
    return measure.window(stage.common_mode, gbw, RAIL_MARGIN, stage.vdd - RAIL_MARGIN)


def transistor_gbw(folder):
    """{common mode: (shunt common mode, GBW)} of the transistors' open-loop runs."""
    paths = sorted(glob.glob(os.path.join(folder, "model_openloop_*.raw")))
    if len(paths) < 3:
        raise MeasurementError(f"{folder} holds {len(paths)} transistor open-loop runs, three or more are needed")
    points = {}
    for path in paths:
        common_mode, gbw = open_loop_gbw(path)
        points[round(common_mode, 6)] = (report.constant(report.read_ac(path), "shunt_vcm"), gbw)
    return points


def offset_figures(corner):
    shunt = shunt_range(corner)
    offset, _ = offset_curve(corner, shunt)
    shares = offset_shares(corner.stage, corner.gains)
    return [("offset_uv", measure.worst_entry(dict(zip(shunt, offset)))[1] * 1e6),
            ("offset_p_uv", shares.p * 1e6), ("offset_n_uv", shares.n * 1e6)]


def block_figures(corner):
    common_mode, gbw = model_gbw(corner)
    lowest_at, lowest = measure.lowest_entry(dict(zip(common_mode, gbw)))
    shunt = shunt_range(corner)
    gain_error, a_ol = gain_error_curve(corner, shunt)
    output, poles = corner.output, corner.poles
    return [
        ("gbw_ratio", measure.gbw_ratio(gbw)),
        ("gbw_min_mhz", lowest / 1e6),
        ("gbw_max_mhz", gbw.max() / 1e6),
        ("vcm_gbw_min", lowest_at),
        ("cc_pf", output.cc * 1e12),
        ("output_pole_mhz", output.pole / 1e6),
        ("zero_mhz", output.zero / 1e6),
        ("fold_pole_mhz", poles.fold / 1e6),
        ("mirror_pole_mhz", poles.mirror / 1e6),
        ("load_mirror_pole_mhz", poles.load_mirror / 1e6),
        ("gain_min_db", 20 * np.log10(a_ol.min())),
        ("gain_error_pct", measure.worst_entry(dict(zip(shunt, gain_error)))[1]),
        ("input_nv", noise_at(corner, "mid", NOISE_FREQUENCY) * 1e9),
    ]


def comparison_figures(corner, folder):
    """The model's GBW against the transistors' at their common modes, each mapped to its shunt
    common mode and back through the network, so that the gates' drop is the same in both."""
    common_mode, gbw = model_gbw(corner)
    transistors = transistor_gbw(folder)
    model = {point: float(np.interp(at_shunt(corner, shunt)[0], common_mode, gbw))
             for point, (shunt, _) in transistors.items()}
    worst_at, worst = largest_error(model, {point: value for point, (_, value) in transistors.items()})
    measured = [value for _, value in transistors.values()]
    return [("gbw_error_pct", abs(worst)), ("gbw_error_signed_pct", worst), ("vcm_gbw_error", worst_at),
            ("transistor_gbw_ratio", measure.gbw_ratio(measured))]


def figures(folder, runs="signoff"):
    corner = read_corner(folder, runs)
    if runs == "offset":
        return offset_figures(corner)
    results = block_figures(corner) + offset_figures(corner)
    if runs == "signoff":
        results = comparison_figures(corner, folder) + results
    return results


def main(arguments):
    parser = argparse.ArgumentParser(
        prog="python3 -m csa.model",
        description="the model's figures from the block runs in a run folder (default $SIGNOFF_DIR), "
                    "and with --runs signoff its GBW against the transistors' open loop")
    parser.add_argument("--runs", choices=list(NOISE_POINTS), default="signoff",
                        help="the kind of run that made the folder, as given to benches/model.py")
    parser.add_argument("folder", nargs="?")
    options = parser.parse_args(arguments)
    try:
        folder = report.signoff_folder([options.folder] if options.folder else [])
        lines = report.format_figures(figures(folder, options.runs))
    except (RawFileError, MeasurementError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
