"""jampll loop filter: closed-form sizing and the continuous-time open-loop gain.

Filter (pll_lf): C1 at the pump's node, R2 + C2 in series from it to ground, R3 from it to the ring's
control input, C3 there. Open loop, with Kvco in Hz/V and the detector's gain Icp / (2 pi) A/rad:

    L(s) = Icp * Kvco / (N * s) * Z(s) * 1 / (1 + s R3 C3)
    Z(s) = (1 + s T2) / (s (C1 + C2 + C3) (1 + s T1))   (C3's load on the pump node neglected)

The first cut comes from the architecture's loop budget (after J. P. Carmo et al., "A 3.4-mW 2.4-GHz
frequency synthesizer in 0.18 um CMOS", section IV, equations 1 to 6); scaled_for_kvco() re-sizes it for
a measured Kvco, and bandwidth_and_margin() reads the unity-gain frequency and the margin from the exact
network, C3's loading included.
"""

import math

import numpy as np


FIRST_CUT = {"kvco_hz": 300e6, "c1": 4.9e-12, "c2": 72e-12, "r2": 4.0e3, "c3": 0.49e-12, "r3": 20e3}


def scaled_for_kvco(kvco_hz, first=FIRST_CUT):
    """The first-cut filter re-sized for another Kvco: every impedance times 300 MHz/V / Kvco, so that
    every time constant, and with them the unity-gain frequency and the margin, stay as they were."""
    k = first["kvco_hz"] / kvco_hz
    return {"c1": first["c1"] / k, "c2": first["c2"] / k, "r2": first["r2"] * k,
            "c3": first["c3"] / k, "r3": first["r3"] * k}


def open_loop(f, icp, kvco_hz, n, c1, c2, r2, c3, r3):
    """Complex open-loop gain at the frequencies f (Hz), from the exact RC network."""
    s = 2j * math.pi * np.asarray(f, float)
    y_shunt = s * c1 + 1 / (r2 + 1 / (s * c2))
    y_branch = 1 / (r3 + 1 / (s * c3))
    z = 1 / (y_shunt + y_branch)            # impedance that the pump drives
    to_vco = (1 / (s * c3)) / (r3 + 1 / (s * c3))
    return icp / (2 * math.pi) * z * to_vco * (2 * math.pi * kvco_hz / s) / n


def bandwidth_and_margin(icp, kvco_hz, n, c1, c2, r2, c3, r3):
    """(unity-gain frequency in Hz, phase margin in degrees) of the exact network."""
    f = np.logspace(4, 9, 20001)
    gain = open_loop(f, icp, kvco_hz, n, c1, c2, r2, c3, r3)
    mag = np.abs(gain)
    k = np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    if k.size != 1:
        raise ValueError(f"{k.size} unity-gain crossings between 10 kHz and 1 GHz")
    k = k[0]
    x = (math.log(mag[k]) - 0) / (math.log(mag[k]) - math.log(mag[k + 1]))
    fc = math.exp(math.log(f[k]) + x * (math.log(f[k + 1]) - math.log(f[k])))
    pm = 180 + math.degrees(np.angle(open_loop([fc], icp, kvco_hz, n, c1, c2, r2, c3, r3)[0]))
    return fc, pm
