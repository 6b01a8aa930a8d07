"""Sixth-order CT bandpass CRFF of the scaling paper, and its swing scaling.

The paper is Beilleau, Aboushady, Louerat, "Systematic Approach for Scaling Coefficients of
Discrete-Time and Continuous-Time Sigma-Delta Modulators": the method is sections II.A-II.D,
the example section III.A with its Table I (original) and Table II (scaled) coefficients.
The tables print only the integrator gains A_i and the feedforward gains a_i; everything else
below is an assumption of this model.

Assumptions
- Architecture: three resonators in cascade (CRFF). Integrator i is A_i/(sT). The odd
  integrator of resonator j integrates the previous resonator's output minus g_j times its own
  even integrator; resonator 1 integrates u - v instead. The even integrator integrates the odd
  one. The quantiser reads y = sum a_i x_i; one bit, v = sign(y), levels +-1 (VREF = 1).
- CT, time in clock periods (T = 1). DAC: NRZ, a full-period pulse, no excess loop delay.
- Resonator gains g_j (not printed): NTF zeros at the optimal in-band positions of a 3-pair
  fs/4 design, theta_j = pi/2 + z_j * pi/(2*OSR) with z = (-sqrt(3/5), 0, +sqrt(3/5)) for
  resonators 1, 2, 3, so g_j = theta_j**2 / (A_2j-1 * A_2j). Evidence, not a fit to Table II:
  with these g_j the Table I set realises an NTF of peak gain 1.500 whose poles are
  mirror-symmetric about the imaginary axis, as a Toolbox fs/4 design with H_inf = 1.5 is;
  the other orders of the zeros, or all zeros at fs/4, give neither (see zero_order_check).
- Input: a sine at fs/4 + 13 bins of a 16384-point record (the Fig. 4 caption's 13, read as an
  offset from the band centre, since bin 13 itself lies outside the band), starting at phase
  0 with every state at 0; its amplitude is the one of greatest SNR in a sweep.
- Simulation: exact CT response (matrix exponential of loop, input oscillator and DAC level)
  at SUBSTEPS instants per clock; an integrator's swing is its largest |x| over those instants
  of the whole record. No clipping (the ideal model of section II.D).
- Scaling: f_i = max|x_i| / 0.6 (section III.A), found one integrator after another with the
  earlier ones applied (II.D); A_i -> A_i f_i-1 / f_i, a_i -> a_i f_i,
  g_j -> g_j f_2j / f_2j-2, with f_0 = 1 (II.A, II.C).
- Last integrator: not scaled by default (II.B: f_6 = 1). The other reading scales it too and
  then divides every a_i by f_6 so a_6 keeps its Table I value (a one-bit quantiser ignores a
  positive gain at its input).
"""
import numpy as np
from scipy.linalg import expm

# Section III.A, Tables I and II.
TABLE_I_GAINS = np.array([1, 1, 1, 1, 1, 0.1617])
TABLE_I_FEEDFORWARD = np.array([0.4931, -0.6431, -0.3038, -0.4578, -0.0672, 1])
TABLE_II_GAINS = np.array([0.2796, 1.4261, 0.6898, 1.4822, 0.2127, 1.2066])
TABLE_II_FEEDFORWARD = np.array([1.1419, -1.4892, -0.7151, -2.2162, -0.5015, 1])

OSR = 64
POINTS = 16384  # Fig. 4 caption
INPUT_OFFSET_BINS = 13  # Fig. 4 caption, read as an offset from fs/4
SWING = 0.6  # section III.A, normalised to VREF
SUBSTEPS = 16  # instants per clock at which the CT swing is looked at
OPTIMAL_ZEROS = np.array([-np.sqrt(3 / 5), 0.0, np.sqrt(3 / 5)])  # minimise in-band noise of 3 zero pairs
OVERLOAD = 100.0  # a swing past this means the loop has gone unstable
SIGNAL_BINS = 3  # Hann main lobe, each side of the input bin


def check_set(gains, feedforward, feedback):
    """Return the coefficient set as float arrays; raise ValueError if it cannot be a CRFF loop."""
    gains, feedforward, feedback = (np.asarray(c, dtype=float) for c in (gains, feedforward, feedback))
    if gains.ndim != 1 or len(gains) < 2 or len(gains) % 2:
        raise ValueError("need an even number (>= 2) of integrator gains")
    if feedforward.shape != gains.shape or feedback.shape != (len(gains) // 2,):
        raise ValueError("need one feedforward gain per integrator and one feedback gain per resonator")
    if not all(np.all(np.isfinite(c)) for c in (gains, feedforward, feedback)):
        raise ValueError("coefficients must be finite")
    if np.any(gains == 0):
        raise ValueError("integrator gains must be non-zero")
    return gains, feedforward, feedback


def zero_angles(osr=OSR):
    """NTF zero angles (rad per clock) of resonators 1, 2, 3: optimal spread about fs/4."""
    return np.pi / 2 + OPTIMAL_ZEROS * np.pi / (2 * osr)


def resonator_feedback(gains, angles):
    """g_j that put resonator j's CT poles at +-j*angle_j (its sampled NTF zeros at exp(+-j*angle_j))."""
    gains = np.asarray(gains, dtype=float)
    return np.asarray(angles, dtype=float) ** 2 / (gains[0::2] * gains[1::2])


def loop_matrices(gains, feedback):
    """CT state matrix and the vector through which u - v enters, time in clock periods."""
    n = len(gains)
    state = np.zeros((n, n))
    for i in range(n):
        if i > 0:
            state[i, i - 1] = gains[i]
        if i % 2 == 0:
            state[i, i + 1] = -gains[i] * feedback[i // 2]
    entry = np.zeros(n)
    entry[0] = gains[0]
    return state, entry


def discrete_loop(gains, feedback):
    """Clock-to-clock transition and NRZ DAC vector of the CT loop (exact)."""
    state, entry = loop_matrices(gains, feedback)
    n = len(gains)
    block = np.zeros((n + 1, n + 1))
    block[:n, :n], block[:n, n] = state, -entry
    step = expm(block)
    return step[:n, :n], step[:n, n]


def ntf_roots(gains, feedforward, feedback):
    """Zeros and poles of the sampled NTF of the loop with an NRZ DAC."""
    gains, feedforward, feedback = check_set(gains, feedforward, feedback)
    transition, dac = discrete_loop(gains, feedback)
    zeros = np.linalg.eigvals(transition)
    poles = np.linalg.eigvals(transition + np.outer(dac, feedforward))
    return zeros, poles


def ntf_peak(gains, feedforward, feedback, points=4096):
    """Largest |NTF| on the unit circle, from its roots (NTF(inf) = 1)."""
    zeros, poles = ntf_roots(gains, feedforward, feedback)
    z = np.exp(1j * np.linspace(0, np.pi, points))
    response = np.prod(z[:, None] - zeros, axis=1) / np.prod(z[:, None] - poles, axis=1)
    return float(np.abs(response).max())


def input_bin(points=POINTS, offset=INPUT_OFFSET_BINS):
    """FFT bin of the input tone: fs/4 plus the offset."""
    return points // 4 + offset


def check_run(amplitude, tone_bin, points, substeps, osr=OSR):
    """Raise ValueError on a run the model does not describe."""
    if not (np.isfinite(amplitude) and 0 < amplitude <= 1):
        raise ValueError("amplitude must lie in (0, 1] of VREF")
    if points < 16 or substeps < 1 or int(points) != points or int(substeps) != substeps:
        raise ValueError("need at least 16 points and 1 instant per clock, as whole counts")
    if abs(tone_bin - points / 4) >= points / (4 * osr):
        raise ValueError("input tone must lie in the band fs/4 +- fs/(4*OSR)")


def simulate(gains, feedforward, feedback, amplitude, tone_bin=None, points=POINTS, substeps=SUBSTEPS):
    """Bitstream and integrator outputs at `substeps` instants per clock (rows in time order)."""
    gains, feedforward, feedback = check_set(gains, feedforward, feedback)
    tone_bin = input_bin(points) if tone_bin is None else tone_bin
    check_run(amplitude, tone_bin, points, substeps)
    n, omega = len(gains), 2 * np.pi * tone_bin / points
    state, entry = loop_matrices(gains, feedback)
    # Augmented state: integrators, input oscillator (cos, sin), DAC level held over the clock.
    block = np.zeros((n + 3, n + 3))
    block[:n, :n], block[:n, n + 1], block[:n, n + 2] = state, amplitude * entry, -entry
    block[n, n + 1], block[n + 1, n] = -omega, omega
    clock = expm(block)
    within = np.array([expm(block * k / substeps) for k in range(substeps)])
    now = np.zeros(n + 3)
    now[n] = 1.0
    starts, bits = np.empty((points, n + 3)), np.empty(points)
    for m in range(points):
        now[n + 2] = bits[m] = 1.0 if feedforward @ now[:n] >= 0 else -1.0
        starts[m] = now
        now = clock @ now
    traces = np.einsum("kij,mj->mki", within[:, :n, :], starts).reshape(points * substeps, n)
    return bits, traces


def snr_db(bits, tone_bin, osr=OSR):
    """In-band SNR of a bandpass bitstream centred on fs/4 (Hann window)."""
    bits = np.asarray(bits, dtype=float)
    points = len(bits)
    if bits.ndim != 1 or points < 16 or not np.all(np.isfinite(bits)):
        raise ValueError("need a finite bitstream of at least 16 points")
    if abs(tone_bin - points / 4) + SIGNAL_BINS >= points / (4 * osr):
        raise ValueError("input tone and its window lobe must lie in the band")
    power = np.abs(np.fft.rfft(bits * np.hanning(points))) ** 2
    half = points // (4 * osr)
    band = power[points // 4 - half:points // 4 + half + 1].sum()
    signal = power[tone_bin - SIGNAL_BINS:tone_bin + SIGNAL_BINS + 1].sum()
    return float(10 * np.log10(signal / (band - signal)))


def best_amplitude(amplitudes, snrs):
    """Amplitude of greatest SNR (the first one on a tie)."""
    amplitudes, snrs = np.asarray(amplitudes, dtype=float), np.asarray(snrs, dtype=float)
    if amplitudes.ndim != 1 or amplitudes.shape != snrs.shape or len(amplitudes) == 0:
        raise ValueError("need one SNR per amplitude")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(snrs))):
        raise ValueError("amplitudes and SNRs must be finite")
    return float(amplitudes[np.argmax(snrs)])


def scaling_factor(trace, swing=SWING):
    """f_i of section II.D: largest |output| of the integrator over the desired swing."""
    trace = np.asarray(trace, dtype=float)
    if trace.ndim != 1 or len(trace) == 0 or not np.all(np.isfinite(trace)):
        raise ValueError("need a non-empty finite output trace")
    if not (np.isfinite(swing) and swing > 0):
        raise ValueError("desired swing must be positive")
    return float(np.abs(trace).max() / swing)


def scale(gains, feedforward, feedback, factors):
    """Section II.A: divide integrator i by f_i and multiply what reads its output by f_i."""
    gains, feedforward, feedback = check_set(gains, feedforward, feedback)
    factors = np.asarray(factors, dtype=float)
    if factors.shape != gains.shape or not np.all(np.isfinite(factors)) or np.any(factors <= 0):
        raise ValueError("need one positive finite factor per integrator")
    before = np.concatenate(([1.0], factors[:-1]))
    return gains * before / factors, feedforward * factors, feedback * factors[1::2] / before[0::2]


def normalise_last(feedforward, last):
    """Divide every feedforward gain by one factor so the last one equals `last`."""
    feedforward = np.asarray(feedforward, dtype=float)
    return feedforward * last / feedforward[-1]


def scale_one_by_one(gains, feedforward, feedback, amplitude, swing=SWING, scale_last=False,
                     tone_bin=None, points=POINTS, substeps=SUBSTEPS):
    """Section II.D: f_i from a simulation with f_1..f_i-1 applied, i = 1 .. n (or n-1)."""
    gains, feedforward, feedback = check_set(gains, feedforward, feedback)
    factors = np.ones(len(gains))
    for i in range(len(gains) if scale_last else len(gains) - 1):
        _, traces = simulate(*scale(gains, feedforward, feedback, factors), amplitude, tone_bin,
                             points, substeps)
        if np.abs(traces).max() > OVERLOAD:
            raise ValueError("loop overloaded at this amplitude: no swing to scale")
        factors[i] = scaling_factor(traces[:, i], swing)
    scaled = scale(gains, feedforward, feedback, factors)
    if scale_last:
        scaled = scaled[0], normalise_last(scaled[1], feedforward[-1]), scaled[2]
    return factors, scaled


def implied_factors(gains, feedforward, scaled_gains, scaled_feedforward):
    """f_i that a pair of tables implies, three ways, with no assumption on g_j.

    feedforward: a'_i / a_i. chain: f_i = prod(A_1..A_i) / prod(A'_1..A'_i), input gain kept.
    chain_last_one: the chain divided by its last value, i.e. f_n = 1 and A'_1 left out.
    """
    gains, feedforward, _ = check_set(gains, feedforward, np.zeros(len(gains) // 2))
    scaled_gains, scaled_feedforward, _ = check_set(scaled_gains, scaled_feedforward, np.zeros(len(gains) // 2))
    if np.any(feedforward == 0):
        raise ValueError("a zero feedforward gain implies no factor")
    chain = np.cumprod(gains) / np.cumprod(scaled_gains)
    return {"feedforward": scaled_feedforward / feedforward, "chain": chain,
            "chain_last_one": chain / chain[-1]}


def mirror_mismatch(poles):
    """Largest distance from a pole to the nearest mirror image -conj(p) of a pole (0 for a design in z**2)."""
    poles = np.asarray(poles)
    return float(np.abs(poles[:, None] + np.conj(poles)[None, :]).min(axis=1).max())


def zero_order_check(gains=TABLE_I_GAINS, feedforward=TABLE_I_FEEDFORWARD, osr=OSR):
    """For each order of the three zero angles over the resonators (and all at fs/4): NTF peak, pole mismatch."""
    angles = zero_angles(osr)
    orders = {"lower, centre, upper": angles, "all at fs/4": np.full(3, np.pi / 2)}
    for perm in ((0, 2, 1), (1, 0, 2), (1, 2, 0), (2, 0, 1), (2, 1, 0)):
        orders[", ".join(("lower", "centre", "upper")[p] for p in perm)] = angles[list(perm)]
    rows = {}
    for name, chosen in orders.items():
        feedback = resonator_feedback(gains, chosen)
        _, poles = ntf_roots(gains, feedforward, feedback)
        rows[name] = (ntf_peak(gains, feedforward, feedback), mirror_mismatch(poles))
    return rows
