import numpy as np
import pytest

from gaspath.spectrum import SpectrumError, amplitude_spectrum, strongest, tone_amplitudes


def record(tones, start=0.0, stop=20e-9, step=5e-12):
    time = start + np.arange(int(round((stop - start) / step)) + 1) * step
    values = np.zeros_like(time)
    for frequency, amplitude, phase in tones:
        values += amplitude * np.cos(2 * np.pi * frequency * time + phase)
    return time, values


def test_peak_amplitudes_on_50_mhz_bins():
    time, values = record([(0, 0.7, 0), (50e6, 0.2, 0.3), (450e6, 0.05, -1.1), (1.95e9, 0.001, 2.0)])
    amplitudes = tone_amplitudes(time, values, [0, 50e6, 450e6, 500e6, 1.95e9], 0, 20e-9)
    assert amplitudes == pytest.approx([0.7, 0.2, 0.05, 0.0, 0.001], abs=1e-12)


def test_whole_spectrum_has_bins_of_one_over_the_window():
    time, values = record([(100e6, 0.3, 0.5)])
    frequencies, amplitudes = amplitude_spectrum(time, values, 0, 20e-9)
    assert frequencies[1] == pytest.approx(50e6)
    assert frequencies.size == 4000 // 2 + 1
    assert frequencies[np.argmax(amplitudes)] == pytest.approx(100e6)
    assert amplitudes.max() == pytest.approx(0.3)


def test_window_is_cut_from_a_longer_record():
    time, values = record([(450e6, 0.02, 0.4)], start=0, stop=120e-9)
    values[time < 40e-9] += 5.0
    frequencies, amplitudes = amplitude_spectrum(time, values, 40e-9, 120e-9)
    assert frequencies[1] == pytest.approx(12.5e6)
    assert amplitudes[0] == pytest.approx(0, abs=1e-12)
    assert tone_amplitudes(time, values, [450e6], 40e-9, 120e-9)[0] == pytest.approx(0.02)


def test_neighbour_bin_does_not_leak():
    time, values = record([(450e6, 0.01, 0), (462.5e6, 0.5, 1.0)], start=40e-9, stop=120e-9)
    amplitudes = tone_amplitudes(time, values, [437.5e6, 450e6, 462.5e6], 40e-9, 120e-9)
    assert amplitudes == pytest.approx([0, 0.01, 0.5], abs=1e-12)


def test_strongest_picks_within_band():
    frequencies = np.array([0, 10, 20, 30, 40.0])
    assert strongest(frequencies, [9, 1, 3, 2, 8], 10, 30) == (20, 3)
    assert strongest(frequencies, [9, 3, 1, 2, 8], 10, 30) == (10, 3)
    with pytest.raises(SpectrumError, match="no bin"):
        strongest(frequencies, [1, 2, 3, 4, 5], 11, 19)


def test_tone_off_a_bin_fails():
    time, values = record([(450e6, 0.02, 0)])
    with pytest.raises(SpectrumError, match="not a whole number of periods"):
        tone_amplitudes(time, values, [475e6], 0, 20e-9)


def test_tone_above_nyquist_fails():
    time, values = record([(450e6, 0.02, 0)], step=100e-12)
    with pytest.raises(SpectrumError, match="outside"):
        tone_amplitudes(time, values, [6e9], 0, 20e-9)


def test_uneven_steps_fail():
    time, values = record([(450e6, 0.02, 0)])
    time[100] += 1e-12
    with pytest.raises(SpectrumError, match="not uniformly sampled"):
        tone_amplitudes(time, values, [450e6], 0, 20e-9)


def test_short_record_fails():
    time, values = record([(450e6, 0.02, 0)], stop=15e-9)
    with pytest.raises(SpectrumError, match="too short"):
        tone_amplitudes(time, values, [450e6], 0, 20e-9)


def test_window_not_whole_steps_fails():
    time, values = record([(450e6, 0.02, 0)], stop=24e-9, step=6e-12)
    with pytest.raises(SpectrumError, match="whole number of"):
        tone_amplitudes(time, values, [450e6], 0, 20e-9)


def test_mismatched_arrays_fail():
    with pytest.raises(SpectrumError, match="equal length"):
        tone_amplitudes([0, 1, 2], [0, 1], [0], 0, 2)
