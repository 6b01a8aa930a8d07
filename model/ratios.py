"""Capacitor unit counts that realise the scaled CIFB coefficients (plan, section 3):
a1 = b1 = Cs1/Ci1 (one sampling array carries input and DAC), c1 = Cs2/Ci2, a2 = Cd2/Ci2."""
from dataclasses import dataclass

import numpy as np

from model.loop import Coefficients
from model.scaling import ntf_stf

COEF_TOLERANCE = 0.02   # every realised coefficient within 2 %
NTF_TOLERANCE_DB = 0.1  # realised NTF within 0.1 dB of the scaled one in band
MAX_UNITS = 64          # largest integrating array searched


@dataclass(frozen=True)
class UnitCounts:
    cs1: int
    ci1: int
    cs2: int
    cd2: int
    ci2: int

    def coefficients(self):
        a1 = self.cs1 / self.ci1
        return Coefficients(a1=a1, b1=a1, c1=self.cs2 / self.ci2, a2=self.cd2 / self.ci2)

    def total(self):
        return self.cs1 + self.ci1 + self.cs2 + self.cd2 + self.ci2


def relative_error(realised, wanted):
    return abs(realised / wanted - 1.0)


def first_candidates(a1, cs1_min):
    """Every (cs1, ci1) with cs1 >= cs1_min realising a1 within tolerance."""
    out = []
    for ci1 in range(1, MAX_UNITS + 1):
        cs1 = max(cs1_min, int(round(a1 * ci1)))
        if relative_error(cs1 / ci1, a1) <= COEF_TOLERANCE:
            out.append((cs1, ci1))
    return out


def second_candidates(c1, a2):
    """Every (cs2, cd2, ci2) realising c1 and a2 within tolerance."""
    out = []
    for ci2 in range(1, MAX_UNITS + 1):
        cs2, cd2 = int(round(c1 * ci2)), int(round(a2 * ci2))
        if cs2 >= 1 and cd2 >= 1 and relative_error(cs2 / ci2, c1) <= COEF_TOLERANCE \
                and relative_error(cd2 / ci2, a2) <= COEF_TOLERANCE:
            out.append((cs2, cd2, ci2))
    return out


def in_band_ntf_error_db(wanted, realised, k, osr=128, points=256):
    """Largest |dB| difference of the NTF magnitude in band, both with quantiser gain k."""
    f = np.linspace(1e-4, 0.5 / osr, points)
    n_w, _ = ntf_stf(wanted, k, f)
    n_r, _ = ntf_stf(realised, k, f)
    return float(np.max(np.abs(20 * np.log10(np.abs(n_r) / np.abs(n_w)))))


def realise(coef, k, cs1_min):
    """Fewest units whose coefficients are each within 2 % and whose in-band NTF is within 0.1 dB of the
    scaled set (both with quantiser gain k); returns (counts, NTF error in dB). Raises if none exists."""
    if coef.a1 != coef.b1:
        raise ValueError("realise: a1 must equal b1 (one sampling array)")
    best = None
    for first in first_candidates(coef.a1, cs1_min):
        for second in second_candidates(coef.c1, coef.a2):
            counts = UnitCounts(*first, *second)
            if best is not None and counts.total() >= best[0].total():
                continue
            err = in_band_ntf_error_db(coef, counts.coefficients(), k)
            if err <= NTF_TOLERANCE_DB:
                best = (counts, err)
    if best is None:
        raise ValueError(f"realise: no counts up to {MAX_UNITS} units meet 2 % and {NTF_TOLERANCE_DB} dB")
    return best
