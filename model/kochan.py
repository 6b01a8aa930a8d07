"""Linear-mode criterion of Kochan, "Linear-Mode Operation of a High-Order Single-Bit Sigma-Delta
Modulator", section 3: inequalities (5) and (7), his Table 1 and the mapping onto our CIFB loop.

His modulator (section 2, system (1)): n continuous-time integrators in a chain; integrator i
integrates U_Si = U_I(i-1) - U_D (the input U_X for i = 1) with time constant tau_i; the DAC output
U_D = +-E is held for the clock period T. With K = U_Xmax/E and the normalised gains g_i = T/tau_i:

    (5)  sum_{i=1..m} g_i*g_(i+1)*...*g_m / (m-i+1)!  <  (1-K)/(1+K),   m = 1..n-1
    (7)  tau_n > 2T,  i.e.  g_n < 1/2

(5) is the worst case of (2)-(4): input at +U_Xmax, DAC at -E, every integrator starting the period
at C_i <= U_Xmax, and each output U_Ii staying under E at the end of the period. The factorials come
from integrating ramps within the period (U_I1 rises linearly, U_I2 as t^2/2, ...): continuous-time
integrators with a held DAC. (7) is (6): the last integrator moves by at most g_n*(E + E) < E.

Our loop, in units of VREF = E (v = +-1, |u| <= K), has discrete-time integrators that transfer one
charge packet per cycle, both delaying (integrator 2 sees x1 from the start of the cycle):

    x1 <- x1 + b1*u - a1*v        x2 <- x2 + c1*x1 - a2*v        v = sign(x2)

Mapping. His integrator 1 weighs input and DAC alike: g_1 <-> a1 = b1. His integrator 2 has one
weight g_2 for both x1 and the DAC; ours has c1 and a2. Redoing (2)-(4) for separate weights, with
x1 a ramp over the period from C1 <= K by (b1*K + a1):

    x2_ct = K + c1*(K + (b1*K + a1)/2) + a2 < 1,

which for b1 = a1 = g_1 and c1 = a2 = g_2 is K + (1+K)*(g_2 + g_1*g_2/2) < 1, i.e. (5) for m = 2.
The plain substitution g_2 = max(c1, a2) into (5) is a conservative check of the same bound.
The discrete-time worst case has no ramp: x1 ends the cycle at most at x1_dt = K + b1*K + a1, and
integrator 2 can see that whole value on the next cycle, so

    x2_dt = K + c1*x1_dt + a2 < 1,

stricter than x2_ct by c1*(b1*K + a1)/2. For x1 the two forms coincide (constant input within the
cycle). For a second-order loop his criterion proper is (5) for m = 1 and (7) for integrator 2; the
x2 bounds above ask more, that x2 too stays under E, as if integrator 2 were an inner one. (7) maps
to max(c1, a2) < 1/2 by substitution, or c1 + a2 < 1 from (6) with separate weights (x1 < E).
"""
import math

DIGITS = 3  # his Table 1 prints three significant figures


def _number(x, name):
    """x as a finite float, else ValueError."""
    try:
        value = float(x)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {x!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {x!r}")
    return value


def _ratio_k(K):
    """K = U_Xmax/E, checked to lie in [0, 1)."""
    k = _number(K, "K")
    if not 0.0 <= k < 1.0:
        raise ValueError(f"K = U_Xmax/E must satisfy 0 <= K < 1, got {K!r}")
    return k


def _gain(g, name="gain"):
    """One normalised gain T/tau, checked finite and positive."""
    value = _number(g, name)
    if value <= 0.0:
        raise ValueError(f"{name} must be positive, got {g!r}")
    return value


def _gains(gains):
    """A sequence of normalised gains, each checked."""
    if isinstance(gains, (str, bytes)) or not hasattr(gains, "__len__"):
        raise ValueError(f"gains must be a sequence of numbers, got {gains!r}")
    return [_gain(g, f"gain {i + 1}") for i, g in enumerate(gains)]


def _order(n):
    """Modulator order n, an integer >= 2 (his model (1) is for n >= 2)."""
    if isinstance(n, bool) or not isinstance(n, int) or n < 2:
        raise ValueError(f"order n must be an integer >= 2, got {n!r}")
    return n


def linear_mode_bound(K):
    """Right side of (5): (1-K)/(1+K)."""
    k = _ratio_k(K)
    return (1.0 - k) / (1.0 + k)


def lhs_5(t_over_tau, m):
    """Left side of (5) for m: sum over i of g_i*...*g_m/(m-i+1)!, with g_j = T/tau_j."""
    g = _gains(t_over_tau)
    if isinstance(m, bool) or not isinstance(m, int) or not 1 <= m <= len(g):
        raise ValueError(f"m must be an integer in 1..{len(g)}, got {m!r}")
    return sum(math.prod(g[i - 1:m]) / math.factorial(m - i + 1) for i in range(1, m + 1))


def check_5(gains, K):
    """(5) for m = 1..n-1 on gains g_1..g_n: margins (bound - left side) and pass if all > 0."""
    g = _gains(gains)
    _order(len(g))
    bound = linear_mode_bound(K)
    margins = [bound - lhs_5(g, m) for m in range(1, len(g))]
    return {"margins": margins, "pass": all(x > 0.0 for x in margins)}


def check_7(gain_n):
    """(7), tau_n > 2T, as g_n = T/tau_n < 1/2: margin 1/2 - g_n and pass if > 0."""
    margin = 0.5 - _gain(gain_n, "gain n")
    return {"margin": margin, "pass": margin > 0.0}


def design_table(n, K):
    """Largest gains meeting (5) with equality, one integrator after another, and g_n = 1/2 by (7)."""
    bound = linear_mode_bound(K)
    g = []
    for m in range(1, _order(n)):
        # (5) is linear in g_m: its left side is g_m times the same sum taken with g_m = 1
        g.append(bound / lhs_5(g + [1.0], m))
    return g + [0.5]


def per_second(gains, period):
    """1/tau_i in s^-1 from the normalised gains T/tau_i and the clock period T in s."""
    return [g / _gain(period, "period") for g in _gains(gains)]


def same_to_digits(paper, ours, digits=DIGITS):
    """True if ours rounds to the paper's value at the paper's significant figures."""
    p, o = _number(paper, "paper value"), _number(ours, "computed value")
    return f"{p:.{digits - 1}e}" == f"{o:.{digits - 1}e}"


def compare_table(paper, ours, digits=DIGITS):
    """Entry by entry: paper value, ours, ratio ours/paper and whether it reproduces."""
    if len(paper) != len(ours):
        raise ValueError(f"{len(paper)} paper entries against {len(ours)} computed")
    rows = []
    for p, o in zip(paper, ours):
        rows.append({"paper": _gain(p, "paper value"), "ours": _gain(o, "computed value"),
                     "ratio": o / p, "reproduces": same_to_digits(p, o, digits)})
    return rows


def kochan_gains(a1, c1, a2, b1=None):
    """Our CIFB set as his (g_1, g_2) by plain substitution: g_1 = a1 = b1, g_2 = max(c1, a2)."""
    a1, b1 = _input_weights(a1, b1)
    return [a1, max(_gain(c1, "c1"), _gain(a2, "a2"))]


def _input_weights(a1, b1):
    """a1 and b1, which his structure needs equal (one weight for input and DAC)."""
    a1 = _gain(a1, "a1")
    b1 = a1 if b1 is None else _gain(b1, "b1")
    if not math.isclose(a1, b1, rel_tol=1e-12):
        raise ValueError(f"his integrator 1 weighs input and DAC alike: a1 = {a1} but b1 = {b1}")
    return a1, b1


def x1_peak(a1, b1, K):
    """Worst end-of-cycle x1 (units of E), the same in continuous and discrete time: K + b1*K + a1."""
    k = _ratio_k(K)
    return k + _gain(b1, "b1") * k + _gain(a1, "a1")


def x2_peak_ct(a1, b1, c1, a2, K):
    """Worst end-of-cycle x2 by his (2)-(4) with separate weights: x1 ramps over the period."""
    k = _ratio_k(K)
    ramp = _gain(b1, "b1") * k + _gain(a1, "a1")
    return k + _gain(c1, "c1") * (k + ramp / 2.0) + _gain(a2, "a2")


def x2_peak_dt(a1, b1, c1, a2, K):
    """Worst end-of-cycle x2 of our discrete-time loop: K + c1*x1_peak + a2."""
    return _ratio_k(K) + _gain(c1, "c1") * x1_peak(a1, b1, K) + _gain(a2, "a2")


def check_cifb(a1, c1, a2, K, b1=None):
    """Margins of our loop against his criterion; positive passes. Headrooms are 1 - peak/E.

    x1: (5) for m = 1 as headroom of x1; x2_ct, x2_dt: headroom of x2 in continuous and discrete
    time; x2_max_gain: (5) for m = 2 with g_2 = max(c1, a2), as headroom; last_gain_7: (7) as
    1/2 - max(c1, a2); last_gain_6_split: 1 - c1 - a2, his (6) with separate weights.
    """
    a1, b1 = _input_weights(a1, b1)
    c1, a2, k = _gain(c1, "c1"), _gain(a2, "a2"), _ratio_k(K)
    g = kochan_gains(a1, c1, a2)
    return {
        "x1": 1.0 - x1_peak(a1, b1, k),
        "x2_ct": 1.0 - x2_peak_ct(a1, b1, c1, a2, k),
        "x2_dt": 1.0 - x2_peak_dt(a1, b1, c1, a2, k),
        "x2_max_gain": (1.0 + k) * (linear_mode_bound(k) - lhs_5(g, 2)),
        "last_gain_7": check_7(g[1])["margin"],
        "last_gain_6_split": 1.0 - c1 - a2,
    }
