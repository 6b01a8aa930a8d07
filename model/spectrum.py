"""Spectrum figures of one coherent record, and the figures of an input-amplitude sweep.

One rule set for every bench: the record's mean is removed, then a Hann window; signal = bins k-1..k+1,
HD3 = bins 3k-1..3k+1, in band = bins 1..B with B = N/(2*OSR) unless given. Records are in units of VREF,
so a full-scale sine (amplitude 1) has power 0.5 and reads 0 dBFS. Record functions take one record
(1-D) or many (2-D, records along the last axis) and return a number or an array of them.
"""
from typing import NamedTuple

import numpy as np

OSR = 128
RECORD = 16384  # samples of a bench record
SIGNAL_BIN = 13  # 812.5 Hz at fs = 1.024 MHz
FULL_SCALE_POWER = 0.5  # a sine of peak VREF, record in VREF units
PEAK_WINDOW_DB = 1.0  # the peak-SNDR input is the highest amplitude this close to the maximum


class Bins(NamedTuple):
    """The bin sets of one rule set (arrays of bin indices)."""
    signal: np.ndarray  # k-1..k+1
    hd3: np.ndarray  # 3k-1..3k+1
    noise_distortion: np.ndarray  # 1..B less the signal bins: SNDR's denominator
    noise: np.ndarray  # also less every in-band harmonic h*k-1..h*k+1: SNR's denominator


def _whole(name, value):
    # a float bin or length would be silently truncated by indexing
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise TypeError(f"{name} must be a whole number, got {value!r}")
    return int(value)


def band_edge(n=RECORD):
    """Last in-band bin of an N-point record, N/(2*OSR)."""
    n = _whole("N", n)
    if n <= 0 or n % (2 * OSR):
        raise ValueError(f"N = {n} is not a positive multiple of 2*OSR = {2 * OSR}; give the band edge")
    return n // (2 * OSR)


def bins(n=RECORD, k=SIGNAL_BIN, band=None):
    """Bin sets for an N-point record with the input in bin k and the band edge in bin `band`."""
    n, k = _whole("N", n), _whole("signal bin", k)
    band = band_edge(n) if band is None else _whole("band edge", band)
    if not 1 <= band < n / 2:
        raise ValueError(f"band edge bin {band} is outside 1..{(n - 1) // 2} of an {n}-point record")
    if k < 2:
        raise ValueError(f"signal bins {k - 1}..{k + 1} reach below bin 1, outside the band")
    if 3 * k + 1 > band:
        raise ValueError(f"HD3 bins {3 * k - 1}..{3 * k + 1} lie outside the band 1..{band}")
    in_band = np.arange(1, band + 1)
    signal = np.arange(k - 1, k + 2)
    harmonics = np.concatenate([np.arange(h * k - 1, h * k + 2) for h in range(2, band // k + 1)])
    noise_distortion = np.setdiff1d(in_band, signal)
    return Bins(signal, np.arange(3 * k - 1, 3 * k + 2), noise_distortion,
                np.setdiff1d(noise_distortion, harmonics))


def hann(n=RECORD):
    """Periodic Hann window: its leakage of a coherent tone stays in the tone's bin and the two beside it."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(n) / n)


def _records(v, n):
    v = np.asarray(v)
    if v.dtype.kind not in "biuf":
        raise TypeError(f"record must hold real numbers, got dtype {v.dtype}")
    if v.ndim not in (1, 2):
        raise ValueError(f"record must be 1-D or 2-D (records along the last axis), got {v.ndim}-D")
    if v.shape[-1] != n:
        raise ValueError(f"record has {v.shape[-1]} samples, expected N = {n}")
    if v.size == 0:
        raise ValueError("no records given")
    if not np.all(np.isfinite(v)):
        raise ValueError("record holds NaN or inf samples")
    return v.astype(float)


def bin_powers(v, n=RECORD):
    """One-sided power per bin of the mean-removed, Hann-windowed record, bins 0..N/2.

    Scaled by 2/(N*sum(w^2)) so that white noise of variance s^2 gives 2*s^2/N per bin and a coherent
    sine of amplitude A gives A^2/2 summed over its three bins (below the Nyquist bin).
    """
    n = _whole("N", n)
    v = _records(v, n)
    w = hann(n)
    x = np.fft.rfft((v - v.mean(axis=-1, keepdims=True)) * w, axis=-1)
    return 2 * np.abs(x) ** 2 / (n * np.sum(w ** 2))


def _power(p, where):
    return p[..., where].sum(axis=-1)


def _ratio_db(num, den, what):
    # a zero reference power (e.g. an all-zero record) has no ratio to judge
    if np.any(den <= 0):
        raise ValueError(f"no power in the {what} bins; the ratio cannot be judged")
    with np.errstate(divide="ignore"):
        return (10 * np.log10(num / den))[()]


def sndr_db(v, n=RECORD, k=SIGNAL_BIN, band=None):
    """Signal-bin power over in-band noise and distortion power (bins 1..B less the signal bins), in dB."""
    b, p = bins(n, k, band), bin_powers(v, n)
    return _ratio_db(_power(p, b.signal), _power(p, b.noise_distortion), "noise and distortion")


def snr_db(v, n=RECORD, k=SIGNAL_BIN, band=None):
    """As SNDR, but the bins h*k-1..h*k+1 of every harmonic h = 2..B//k are left out of the noise."""
    b = bins(n, k, band)
    if b.noise.size == 0:
        raise ValueError(f"no in-band bin is left for noise once signal and harmonics (k = {k}) are out")
    p = bin_powers(v, n)
    return _ratio_db(_power(p, b.signal), _power(p, b.noise), "noise")


def hd3_dbc(v, n=RECORD, k=SIGNAL_BIN, band=None):
    """HD3-bin power over signal-bin power, in dBc."""
    b, p = bins(n, k, band), bin_powers(v, n)
    return _ratio_db(_power(p, b.hd3), _power(p, b.signal), "signal")


def amplitude_dbfs(v, n=RECORD, k=SIGNAL_BIN, band=None):
    """Amplitude of the sine in the signal bins relative to full scale (amplitude 1 reads 0 dBFS)."""
    b, p = bins(n, k, band), bin_powers(v, n)
    return _ratio_db(_power(p, b.signal), np.full(p.shape[:-1], FULL_SCALE_POWER), "full-scale")


def _sweep(amplitudes_dbfs, sndr):
    a, s = np.asarray(amplitudes_dbfs, dtype=float), np.asarray(sndr, dtype=float)
    if a.ndim != 1 or s.shape != a.shape:
        raise ValueError(f"sweep needs two 1-D arrays of one length, got shapes {a.shape} and {s.shape}")
    if a.size == 0:
        raise ValueError("empty sweep")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(s))):
        raise ValueError("sweep holds NaN or inf values")
    if np.any(np.diff(a) <= 0):
        raise ValueError("sweep amplitudes must be strictly ascending")
    return a, s


def peak_sndr(amplitudes_dbfs, sndr):
    """(maximum SNDR in dB, its amplitude in dBFS); on a tie the lowest such amplitude."""
    a, s = _sweep(amplitudes_dbfs, sndr)
    i = int(np.argmax(s))
    return float(s[i]), float(a[i])


def peak_input_dbfs(amplitudes_dbfs, sndr):
    """Highest sweep amplitude whose SNDR is within 1 dB (inclusive) of the sweep's maximum."""
    a, s = _sweep(amplitudes_dbfs, sndr)
    return float(a[s >= s.max() - PEAK_WINDOW_DB][-1])


def dynamic_range_db(amplitudes_dbfs, sndr):
    """Full scale over the input at which SNDR crosses 0 dB: -(dBFS of the crossing), in dB.

    The crossing is interpolated linearly in dB between the two sweep points that bracket it, never
    extrapolated. Only a rising crossing counts (SNDR < 0 then >= 0, going up in amplitude), since a
    falling one is overload; of several, the lowest in amplitude is used. Raises if there is none.
    """
    a, s = _sweep(amplitudes_dbfs, sndr)
    rising = np.flatnonzero((s[:-1] < 0) & (s[1:] >= 0))
    if rising.size == 0:
        raise ValueError("SNDR does not rise through 0 dB between two sweep points; DR is not extrapolated")
    i = rising[0]
    crossing = a[i] - s[i] * (a[i + 1] - a[i]) / (s[i + 1] - s[i])
    return float(-crossing)
