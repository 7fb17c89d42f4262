import cmath
import copy
import math

import numpy as np
import pytest

from gaspath.model import Converter, Follower, ModelError, Phase, charge_sharing, fourier_coefficients, kernel

F1, F2 = 1.5e9, 0.4e9
T1, T2 = 1 / F1, 1 / F2
SINC_QUARTER = 2 * math.sqrt(2) / math.pi
EDGE = 30e-12
OFF_GRID = 1.4003e9


def tiled(period, widths, rise=1e-15, fall=1e-15):
    """Phases that follow one another with no gap, widths in fractions of the period."""
    starts = np.concatenate([[0], np.cumsum(widths)[:-1]]) * period
    return tuple(Phase(start, start + width * period, rise, fall) for start, width in zip(starts, widths))


def readout(widths=(0.25,) * 4, **edges):
    # path k is read by output phase (4 - k) mod 4
    phases = tiled(T2, widths, **edges)
    return tuple(phases[(4 - k) % 4] for k in range(4))


def converter(input_widths=(0.25,) * 4, output=None, resistance=90.0, capacitance=3.5e-12, gain=1.0,
              fin=1.45e9, settling_ohms=40.0, readout_capacitance=1e-18, **edges):
    frequency = tuple(np.arange(10e6, 2.11e9, 10e6))
    return Converter(
        f1=F1, f2=F2, fin=fin, source=50.0,
        input_ron=(resistance - 50.0,) * 4, capacitance=(capacitance,) * 4,
        input_phases=tiled(T1, input_widths, **edges),
        output_ron=(settling_ohms,) * 4, output_phases=output or readout(),
        readout_capacitance=readout_capacitance,
        follower=Follower(frequency, (complex(gain),) * len(frequency)),
    )


def decibels(ratio):
    return 20 * math.log10(ratio)


# coefficients and kernel

def test_rectangle_coefficient_carries_the_papers_sinc_and_phase():
    coefficient = fourier_coefficients(Phase(0.0, T1 / 4, 1e-15, 1e-15), T1, np.array([1]))[0]
    assert abs(coefficient) == pytest.approx(0.25 * SINC_QUARTER, rel=1e-9)
    assert math.degrees(cmath.phase(coefficient)) == pytest.approx(-45.0, abs=1e-6)


def test_kernel_phase_is_minus_45_degrees_at_its_corner():
    duty, resistance, capacitance = 0.25, 90.0, 3.5e-12
    corner = duty / (2 * math.pi * resistance * capacitance)
    assert math.degrees(cmath.phase(kernel(corner, duty, resistance, capacitance))) == pytest.approx(-45.0)
    assert abs(kernel(corner, duty, resistance, capacitance)) == pytest.approx(1 / math.sqrt(2))


def test_trapezoid_edges_weigh_by_their_sinc():
    ramp = 0.1 * T1
    phase = Phase(0.0, T1 / 4, 0.8 * ramp, 0.8 * ramp)
    square = Phase(0.0, T1 / 4, 1e-15, 1e-15)
    ratio = fourier_coefficients(phase, T1, np.array([3]))[0] / fourier_coefficients(square, T1, np.array([3]))[0]
    assert ratio == pytest.approx(np.sinc(0.3), rel=1e-9)


# gain

def test_ideal_gain_is_twice_sinc_squared():
    # at 1.4003 GHz no pair with n + m = 0 (mod 4) reaches the wanted tone but (-1, 1) and (-17, -59),
    # and a tiny capacitor opens the kernel
    model = converter(capacitance=1e-18, fin=OFF_GRID)
    assert model.gain_db() == pytest.approx(decibels(2 * SINC_QUARTER ** 2), abs=0.01)


def test_half_the_follower_gain_takes_6_db():
    assert converter(gain=0.5).gain_db() - converter().gain_db() == pytest.approx(-6.0206, abs=1e-3)


def test_kernel_at_baseband_sets_the_gain():
    model = converter(fin=OFF_GRID)
    corner = 0.25 / (2 * math.pi * 90.0 * 3.5e-12)
    expected = decibels(2 * SINC_QUARTER ** 2 / abs(1 + 1j * (F1 - OFF_GRID) / corner))
    assert model.gain_db() == pytest.approx(expected, abs=0.05)


# sum rule and dissymmetries

def pair_sums(model, n_values, m_values):
    """Path sums of the commutators' coefficients for each pair, kernel left out."""
    a = model.input_coefficients(np.array(n_values))
    d = model.output_coefficients(np.array(m_values))
    return {(n, m): complex(np.sum(a[:, i] * d[:, j])) for i, n in enumerate(n_values) for j, m in enumerate(m_values)}


HARMONICS = list(range(-9, 10))


def test_matched_phases_leave_only_pairs_whose_sum_is_a_multiple_of_4():
    model = converter(rise=EDGE, fall=EDGE)
    _, _, _, _, transfer = model.pairs(1.45e9)
    n, m, _, _, _ = model.pairs(1.45e9)
    largest = np.max(np.abs(transfer))
    off_rule = (n + m) % 4 != 0
    assert np.max(np.abs(transfer[off_rule])) < 1e-12 * largest
    assert np.max(np.abs(transfer[~off_rule])) > 0.1 * largest


def test_two_cycle_dissymmetry_opens_only_odd_readout_harmonics():
    delta = 0.01
    sums = pair_sums(converter((0.25 - delta, 0.25 + delta) * 2), [-1], HARMONICS)
    scale = abs(sums[(-1, 1)])
    for (_, m), value in sums.items():
        if m % 2 == 0:
            assert abs(value) < 1e-12 * scale, m
    for m in (-5, -3, -1, 3, 5, 7):
        assert abs(sums[(-1, m)]) > 1e-3 * scale, m


def test_four_cycle_dissymmetry_opens_every_readout_harmonic_but_the_fourth():
    delta = 0.01
    sums = pair_sums(converter((0.25 - delta / 3,) * 3 + (0.25 + delta,)), [-1], HARMONICS)
    scale = abs(sums[(-1, 1)])
    for m in range(-7, 8):
        if m % 4 == 0 and m != 0:
            assert abs(sums[(-1, m)]) < 1e-12 * scale, m
        else:
            assert abs(sums[(-1, m)]) > 1e-4 * scale, m


def spur_rise(model, reference):
    tones = model.tones()
    base = reference.tones()
    return {frequency: decibels(tones[frequency] / base[frequency]) for frequency in (50e6, 350e6, 750e6, 850e6,
                                                                                     1250e6, 1550e6, 1650e6, 1950e6)}


def test_two_cycle_tones_rise_around_odd_harmonics_alone():
    delta = 0.01
    rise = spur_rise(converter((0.25 - delta, 0.25 + delta) * 2), converter())
    for frequency in (350e6, 1250e6, 1950e6):
        assert rise[frequency] > 15, frequency
    for frequency in (50e6, 750e6, 850e6, 1550e6, 1650e6):
        assert abs(rise[frequency]) < 2, frequency


def test_four_cycle_tones_rise_around_every_harmonic_but_the_fourth():
    delta = 0.01
    rise = spur_rise(converter((0.25 - delta / 3,) * 3 + (0.25 + delta,)), converter())
    for frequency in (50e6, 350e6, 1250e6, 1950e6):
        assert rise[frequency] > 10, frequency
    assert rise[850e6] > 2
    for frequency in (1550e6, 1650e6):
        assert abs(rise[frequency]) < 1, frequency


def test_width_errors_of_both_signs_mirror():
    delta = 0.005
    plus = converter((0.25 - delta / 3,) * 3 + (0.25 + delta,), rise=EDGE, fall=EDGE)
    minus = converter((0.25 + delta / 3,) * 3 + (0.25 - delta,), rise=EDGE, fall=EDGE)
    matched = converter(rise=EDGE, fall=EDGE)
    for frequency in (50e6, 350e6):
        up = plus.phasors()[frequency] - matched.phasors()[frequency]
        down = minus.phasors()[frequency] - matched.phasors()[frequency]
        assert abs(up) == pytest.approx(abs(down), rel=0.05)
        assert abs(cmath.phase(up / down)) == pytest.approx(math.pi, abs=0.05)


def test_edges_do_not_move_tones_at_a_fixed_half_height_duration():
    widths = (0.25 - 0.01 / 3,) * 3 + (0.25 + 0.01,)
    sharp = converter(widths)
    for rise, fall in ((EDGE, EDGE), (EDGE, 1e-15), (1e-15, EDGE)):
        edged = converter(widths, rise=rise, fall=fall)
        assert edged.gain_db() == pytest.approx(sharp.gain_db(), abs=0.1)
        for name, level in sharp.spurs_dbc().items():
            if level > -60:
                assert edged.spurs_dbc()[name] == pytest.approx(level, abs=1.0), name


def test_a_late_readout_edge_makes_sidebands_pi_over_2_times_its_delay():
    # moving one readout edge by delta of the period swaps sqrt(2) |v| for that long at every harmonic
    delta = 0.002
    late = readout((0.25 - delta, 0.25 + delta, 0.25, 0.25))
    matched, moved = converter(fin=OFF_GRID), converter(fin=OFF_GRID, output=late)
    baseband = F1 - OFF_GRID
    wanted = matched.phasors()[F2 + baseband]
    for m in range(6):
        for frequency in (abs(m * F2 - baseband), m * F2 + baseband):
            change = abs(moved.phasors()[frequency] - matched.phasors()[frequency]) / abs(wanted)
            assert change == pytest.approx(math.pi / 2 * delta, rel=0.01), frequency


def test_readout_settling_delays_its_window():
    # a slow switch on one path acts as a late edge of its window
    ohms, farads = 400.0, 0.2e-12
    delay = ohms * farads / T2
    slow = converter(fin=OFF_GRID, readout_capacitance=farads, settling_ohms=1e-6)
    slow = Converter(**{**slow.__dict__, "output_ron": (ohms, 1e-6, 1e-6, 1e-6)})
    matched = converter(fin=OFF_GRID)
    image = F2 - (F1 - OFF_GRID)
    wanted = matched.phasors()[F2 + F1 - OFF_GRID]
    change = abs(slow.phasors()[image] - matched.phasors()[image]) / abs(wanted)
    assert change == pytest.approx(math.pi / 2 * delay, rel=0.05)


# readout charge sharing

# the wanted tone at 450 MHz turns by 360 x 450 MHz x T2 / 4 = 101.25 degrees from one read to the next,
# since the four paths are read in turn every quarter of the 0.4 GHz period
READ = T2 / 4
STEP = math.radians(360 * 450e6 * READ)


def ideal_switches(readout_capacitance, output=450e6, capacitance=3.5e-12, resistance=96.0, fin=1.45e9):
    """Output phasor of ideal switches with sharp, tiled phases and a cosine source, solved exactly
    between clock edges: each path charges through the resistance while sampled, into C + Cro while it
    is read, and every read starts by sharing charge with the readout."""
    unit = T2 / 60
    total = 0j
    for sign in (1, -1):
        drive, turn = sign * 2 * math.pi * fin, 2 * math.pi * output
        paths, held = [0j] * 4, 0j

        def across(rate):
            return (cmath.exp(rate * unit) - 1) / rate

        # input phases last 4 units and reads 15; the last 20 ns of 60 are recorded
        for step in range(24 * 60):
            start = step * unit
            sampled, read = (step // 4) % 4, (-(step // 15)) % 4
            if step % 15 == 0:
                joined = (capacitance * paths[read] + readout_capacitance * held) / (capacitance + readout_capacitance)
                paths[read] = held = joined
            tau = resistance * (capacitance + (readout_capacitance if sampled == read else 0.0))
            forced = 1 / (1 + 1j * drive * tau)
            transient = paths[sampled] - forced * cmath.exp(1j * drive * start)
            if step >= 24 * 40:
                late = cmath.exp(-1j * turn * start)
                if sampled == read:
                    total += late * (forced * cmath.exp(1j * drive * start) * across(1j * (drive - turn))
                                     + transient * across(-1 / tau - 1j * turn))
                else:
                    total += late * paths[read] * across(-1j * turn)
            paths[sampled] = forced * cmath.exp(1j * drive * (start + unit)) + transient * math.exp(-unit / tau)
            held = paths[read]
    return total


def shared(share, capacitance=3.5e-12):
    return share * capacitance / (1 - share)


def test_sharing_of_a_tenth_before_refresh_costs_1_12_db_at_450_mhz():
    # held paths and no refresh: (1 - a) / (1 - a e^(-j 101.25 deg))
    gain = charge_sharing(450e6, 0.0, 0.1, READ)
    expected = 0.9 / abs(1 - 0.1 * cmath.exp(-1j * STEP))
    assert decibels(abs(gain)) == pytest.approx(decibels(expected), abs=1e-9)
    assert decibels(abs(gain)) == pytest.approx(-1.12, abs=0.005)

    # the readout still holds the previous, earlier value, so the tone lags
    assert math.degrees(cmath.phase(gain)) == pytest.approx(-5.50, abs=0.01)


def test_loss_before_refresh_grows_in_step_with_the_share():
    # for small a the loss is about 8.69 a (1 - cos 101.25 deg) dB, linear in a
    small, double = (decibels(abs(charge_sharing(450e6, 0.0, share, READ))) for share in (0.01, 0.02))
    assert double / small == pytest.approx(2.0, rel=0.02)


def test_no_share_leaves_the_model_as_it_was():
    assert np.all(charge_sharing(np.array([50e6, 450e6, 1.15e9]), np.array([-50e6, 50e6, 0.0]), 0.0, READ,
                                 1e9, 0.2) == 1.0)
    model = converter(readout_capacitance=0.0, rise=EDGE, fall=EDGE)
    n, m, source, reached, transfer = model.pairs(1.45e9)
    inputs, outputs = n[:, 0], m[0, :]
    a, d = model.input_coefficients(inputs), model.output_coefficients(outputs)
    low_pass = model.kernels(source + n * F1)
    assert np.array_equal(transfer, sum(a[k][:, None] * low_pass[k] * d[k][None, :] for k in range(4)))


def test_share_is_the_readout_over_the_joined_capacitance():
    assert converter(readout_capacitance=shared(0.1)).share == pytest.approx(0.1, rel=1e-12)


@pytest.mark.parametrize("share, tolerance", [(0.1, 0.06), (0.033, 0.02)])
def test_sharing_with_refresh_matches_ideal_switches(share, tolerance):
    # the switches' model also has the readout loading its path through each read, about 0.05 dB at a = 0.1,
    # which the model leaves out
    ratio = ideal_switches(shared(share)) / ideal_switches(0.0)
    model = Converter.matched(F1, F2, 1.45e9, 50.0, 46.0, 3.5e-12, shared(share))
    alone = Converter.matched(F1, F2, 1.45e9, 50.0, 46.0, 3.5e-12, 0.0)
    modelled = model.phasors()[450e6] / alone.phasors()[450e6]
    assert decibels(abs(modelled)) == pytest.approx(decibels(abs(ratio)), abs=tolerance)
    assert math.degrees(cmath.phase(modelled)) == pytest.approx(math.degrees(cmath.phase(ratio)), abs=1.0)
    assert model.sharing_db() == pytest.approx(decibels(abs(modelled)), abs=0.01)


def test_sharing_leaves_the_ripple_of_the_paths_alone():
    # the matched converter's own 50 MHz product comes from the paths' ripple; ideal switches show it
    # moving by 1.4 dB at a = 0.1, and sharing the ripple's steps as well would put it 13 dB above theirs
    model = Converter.matched(F1, F2, 1.45e9, 50.0, 46.0, 3.5e-12, shared(0.1))
    level = decibels(model.tones()[50e6] / model.tones()[450e6])
    reference = decibels(abs(ideal_switches(shared(0.1), output=50e6) / ideal_switches(shared(0.1))))
    assert level == pytest.approx(reference, abs=2.0)


# noise

def test_folding_of_ideal_phases_is_pi_squared_over_8():
    # a kernel far narrower than the baseband keeps only the pairs that fold onto it
    model = converter(fin=1.4999e9, capacitance=4e-9, resistance=100.0)
    assert model.folding() == pytest.approx(math.pi ** 2 / 8, rel=3e-3)


def test_conversion_loss_of_ideal_phases():
    model = converter(fin=OFF_GRID, capacitance=1e-18)
    assert model.conversion_loss() == pytest.approx((math.pi ** 2 / 8) ** 2, rel=5e-3)


# parameters

def parameters():
    path = {
        "input_ron_ohms": 40.0, "cap_f": 3.5e-12, "output_ron_ohms": 40.0,
        "input_phase": {"rise_s": 0.0, "fall_s": T1 / 4, "rise_time_s": EDGE, "fall_time_s": EDGE},
        "output_phase": {"rise_s": 0.0, "fall_s": T2 / 4, "rise_time_s": EDGE, "fall_time_s": EDGE},
    }
    paths = []
    for k in range(4):
        entry = copy.deepcopy(path)
        entry["input_phase"]["rise_s"] = k * T1 / 4
        entry["input_phase"]["fall_s"] = (k + 1) * T1 / 4
        entry["output_phase"]["rise_s"] = ((4 - k) % 4) * T2 / 4
        entry["output_phase"]["fall_s"] = ((4 - k) % 4 + 1) * T2 / 4
        paths.append(entry)
    frequency = [10e6 * (i + 1) for i in range(210)]
    return {
        "f1_hz": F1, "f2_hz": F2, "fin_hz": 1.45e9, "source_ohms": 50.0, "paths": paths,
        "readout_cap_f": 0.15e-12,
        "follower": {"freq_hz": frequency, "gain_re": [0.8] * 210, "gain_im": [-0.1] * 210},
    }


def test_parameters_build_the_model():
    model = Converter.from_parameters(parameters())
    assert model.input_ron == (40.0,) * 4
    same = converter(readout_capacitance=0.15e-12, rise=EDGE, fall=EDGE, gain=complex(0.8, -0.1),
                     output=readout(rise=EDGE, fall=EDGE))
    assert model.gain_db() == pytest.approx(same.gain_db(), abs=1e-9)


def garble(change):
    values = parameters()
    change(values)
    return values


@pytest.mark.parametrize("change", [
    lambda p: p.pop("f1_hz"),
    lambda p: p.update(source_ohms="50"),
    lambda p: p.update(readout_cap_f=float("nan")),
    lambda p: p["paths"].pop(),
    lambda p: p["paths"][2].pop("cap_f"),
    lambda p: p["paths"][1].update(input_ron_ohms=-40.0),
    lambda p: p["paths"][0]["input_phase"].update(fall_s=-1e-12),
    lambda p: p["paths"][3]["output_phase"].update(fall_s=T2 * 2),
    lambda p: p["paths"][3]["output_phase"].pop("rise_time_s"),
    lambda p: p["follower"]["gain_im"].pop(),
    lambda p: p["follower"].update(freq_hz=list(reversed(p["follower"]["freq_hz"]))),
    lambda p: p.update(paths="four"),
    lambda p: p.update(f2_hz=True),
    lambda p: p["paths"][0]["input_phase"].update(rise=0.0),
    lambda p: p["follower"].update(freq_mhz=[]),
])
def test_missing_or_garbled_parameters_fail(change):
    with pytest.raises(ModelError):
        Converter.from_parameters(garble(change))


def test_follower_outside_its_table_fails():
    with pytest.raises(ModelError):
        converter().follower(3e9)
