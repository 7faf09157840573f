import math
import os
import subprocess
import sys

import pytest

from csa.post import noise, report
from raw_writer import write_raw

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# a planted noise plot at gain 10: 44 network units at 20 nV/rtHz each at OUT, eight gate devices at
# 5 nV/rtHz, and an amplifier device of 300 nV/rtHz
GAIN = 10.0
UNIT = 20e-9
GATE = 5e-9
AMPLIFIER = 300e-9


def planted(units=44, gates=8, extra=None, amplifier=AMPLIFIER):
    resistors = {f"onoise_n.xsense.xnetwork.x{index}.nr1": UNIT for index in range(units)}
    parts = {f"onoise_n.xsense.xnetwork.x{index}.nr1_body": UNIT for index in range(units)}
    paths = ["xnetwork.x44", "xnetwork.x45", "xnetwork.x46", "xnetwork.x47",
             "xshuntp.xmn", "xshuntp.xmp", "xshuntn.xmn", "xshuntn.xmp"][:gates]
    devices = {f"onoise_n.xsense.{path}.nsg13_hv_{'pmos' if index % 2 else 'nmos'}": GATE
               for index, path in enumerate(paths)}
    devices.update({name + "_flicker": GATE for name in list(devices)})
    output = math.sqrt(units * UNIT ** 2 + gates * GATE ** 2 + amplifier ** 2)
    vectors = {"frequency": [1e4], "onoise_spectrum": [output], "inoise_spectrum": [output / GAIN],
               "onoise_n.xsense.xopamp.xgm.x0.nsg13_hv_nmos": [amplifier]}
    vectors.update(resistors)
    vectors.update(parts)
    vectors.update(devices)
    vectors.update(extra or {})
    return vectors


def write_levels(folder, levels):
    for level, vectors in levels.items():
        write_raw(folder / f"noise_{level}.raw", "Noise Spectral Density Curves", vectors)


def level_noise(amplifier):
    """The planted plot's input noise in nV/rtHz."""
    return math.sqrt(44 * UNIT ** 2 + 8 * GATE ** 2 + amplifier ** 2) / GAIN * 1e9


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "csa.post.noise"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_noise_splits_the_planted_shares(tmp_path):
    write_levels(tmp_path, {level: planted() for level in noise.LEVELS})
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = dict(noise.noise(str(tmp_path)))
    assert result.stdout == "\n".join(report.format_figures(noise.noise(str(tmp_path)))) + "\n"
    assert values["input_nv"] == pytest.approx(level_noise(AMPLIFIER), rel=1e-9)
    assert values["network_nv"] == pytest.approx(math.sqrt(44) * UNIT / GAIN * 1e9, rel=1e-9)
    assert values["gates_nv"] == pytest.approx(math.sqrt(8) * GATE / GAIN * 1e9, rel=1e-9)
    assert values["amplifier_nv"] == pytest.approx(AMPLIFIER / GAIN * 1e9, rel=1e-9)


# the amplifier's noise at the low, mid and high levels, the worst at either end and in the middle
@pytest.mark.parametrize("amplifiers", [(400e-9, 300e-9, 200e-9), (200e-9, 300e-9, 400e-9),
                                        (300e-9, 400e-9, 200e-9)])
def test_noise_reports_every_level_and_the_worst(amplifiers, tmp_path):
    write_levels(tmp_path, {level: planted(amplifier=amplifier) for level, amplifier in zip(noise.LEVELS, amplifiers)})
    values = dict(noise.noise(str(tmp_path)))
    for level, amplifier in zip(noise.LEVELS, amplifiers):
        assert values[f"input_{level}_nv"] == pytest.approx(level_noise(amplifier), rel=1e-9)
    assert values["input_nv"] == pytest.approx(level_noise(400e-9), rel=1e-9)
    assert values["amplifier_nv"] == pytest.approx(400e-9 / GAIN * 1e9, rel=1e-9)
    assert list(values) == ["input_low_nv", "input_mid_nv", "input_high_nv", "input_nv",
                            "network_nv", "gates_nv", "amplifier_nv"]


@pytest.mark.parametrize("vectors, problem", [
    (planted(units=40), "40 network resistors make noise, 44 are drawn"),
    (planted(gates=6), "6 gate devices make noise, not 8"),
    (planted(extra={"onoise_n.xsense.xnetwork.x60.nsg13_lv_nmos": [1e-9]}), "neither a resistor nor a gate"),
    ({**planted(), "onoise_spectrum": [100e-9], "inoise_spectrum": [10e-9]}, "more noise than the whole"),
])
@pytest.mark.parametrize("wrong", noise.LEVELS)
def test_noise_wrong_plot_fails(vectors, problem, wrong, tmp_path):
    write_levels(tmp_path, {level: vectors if level == wrong else planted() for level in noise.LEVELS})
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert problem in result.stderr, result.stderr
    assert f"noise_{wrong}.raw" in result.stderr


def test_noise_silent_resistors_fail(tmp_path):
    vectors = planted()
    for name in vectors:
        if name.endswith(".nr1"):
            vectors[name] = [1e-12]
    write_levels(tmp_path, {"low": planted(), "mid": vectors, "high": planted()})
    assert "make almost no noise" in run(tmp_path).stderr


@pytest.mark.parametrize("missing", noise.LEVELS)
def test_noise_missing_level_fails(missing, tmp_path):
    write_levels(tmp_path, {level: planted() for level in noise.LEVELS if level != missing})
    result = run(tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert f"noise_{missing}.raw" in result.stderr


def test_noise_missing_or_truncated_file_fails(tmp_path):
    assert "noise_low.raw" in run(tmp_path).stderr
    write_levels(tmp_path, {level: planted() for level in noise.LEVELS})
    content = (tmp_path / "noise_high.raw").read_bytes()
    (tmp_path / "noise_high.raw").write_bytes(content[:-20])
    result = run(tmp_path)
    assert result.returncode != 0 and "truncated" in result.stderr
