"""Tests of model/spectrum.py against hand calculations on synthetic records and sweeps."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import spectrum  # noqa: E402

N, K = 16384, 13
A, A3 = 0.5, 0.5 * 10 ** (-65 / 20)  # -6.02 dBFS input, HD3 at -65 dBc
SIGMA, DC = 1.4e-3, 0.05
RECORDS = 64  # noise realisations, averaged as powers: the average scatters ~0.1 dB, so 0.3 dB is fair

# Hand calculation. The periodic Hann window has ENBW = N*sum(w^2)/sum(w)^2 = 1.5 bins; dividing every
# bin by N*sum(w^2)/2 applies that correction alike to signal and noise, so a coherent sine of amplitude
# A sums to A^2/2 over its three bins and white noise of variance SIGMA^2 puts Q = SIGMA^2/(N/2) in each.
Q = SIGMA ** 2 / (N / 2)
SIGNAL = A ** 2 / 2 + 3 * Q  # bins 12..14
HD3 = A3 ** 2 / 2 + 3 * Q  # bins 38..40
HAND_SNDR = 10 * np.log10(SIGNAL / (A3 ** 2 / 2 + 61 * Q))  # bins 1..64 less 12..14: 61 bins
HAND_SNR = 10 * np.log10(SIGNAL / (52 * Q))  # also less 25..27, 38..40, 51..53: 52 bins
HAND_HD3 = 10 * np.log10(HD3 / SIGNAL)
HAND_AMPLITUDE = 10 * np.log10(SIGNAL / 0.5)  # = 20*log10(A) + tiny noise


def record(dc=0.0, bin_=K, n=N, sigma=SIGMA, a3=A3, rows=RECORDS, seed=1):
    t = np.arange(n)
    tone = A * np.sin(2 * np.pi * bin_ * t / n) + a3 * np.sin(2 * np.pi * 3 * bin_ * t / n + 0.3)
    noise = np.random.default_rng(seed).normal(0.0, sigma, (rows, n))
    return dc + tone + noise


def average_db(figure_db, sign=1):
    # average the noise-side power, not the dB, which a log would bias
    return sign * 10 * np.log10(np.mean(10 ** (sign * figure_db / 10)))


def test_figures_match_hand_calculation():
    v = record(dc=DC)
    assert average_db(spectrum.sndr_db(v), -1) == pytest.approx(HAND_SNDR, abs=0.3)
    assert average_db(spectrum.snr_db(v), -1) == pytest.approx(HAND_SNR, abs=0.3)
    assert average_db(spectrum.hd3_dbc(v)) == pytest.approx(HAND_HD3, abs=0.3)
    assert average_db(spectrum.amplitude_dbfs(v)) == pytest.approx(HAND_AMPLITUDE, abs=0.01)
    assert spectrum.sndr_db(v[5]) == pytest.approx(spectrum.sndr_db(v)[5], rel=1e-12)


def test_full_scale_sine_reads_0_dbfs():
    sine = np.sin(2 * np.pi * K * np.arange(N) / N)
    assert spectrum.amplitude_dbfs(sine) == pytest.approx(0.0, abs=1e-9)


def test_dc_term_does_not_enter_but_would_without_mean_removal():
    with_dc, without = record(dc=DC), record(dc=0.0)
    for figure in (spectrum.sndr_db, spectrum.snr_db, spectrum.hd3_dbc, spectrum.amplitude_dbfs):
        np.testing.assert_allclose(figure(with_dc), figure(without), atol=1e-6)
    # Raw Hann spectrum: DC*w leaks -DC*N/4 into bin 1, i.e. DC^2/3 after the same scaling.
    w = spectrum.hann(N)
    raw = 2 * np.abs(np.fft.rfft(with_dc * w, axis=-1)) ** 2 / (N * np.sum(w ** 2))
    assert np.mean(raw[:, 1]) == pytest.approx(DC ** 2 / 3, rel=0.01)
    noise_bins = spectrum.bins().noise_distortion
    raw_sndr = 10 * np.log10(raw[:, 12:15].sum(-1) / raw[:, noise_bins].sum(-1))
    assert np.all(raw_sndr < spectrum.sndr_db(with_dc) - 30)


def test_signal_one_bin_off_is_caught():
    # Tone in bin 14, told 13: bin 15 holds 1/6 of its power, so SNDR falls to ~7 dB.
    v = record(bin_=K + 1)
    assert np.all(spectrum.sndr_db(v, k=K) < 10)
    assert np.all(spectrum.sndr_db(record(), k=K) > 60)


def test_short_record_rules():
    b = spectrum.bins(2048, 2, 8)
    assert list(b.signal) == [1, 2, 3] and list(b.hd3) == [5, 6, 7]
    assert list(b.noise_distortion) == [4, 5, 6, 7, 8]
    assert spectrum.band_edge(2048) == 8
    # noise-free tran-like record: tone in bin 2, HD3 at -70 dBc in bin 6
    t = np.arange(2048)
    v = A * np.sin(2 * np.pi * 2 * t / 2048) + A * 10 ** (-70 / 20) * np.sin(2 * np.pi * 6 * t / 2048)
    assert spectrum.hd3_dbc(v, n=2048, k=2) == pytest.approx(-70.0, abs=1e-6)
    # every in-band non-signal bin is a harmonic's, so SNR cannot be judged
    with pytest.raises(ValueError, match="no in-band bin"):
        spectrum.snr_db(v, n=2048, k=2)


def test_hd3_band_limit():
    assert list(spectrum.bins(N, 21).hd3) == [62, 63, 64]  # at the edge
    with pytest.raises(ValueError, match="HD3"):
        spectrum.bins(N, 22)  # just past
    assert list(spectrum.bins(2048, 2, 7).hd3) == [5, 6, 7]
    with pytest.raises(ValueError, match="HD3"):
        spectrum.bins(2048, 2, 6)


def test_dynamic_range_interpolates():
    assert spectrum.dynamic_range_db([-100, -90], [-5, 5]) == pytest.approx(95.0)
    assert spectrum.dynamic_range_db([-100, -90], [-2, 8]) == pytest.approx(98.0)
    # several crossings: the lowest rising one, between -120 and -110
    amplitudes = [-120, -110, -100, -90, -80]
    assert spectrum.dynamic_range_db(amplitudes, [-3, 1, -1, 3, 10]) == pytest.approx(112.5)


@pytest.mark.parametrize("sndr", [[1, 5, 9], [-9, -5, -1], [5, -5, -9], [3]])
def test_dynamic_range_without_bracket_raises(sndr):
    amplitudes = [-100, -90, -80][: len(sndr)]
    with pytest.raises(ValueError, match="0 dB"):
        spectrum.dynamic_range_db(amplitudes, sndr)


def test_peak_sndr_and_peak_input():
    amplitudes = [-20, -6, -3]
    assert spectrum.peak_sndr(amplitudes, [50, 69.5, 70.0]) == (70.0, -3.0)
    assert spectrum.peak_sndr(amplitudes, [50, 70.0, 69.5]) == (70.0, -6.0)
    assert spectrum.peak_sndr(amplitudes, [50, 70.0, 70.0]) == (70.0, -6.0)  # a tie: the lower amplitude
    assert spectrum.peak_input_dbfs(amplitudes, [50, 69.5, 70.0]) == -3.0
    assert spectrum.peak_input_dbfs(amplitudes, [50, 70.0, 69.5]) == -3.0
    assert spectrum.peak_input_dbfs(amplitudes, [50, 70.0, 69.01]) == -3.0  # just inside 1 dB
    assert spectrum.peak_input_dbfs(amplitudes, [50, 70.0, 68.99]) == -6.0  # just past


@pytest.mark.parametrize("call, message", [
    (lambda: spectrum.sndr_db(np.ones(N - 1)), "16383 samples"),  # wrong length for N
    (lambda: spectrum.sndr_db(np.where(np.arange(N) == 7, np.nan, 0.5)), "NaN or inf"),
    (lambda: spectrum.hd3_dbc(np.where(np.arange(N) == 7, np.inf, 0.5)), "NaN or inf"),
    (lambda: spectrum.sndr_db(np.ones(N) + 0j), "real numbers"),
    (lambda: spectrum.sndr_db(np.ones((0, N))), "no records"),
    (lambda: spectrum.sndr_db(np.zeros(N)), "cannot be judged"),  # no noise power to judge against
    (lambda: spectrum.sndr_db(record(rows=1)[0], k=1), "below bin 1"),  # signal bin 0
    (lambda: spectrum.sndr_db(record(rows=1)[0], k=70), "outside the band"),
    (lambda: spectrum.bins(1000, 2), "multiple of 2"),  # band edge N/(2*OSR) not whole
    (lambda: spectrum.bins(N, 13.0), "whole number"),
    (lambda: spectrum.peak_sndr([], []), "empty sweep"),
    (lambda: spectrum.peak_input_dbfs([-10, -20, -3], [50, 60, 70]), "ascending"),
    (lambda: spectrum.dynamic_range_db([-100, -100], [-5, 5]), "ascending"),  # repeated amplitude
    (lambda: spectrum.peak_sndr([-10, -3], [50]), "one length"),
    (lambda: spectrum.peak_sndr([-10, -3], [50, np.nan]), "NaN or inf"),
])
def test_garbled_input_raises(call, message):
    with pytest.raises((ValueError, TypeError), match=message):
        call()
