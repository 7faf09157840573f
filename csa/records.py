import argparse
import glob
import os
import re
import sys

import numpy as np

from csa import model
from csa.measure import MeasurementError
from csa.rawfile import RawFileError

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
STEP = 0.01

FAILURES = (RawFileError, MeasurementError, OSError)


def corner_title(folder, name):
    """'tt, 3.3 V, 27 C' from the run's own header."""
    try:
        header = open(os.path.join(folder, "header.spice")).read()
    except OSError:
        return name
    vdd = re.search(r"(?m)^\.param vdd=(\S+)", header)
    temp = re.search(r"(?m)^\.temp (\S+)", header)
    return f"{name}, {vdd[1]} V, {temp[1]} C" if vdd and temp else name


def product_range(corner):
    """Shunt common modes from 0 V to VDD in STEP."""
    count = int(np.floor(corner.stage.vdd / STEP + 1e-6))
    return np.round(np.arange(count + 1) * STEP, 6)


def direct_offset(corner, shunt):
    """The gm sweep's own offset, I_out(0)/gm_total, read through the network as the model's is."""
    level, _, feedback, network_offset = model.at_shunt(corner, shunt)
    stage = corner.stage
    amplifier = model.at(stage, level, stage.current_total / stage.gm_total)
    return model.reading(amplifier, network_offset, feedback)


def sample_folders(root, corner):
    folders = sorted(glob.glob(os.path.join(root, "spec", "model", f"{corner}*sample*")),
                     key=lambda path: int(re.findall(r"\d+", os.path.basename(path))[-1]))
    if not folders:
        raise MeasurementError(f"{root} holds no mismatch sample of {corner}")
    return folders


def mismatch(root, name, shunt):
    """The model's offset reading of each sample that ran, the failures, and the model's largest
    distance from the gm sweep's own offset."""
    curves, failures, distance = [], [], 0.0
    for folder in sample_folders(root, name):
        try:
            corner = model.read_corner(folder, "offset")
            offset, _ = model.offset_curve(corner, shunt)
        except FAILURES as error:
            failures.append(f"{os.path.basename(folder)}: {error}")
            continue
        curves.append(offset)
        distance = max(distance, float(np.max(np.abs(offset - direct_offset(corner, shunt)))))
    return np.array(curves), failures, distance


def offset_table(blocks, samples_root, samples):
    lines = []
    for name in CORNERS:
        folder = os.path.join(blocks, "spec", "model", name)
        title = corner_title(folder, name)
        try:
            corner = model.read_corner(folder, "records")
            shunt = product_range(corner)
            nominal, level = model.offset_curve(corner, shunt)
            share = model.at(corner.stage, level, model.share_p(corner.stage, corner.gains))
            curves, failures, distance = mismatch(samples_root, name, shunt)
        except FAILURES as error:
            lines += [f"corner {title}: no records, {error}", ""]
            continue

        lines.append(f"corner {title}")
        shares = model.offset_shares(corner.stage, corner.gains)
        lines.append(f"nominal pair offsets {shares.p * 1e6:.3f} uV (p) and {shares.n * 1e6:.3f} uV (n), "
                     f"summing-stage current {shares.summing * 1e9:.3f} nA")
        for failure in failures:
            lines.append(f"mismatch sample failed: {failure}")
        if len(curves) < 2:
            lines += [f"mismatch: {len(curves)} of {samples} samples ran, too few for a sigma", ""]
            sigma = np.full(shunt.size, np.nan)
        else:
            sigma = np.std(curves, axis=0, ddof=1)
            lines.append(f"mismatch: {len(curves)} of {samples} samples; the model stays within "
                         f"{distance * 1e6:.2f} uV of each sample's own gm-sweep offset")
        lines.append(f"{'shunt_v':>8} {'input_v':>8} {'p_share':>8} {'nominal_uv':>11} {'sigma_mv':>9}")
        for row in zip(shunt, level, share, nominal, sigma):
            lines.append(f"{row[0]:8.3f} {row[1]:8.4f} {row[2]:8.4f} {row[3] * 1e6:11.3f} {row[4] * 1e3:9.4f}")
        lines.append("")
    return lines


def gain_table(blocks):
    lines = []
    for name in CORNERS:
        folder = os.path.join(blocks, "spec", "model", name)
        title = corner_title(folder, name)
        try:
            corner = model.read_corner(folder, "records")
            shunt = product_range(corner)
            level, ratio, feedback, _ = model.at_shunt(corner, shunt)
            error, a_ol = model.gain_error_curve(corner, shunt)
        except FAILURES as failure:
            lines += [f"corner {title}: no records, {failure}", ""]
            continue
        worst = np.argmax(np.abs(error))
        lines.append(f"corner {title}: largest gain error {error[worst]:.4f} % at {shunt[worst]:.2f} V")
        lines.append(f"{'shunt_v':>8} {'input_v':>8} {'ratio':>9} {'feedback':>9} {'a_ol_db':>8} {'error_pct':>10}")
        for row in zip(shunt, level, ratio, feedback, 20 * np.log10(a_ol), error):
            lines.append(f"{row[0]:8.3f} {row[1]:8.4f} {row[2]:9.5f} {row[3]:9.6f} {row[4]:8.2f} {row[5]:10.5f}")
        lines.append("")
    return lines


def noise_table(blocks):
    lines = []
    for name in CORNERS:
        folder = os.path.join(blocks, "spec", "model", name)
        title = corner_title(folder, name)
        try:
            corner = model.read_corner(folder, "records")
            spectra = {point: model.noise_spectrum(corner, point) for point in model.NOISE_POINTS["records"]}
        except FAILURES as error:
            lines += [f"corner {title}: no records, {error}", ""]
            continue
        frequency = spectra["mid"][0]
        if any(len(spectrum[0]) != len(frequency) or np.any(spectrum[0] != frequency) for spectrum in spectra.values()):
            lines += [f"corner {title}: no records, the noise runs have different frequencies", ""]
            continue
        shunts = ", ".join(f"{point} {spectrum[4]:.2f} V" for point, spectrum in spectra.items())
        lines.append(f"corner {title}: shunt common modes {shunts}")
        lines.append(f"{'hz':>10} {'low_nv':>8} {'mid_nv':>8} {'high_nv':>8} {'mid_amplifier_nv':>17} {'mid_network_nv':>15}")
        _, mid, amplifier, network, _ = spectra["mid"]
        for k, point in enumerate(frequency):
            lines.append(f"{point:10.4g} {spectra['low'][1][k] * 1e9:8.2f} {mid[k] * 1e9:8.2f} "
                         f"{spectra['high'][1][k] * 1e9:8.2f} {amplifier[k] * 1e9:17.2f} {network[k] * 1e9:15.2f}")
        lines.append("")
    return lines


HEADERS = {
    "offset": "The model's offset reading (OUT - REF)/11 with both inputs on one node, against the shunt's common "
              "mode, with the amplifier's input level and the p pair's share of gm there. nominal_uv is the model "
              "on the extracted core at the corner; sigma_mv is its spread over the fixed-seed mismatch samples of "
              "the schematic, each sample's model built from that sample's own block runs.",
    "gain_error": "The model's gain error (OUT - REF)/(10 (INP - INN)) - 1 against the shunt's common mode, from the "
                  "network's ratio with its gates, its feedback factor and the open-loop gain gm_total Z(0), on the "
                  "extracted core.",
    "noise": "The model's input noise referred to the shunt, from .noise of the follower and of the network with "
             "OUT held, on the extracted core, at shunt common modes of 0 V, VDD/2 and VDD, with the amplifier's "
             "and the network's parts at VDD/2.",
}


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m csa.records",
                                     description="model records of offset, gain error and noise at the four corners")
    parser.add_argument("--command", required=True, help="the command that made the runs, for the tables' first line")
    parser.add_argument("--blocks", required=True, help="signoff sim output folder of the records runs")
    parser.add_argument("--mismatch", required=True, help="signoff sim output folder of the offset mismatch runs")
    parser.add_argument("--samples", type=int, required=True, help="mismatch samples asked for at each corner")
    parser.add_argument("folder", help="folder to write offset.txt, gain_error.txt and noise.txt in")
    options = parser.parse_args(arguments)

    tables = {
        "offset": offset_table(options.blocks, options.mismatch, options.samples),
        "gain_error": gain_table(options.blocks),
        "noise": noise_table(options.blocks),
    }
    os.makedirs(options.folder, exist_ok=True)
    missing = 0
    for name, lines in tables.items():
        missing += sum(": no records," in line or "failed:" in line for line in lines)
        first = f"Generated by {options.command} (csa.records, benches/model.py), model figures from block runs."
        with open(os.path.join(options.folder, f"{name}.txt"), "w") as stream:
            stream.write("\n".join([first, HEADERS[name], ""] + lines))
    if missing:
        print(f"records: {missing} corners or samples gave no record; the tables list them", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
