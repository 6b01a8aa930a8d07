"""Recomputes Table 1 of the linear-mode paper (Kochan, "Linear-Mode Operation of a High-Order
Single-Bit Sigma-Delta Modulator", section 4) from (5) and (7), and checks our CIFB loop against the
criterion. `python3 -m study.kochan_table` prints one line per entry and the loop's margins."""
from model import kochan

ORDER = 6
PERIOD = 10e-6   # s: his 100 kHz pulse generator
DAC = 5.0        # V: E, his DAC output +-5 V

# Table 1 of the linear-mode paper: 1/tau_1..1/tau_6 in s^-1 for each U_Xmax in V, as printed.
TABLE_1 = {
    2.5: (3.33e4, 2.86e4, 2.88e4, 2.88e4, 2.88e4, 5.00e4),
    3.5: (1.76e4, 1.62e4, 1.63e4, 1.63e4, 1.63e4, 5.00e4),
    4.5: (5.26e3, 5.13e3, 5.13e3, 5.13e3, 5.13e3, 5.00e4),
}

UNSCALED = {"a1": 1.0, "c1": 1.0, "a2": 2.0}
SCALED_EXAMPLE = {"a1": 0.25, "c1": 0.5, "a2": 0.5}   # a placeholder until the study's scaled set
K_VALUES = (0.5, 0.7)   # 0.5: input at -6 dBFS


def recomputed(u_xmax):
    """Our 1/tau_i in s^-1 for one column of Table 1."""
    return kochan.per_second(kochan.design_table(ORDER, u_xmax / DAC), PERIOD)


def table_rows():
    """(U_Xmax, i, comparison row) for every entry of Table 1."""
    for u_xmax, paper in TABLE_1.items():
        for i, row in enumerate(kochan.compare_table(paper, recomputed(u_xmax)), start=1):
            yield u_xmax, i, row


def print_table():
    print(f"Table 1, n = {ORDER}, T = {PERIOD * 1e6:g} us, E = {DAC:g} V: 1/tau_i in s^-1")
    print(f"{'U_Xmax':>6} {'i':>2} {'paper':>9} {'ours':>12} {'ratio':>9}  at 3 s.f.")
    for u_xmax, i, r in table_rows():
        verdict = "reproduces" if r["reproduces"] else "DIFFERS"
        print(f"{u_xmax:6.1f} {i:2d} {r['paper']:9.2e} {r['ours']:12.6g} {r['ratio']:9.6f}  {verdict}")


def print_cifb():
    print("\nOur CIFB loop against the criterion (margins; > 0 passes, headrooms in units of VREF)")
    for name, coef in (("unscaled", UNSCALED), ("scaled example", SCALED_EXAMPLE)):
        for k in K_VALUES:
            margins = kochan.check_cifb(coef["a1"], coef["c1"], coef["a2"], k)
            print(f"{name}: a1 = b1 = {coef['a1']:g}, c1 = {coef['c1']:g}, a2 = {coef['a2']:g}, K = {k:g}")
            for key, value in margins.items():
                print(f"    {key:18s} {value:+.4f}  {'pass' if value > 0 else 'FAIL'}")


if __name__ == "__main__":
    print_table()
    print_cifb()
