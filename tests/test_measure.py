import numpy as np
import pytest

from csa import measure
from csa.measure import MeasurementError

ZENER_FLOOR = 2 * (np.sqrt(2) - 1)


def two_pole(frequency, dc_gain, first_pole, second_pole):
    return dc_gain / ((1 + 1j * frequency / first_pole) * (1 + 1j * frequency / second_pole))


def two_pole_margin(dc_gain, first_pole, second_pole):
    # |T|^2 = 1 is a quadratic in u = f^2: (1 + u/p1^2)(1 + u/p2^2) = A0^2
    a = 1 / (first_pole * second_pole) ** 2
    b = 1 / first_pole ** 2 + 1 / second_pole ** 2
    c = 1 - dc_gain ** 2
    crossing = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - np.degrees(np.arctan(crossing / first_pole) + np.arctan(crossing / second_pole))
    return margin, crossing


# frequency responses

@pytest.mark.parametrize("second_pole", [2e6, 5e6, 20e6])
def test_two_pole_phase_margin(second_pole):
    frequency = np.logspace(1, 9, 1601)
    loop_gain = two_pole(frequency, 1000, 10e3, second_pole)
    expected_margin, expected_crossing = two_pole_margin(1000, 10e3, second_pole)

    margin, crossing = measure.phase_margin(frequency, loop_gain)

    assert margin == pytest.approx(expected_margin, abs=0.02)
    assert crossing == pytest.approx(expected_crossing, rel=1e-3)


def test_two_pole_closed_form():
    margin, crossing = two_pole_margin(1000, 10e3, 10e6)
    loop_gain = two_pole(crossing, 1000, 10e3, 10e6)
    assert abs(loop_gain) == pytest.approx(1, rel=1e-12)
    assert margin == pytest.approx(180 + np.degrees(np.angle(loop_gain)), abs=1e-9)


def test_positive_feedback_sign_fails():
    frequency = np.logspace(1, 9, 401)
    loop_gain = two_pole(frequency, 1000, 10e3, 10e6)
    with pytest.raises(MeasurementError, match="sign"):
        measure.phase_margin(frequency, -loop_gain)


def test_single_pole_unity_frequency():
    frequency = np.logspace(-1, 9, 1001)
    gain = 1e4 / (1 + 1j * frequency / 300)
    assert measure.unity_gain_frequency(frequency, gain) == pytest.approx(300 * np.sqrt(1e8 - 1), rel=1e-6)
    assert measure.dc_gain_db(frequency, gain) == pytest.approx(80, abs=1e-5)


def test_negative_dc_gain_fails():
    frequency = np.logspace(-1, 9, 1001)
    gain = 1e4 / (1 + 1j * frequency / 300)
    with pytest.raises(MeasurementError, match="180.0 deg at 0.1 Hz"):
        measure.dc_gain_db(frequency, -gain)


def test_right_half_plane_pole_fails():
    frequency = np.logspace(-1, 9, 1001)
    gain = 1e4 / (1 - 1j * frequency / 30) / (1 + 1j * frequency / 300)
    assert measure.dc_gain_db(frequency, gain) == pytest.approx(80, abs=1e-3)
    with pytest.raises(MeasurementError, match="more than 90 deg from 0"):
        measure.dc_gain_db(frequency, 1e4 / (-1 - 1j * frequency / 30))


def two_crossings(first_phase, second_phase):
    """|T| falls through 1 at 1 MHz, rises above it at 3 MHz and falls again at 10 MHz."""
    frequency = np.logspace(4, 8, 401)
    decades = np.log10(frequency)
    magnitude_db = np.interp(decades, [4, 6, 6.3, 6.5, 7, 8], [40, 0, -6, 6, 0, -40])
    phase = np.where(decades < 6.5, first_phase, second_phase)
    phase = np.where(decades < 5, 0, phase)
    return frequency, 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first_phase, second_phase, margin, crossing", [
    (-120, -150, 30, 1e7),
    (-150, -120, 30, 1e6),
])
def test_smallest_margin_of_several_crossings(first_phase, second_phase, margin, crossing):
    frequency, loop_gain = two_crossings(first_phase, second_phase)
    found_margin, found_crossing = measure.phase_margin(frequency, loop_gain)
    assert found_margin == pytest.approx(margin, abs=1e-9)
    assert found_crossing == pytest.approx(crossing, rel=1e-6)


def test_no_unity_crossing_fails():
    frequency = np.logspace(1, 6, 51)
    with pytest.raises(MeasurementError, match="never falls through 1"):
        measure.unity_gain_frequency(frequency, 1000 / (1 + 1j * frequency / 1e9))
    with pytest.raises(MeasurementError, match="never falls through 1"):
        measure.phase_margin(frequency, 0.5 / (1 + 1j * frequency / 1e3))


@pytest.mark.parametrize("frequency, response, problem", [
    ([1, 2, 3], [1, 2], "3 points and the response 2"),
    ([1, 3, 2], [3, 2, 1], "positive and rising"),
    ([0, 1, 2], [3, 2, 1], "positive and rising"),
    ([1], [3], "two frequencies"),
    ([1, 2, 3], [3, 0, 1], "zero"),
])
def test_bad_response_fails(frequency, response, problem):
    with pytest.raises(MeasurementError, match=problem):
        measure.unity_gain_frequency(frequency, response)


# worst of a set

@pytest.mark.parametrize("gbw", [[3.0e6, 2.7e6, 2.4e6], [2.4e6, 2.7e6, 3.0e6], [2.7e6, 2.4e6, 3.0e6]])
def test_gbw_ratio_in_any_order(gbw):
    assert measure.gbw_ratio(gbw) == pytest.approx(1.25, rel=1e-12)


@pytest.mark.parametrize("gbw, problem", [
    ([], "no values"), ([3e6, np.nan], "finite"), ([3e6, 0.0], "zero or negative"), ([3e6, -2e6], "zero or negative"),
])
def test_bad_gbw_fails(gbw, problem):
    with pytest.raises(MeasurementError, match=problem):
        measure.gbw_ratio(gbw)


@pytest.mark.parametrize("entries, worst", [
    ({0.5: -0.1, 1.5: 0.3, 2.5: -0.7}, (2.5, -0.7)),
    ({2.5: -0.7, 1.5: 0.3, 0.5: -0.1}, (2.5, -0.7)),
    ({0.5: 0.7, 1.5: -0.3, 2.5: 0.1}, (0.5, 0.7)),
    ({2.5: 0.1, 1.5: -0.3, 0.5: 0.7}, (0.5, 0.7)),
    ({0.5: 0.4, 1.5: -0.4}, (0.5, 0.4)),
    ({0.5: -0.4, 1.5: 0.4}, (1.5, 0.4)),
])
def test_worst_entry_is_largest_magnitude(entries, worst):
    assert measure.worst_entry(entries) == worst


@pytest.mark.parametrize("entries, lowest", [
    ({0.2: 3.1e6, 1.2: 2.6e6, 2.2: 2.9e6}, (1.2, 2.6e6)),
    ({2.2: 2.9e6, 1.2: 2.6e6, 0.2: 3.1e6}, (1.2, 2.6e6)),
    ({0.2: 2.5e6, 1.2: 2.6e6}, (0.2, 2.5e6)),
    ({0.2: 2.6e6, 1.2: 2.5e6}, (1.2, 2.5e6)),
])
def test_lowest_entry(entries, lowest):
    assert measure.lowest_entry(entries) == lowest


def test_empty_or_garbled_set_fails():
    with pytest.raises(MeasurementError, match="no values"):
        measure.worst_entry({})
    with pytest.raises(MeasurementError, match="finite"):
        measure.lowest_entry({0.5: np.inf, 1.5: 1.0})


# swept curves and their refinement

def zener_gm(common_mode, low_dip, high_dip, width=0.03):
    """Ideal weak-inversion Zener stage: tails I_N = rn I0 and I_P = rp I0 fade near the rails and the
    Zener carries sqrt(Ip In), so gm/gm0 = (rp^2 + rn^2)/(rp + rn), lowest 2(sqrt2 - 1) where one
    tail is sqrt2 - 1 of the other, at low_dip and high_dip."""
    # rn = sqrt2 - 1 lies ln(2)/2 tail widths below the tail's midpoint
    shift = width * np.log(2) / 2
    rn = 1 / (1 + np.exp(-(common_mode - low_dip - shift) / width))
    rp = 1 / (1 + np.exp((common_mode - high_dip + shift) / width))
    return (rp ** 2 + rn ** 2) / (rp + rn)


def test_zener_curve_is_planted_right():
    common_mode = np.linspace(0.1, 3.2, 310001)
    gm = zener_gm(common_mode, 0.615, 2.715)
    low = common_mode < 1.65
    assert gm[low].min() == pytest.approx(ZENER_FLOOR, rel=1e-9)
    assert common_mode[low][np.argmin(gm[low])] == pytest.approx(0.615, abs=2e-5)
    assert common_mode[~low][np.argmin(gm[~low])] == pytest.approx(2.715, abs=2e-5)


def coarse_grid():
    return np.round(np.arange(0.1, 3.2 + 1e-9, 0.05), 9)


def refined_sweep(coarse):
    extra = measure.refinement_points(coarse, zener_gm(coarse, 0.615, 2.715))
    return np.union1d(coarse, extra)


def test_refinement_finds_the_true_minimum():
    coarse = coarse_grid()
    common_mode = refined_sweep(coarse)
    gm = zener_gm(common_mode, 0.615, 2.715)

    measure.check_refinement(common_mode, gm)
    assert gm.min() == pytest.approx(ZENER_FLOOR, rel=1e-12)
    assert measure.max_over_min(gm, "gm") == pytest.approx(1 / ZENER_FLOOR, rel=1e-9)
    assert measure.lowest_entry(dict(zip(common_mode, gm)))[0] == pytest.approx(0.615, abs=1e-9)
    # 5 mV steps within 50 mV of the coarse minima at 0.60 and 2.70 V
    assert np.allclose(np.setdiff1d(common_mode, coarse)[[0, -1]], [0.555, 2.745])
    assert len(common_mode) == len(coarse) + 2 * 18


def test_coarse_sweep_reads_shallow_and_needs_refinement():
    coarse = coarse_grid()
    gm = zener_gm(coarse, 0.615, 2.715)
    # 15 mV off the dip the coarse grid reads it 1.2 % shallow
    assert gm.min() == pytest.approx(1.01208 * ZENER_FLOOR, rel=1e-5)
    with pytest.raises(MeasurementError, match=r"coarse points at 0\.6, 2\.7 lack their 5 mV refinement"):
        measure.check_refinement(coarse, gm)


def test_refinement_missing_at_one_minimum_fails():
    coarse = coarse_grid()
    refined = refined_sweep(coarse)
    dropped = (refined > 2.65) & (refined < 2.75) & ~np.isin(refined, coarse)
    common_mode = refined[~dropped]
    gm = zener_gm(common_mode, 0.615, 2.715)

    expected = np.setdiff1d(np.round(np.arange(2.655, 2.746, 0.005), 9), [2.7])
    assert np.allclose(measure.missing_refinement(common_mode, gm), expected, rtol=0, atol=1e-9)
    with pytest.raises(MeasurementError, match=r"at 0\.6, 2\.7 lack .* 2\.655, 2\.66,"):
        measure.check_refinement(common_mode, gm)


@pytest.mark.parametrize("y, minima", [
    ([3, 1, 2, 0.5, 4], [1, 3]),
    ([1, 2, 3, 2, 1.5], [0, 4]),
    ([2, 1, 1, 2], [1, 2]),
    ([1, 1, 1], [0, 1, 2]),
])
def test_local_minima(y, minima):
    assert list(measure.local_minima(np.arange(len(y)) * 0.05, y)) == minima


def test_window_must_cover_the_range():
    x = np.round(np.arange(0, 3.3 + 1e-9, 0.005), 9)
    inside, _ = measure.window(x, x, 0.1, 3.2)
    assert inside[0] == pytest.approx(0.1) and inside[-1] == pytest.approx(3.2) and len(inside) == 621
    with pytest.raises(MeasurementError, match="not over 0.1 .. 3.2"):
        measure.window(x[x < 3.0], x[x < 3.0], 0.1, 3.2)


@pytest.mark.parametrize("x, y, problem", [
    ([0.1, 0.15, 0.15], [1, 2, 3], "rise"),
    ([0.1, 0.15], [1, 2, 3], "2 points and y 3"),
    ([0.1, 0.15, 0.2], [1, np.nan, 3], "finite"),
])
def test_bad_curve_fails(x, y, problem):
    with pytest.raises(MeasurementError, match=problem):
        measure.check_refinement(x, y)


# transient plateaus and difference gains

def shunt_record(levels, duration=20e-6, ramp=1e-6, pin_share=0.9, gain=None, offset=3e-3, step=0.1e-6):
    """Sources stepped through (cm, diff) levels; the pins see pin_share of diff_src, and OUT - REF
    settles to offset + gain(cm) (INP - INN) with a time constant of a fortieth of a plateau."""
    gain = gain or (lambda cm: 10 * (1 + 0.002 * (cm - 1)))
    times, cm, diff = [0.0], [levels[0][0]], [levels[0][1]]
    for index, (cm_level, diff_level) in enumerate(levels):
        start = index * (duration + ramp)
        times += [start + duration]
        cm += [cm_level]
        diff += [diff_level]
        if index + 1 < len(levels):
            times += [start + duration + ramp]
            cm += [levels[index + 1][0]]
            diff += [levels[index + 1][1]]
    time = np.union1d(np.arange(0, times[-1], step), times)
    cm_source = np.interp(time, times, cm)
    diff_source = np.interp(time, times, diff)

    inp = cm_source + pin_share / 2 * diff_source
    inn = cm_source - pin_share / 2 * diff_source
    target = offset + gain(cm_source) * (inp - inn)
    out_minus_ref = np.empty_like(time)
    tau = duration / 40
    state = target[0]
    for i in range(time.size):
        if i:
            state = target[i] + (state - target[i]) * np.exp(-(time[i] - time[i - 1]) / tau)
        out_minus_ref[i] = state
    ref = np.full_like(time, 1.25)
    return time, out_minus_ref + ref, ref, inp, inn, cm_source, diff_source


def gain_errors(record, **options):
    return [(result.common_mode, result.error_pct) for result in measure.difference_gains(*record, **options)]


def test_difference_gains_at_the_pins():
    record = shunt_record([(0.5, 0.01), (0.5, 0.05), (1.5, 0.01), (1.5, 0.05), (2.5, 0.05), (2.5, 0.01)])
    errors = gain_errors(record)
    assert [cm for cm, _ in errors] == pytest.approx([0.5, 1.5, 2.5])
    assert [error for _, error in errors] == pytest.approx([-0.1, 0.1, 0.3], abs=1e-6)


def test_difference_gain_sign_follows_the_output():
    record = shunt_record([(1.5, 0.05), (1.5, 0.01)], gain=lambda cm: -10 + 0 * cm)
    assert gain_errors(record) == [(1.5, pytest.approx(-200, abs=1e-6))]


def test_settled_mean_uses_the_last_quarter():
    time = np.linspace(0, 1, 101)
    values = np.where(time < 0.7, 5.0, 2.0)
    plateau = measure.Plateau(0.0, 1.0, 0, 100, (0.0,))
    assert measure.settled_mean(time, values, plateau) == pytest.approx(2.0, abs=1e-12)
    assert measure.settled_mean(time, time, plateau) == pytest.approx(0.875, abs=1e-12)


def test_missing_shunt_voltage_fails():
    record = shunt_record([(0.5, 0.01), (0.5, 0.05), (1.5, 0.01)])
    with pytest.raises(MeasurementError, match="common mode 1.5 V has 1 diff_src plateaus"):
        measure.difference_gains(*record)


def test_short_plateau_fails():
    time, *rest = shunt_record([(0.5, 0.01), (0.5, 0.05), (1.5, 0.01), (1.5, 0.05)])
    cut = time < 3 * 21e-6 + 8e-6
    record = [time[cut]] + [vector[cut] for vector in rest]
    with pytest.raises(MeasurementError, match="less than half the longest"):
        measure.difference_gains(*record)


def test_sparse_plateau_fails():
    record = shunt_record([(0.5, 0.01), (0.5, 0.05)], step=4e-6)
    with pytest.raises(MeasurementError, match="samples in its last 25%"):
        measure.difference_gains(*record)


def test_equal_shunt_voltages_fail():
    record = shunt_record([(0.5, 0.01), (1.5, 0.01), (0.5, 0.01), (1.5, 0.05)])
    with pytest.raises(MeasurementError, match="same diff_src"):
        measure.difference_gains(*record)


def test_constant_sources_give_one_plateau_only():
    time = np.linspace(0, 1e-3, 11)
    with pytest.raises(MeasurementError, match="has 1 diff_src plateaus"):
        measure.difference_gains(time, time, 0 * time, time, 0 * time, 0 * time + 1, 0 * time)
    with pytest.raises(MeasurementError, match="no plateau"):
        measure.difference_gains(time, time, 0 * time, time, 0 * time, time, time)
