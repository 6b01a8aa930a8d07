"""Behavioural second-order CIFB loop: two delaying integrators, single-bit quantiser.

    x1 <- I1(x1, b1*u - a1*v)      x2 <- I2(x2, c1*x1 - a2*v)      v = sign(x2)

Signals are in units of VREF; v is +-1. Each integrator has the per-cycle transfer the extracted block
will be measured for: gain, leak, sign, offset, gain against output level (a fitted even polynomial,
not a hard clip) and its output limits, plus Gaussian noise per cycle (kT/C and the OTA's folded
noise, referred to the integrator's input) from a fixed seed. One time loop runs over the record with
every amplitude and every mismatch sample as numpy vectors.

Not in the model yet (signoff/pending study:charge-vs-input, from the second review's case 1): a charge
error that depends on the input step, e.g. a late-slewing OTA losing a charge ~ y^3 with y = (u - v)/VREF.
The rule when the integrators are measured: fit each integrator's charge against its input, one curve per
DAC state v, use it in the loop, and fail the figures when the fit's residual exceeds a bound derived from
the -75 dBc HD3 rows.
"""
from dataclasses import dataclass, field, replace

import numpy as np

N_RECORD = 16384
SIGNAL_BIN = 13
SETTLE = 512  # cycles run before the record so that start-up does not enter the spectrum


@dataclass(frozen=True)
class Integrator:
    """Per-cycle transfer x <- clip(leak*x + sign*gain*g(x)*q + offset + noise)."""
    gain: float = 1.0
    leak: float = 1.0
    sign: float = 1.0
    offset: float = 0.0
    curve: tuple = ()             # g(x) = 1 + c[0]*x^2 + c[1]*x^4 + ...: gain against output level
    limits: tuple = (-np.inf, np.inf)
    noise_rms: float = 0.0        # input-referred, per cycle, VREF units

    def step(self, x, q, noise):
        g = np.ones_like(x)
        for k, c in enumerate(self.curve, start=1):
            g = g + c * x ** (2 * k)
        y = self.leak * x + self.sign * self.gain * g * (q + noise) + self.offset
        return np.clip(y, self.limits[0], self.limits[1])


@dataclass(frozen=True)
class Coefficients:
    """CIFB gains: b1 input and a1 DAC into integrator 1, c1 and a2 into integrator 2."""
    a1: float
    b1: float
    c1: float
    a2: float

    def as_dict(self):
        return {"a1": self.a1, "b1": self.b1, "c1": self.c1, "a2": self.a2}


UNSCALED = Coefficients(a1=1.0, b1=1.0, c1=1.0, a2=2.0)


@dataclass(frozen=True)
class Loop:
    coef: Coefficients
    int1: Integrator = field(default_factory=Integrator)
    int2: Integrator = field(default_factory=Integrator)


def sine(amplitudes, n=N_RECORD, k=SIGNAL_BIN, settle=SETTLE):
    """Coherent input, one row per amplitude (VREF units), settle cycles before the record."""
    a = np.atleast_1d(np.asarray(amplitudes, dtype=float))
    t = np.arange(-settle, n)
    return a[:, None] * np.sin(2 * np.pi * k * t / n)


def row_noise(loop, steps, seed, row_id):
    """One row's per-cycle noise of both integrators, from its own stream: a row's noise depends on its
    seed and id only, never on which other rows run beside it."""
    g = np.random.default_rng([seed, row_id])
    return g.standard_normal(steps) * loop.int1.noise_rms, g.standard_normal(steps) * loop.int2.noise_rms


def simulate(loop, u, seed=1, settle=SETTLE, row_ids=None):
    """Run the loop on inputs u (rows); returns (v, x1, x2) over the record, settle cycles dropped.
    row_ids name each row's noise stream (default 0, 1, 2, ...)."""
    u = np.asarray(u, dtype=float)
    if u.ndim != 2 or not np.all(np.isfinite(u)):
        raise ValueError("simulate: u must be a finite 2-D array (rows of inputs)")
    rows, steps = u.shape
    if steps <= settle:
        raise ValueError("simulate: record shorter than its settling")
    ids = range(rows) if row_ids is None else row_ids
    if len(ids) != rows:
        raise ValueError("simulate: one row id per row")
    e1, e2 = (np.array(e) for e in zip(*(row_noise(loop, steps, seed, i) for i in ids)))
    c = loop.coef
    x1 = np.zeros(rows)
    x2 = np.zeros(rows)
    v_out = np.empty((rows, steps))
    x1_out = np.empty((rows, steps))
    x2_out = np.empty((rows, steps))
    for t in range(steps):
        v = np.where(x2 >= 0.0, 1.0, -1.0)
        v_out[:, t], x1_out[:, t], x2_out[:, t] = v, x1, x2
        x1, x2 = (loop.int1.step(x1, c.b1 * u[:, t] - c.a1 * v, e1[:, t]),
                  loop.int2.step(x2, c.c1 * x1 - c.a2 * v, e2[:, t]))
    return v_out[:, settle:], x1_out[:, settle:], x2_out[:, settle:]


def simulate_per_sample(loop, u_row, seed=1, settle=SETTLE, row_id=0):
    """The same loop, one row, one Python step per sample: the benchmark's reference."""
    e1, e2 = row_noise(loop, len(u_row), seed, row_id)
    c = loop.coef
    x1 = x2 = 0.0
    out = []
    for t, u in enumerate(u_row):
        v = 1.0 if x2 >= 0.0 else -1.0
        out.append(v)
        x1, x2 = (float(loop.int1.step(np.array(x1), c.b1 * u - c.a1 * v, e1[t])),
                  float(loop.int2.step(np.array(x2), c.c1 * x1 - c.a2 * v, e2[t])))
    return np.array(out[settle:])


def with_integrators(loop, **changes):
    """A copy of the loop with some integrator fields changed on both (int1_..., int2_... keys)."""
    i1 = {k[5:]: v for k, v in changes.items() if k.startswith("int1_")}
    i2 = {k[5:]: v for k, v in changes.items() if k.startswith("int2_")}
    return replace(loop, int1=replace(loop.int1, **i1), int2=replace(loop.int2, **i2))
