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


# the ring's frequency lags vctrl through its V-to-I mirror's pole: 8.7 .. 11.8 ns at the ss corners'
# lock points (loop bench's settled-curve run, extracted ring, 2026-12-22); the sizing counts 5 ns, below
# every measured lag, toward the reference attenuation
RING_LAG_S = 5e-9


def reference_attenuation_db(t3, f_ref, ring_lag=0.0):
    """Attenuation at the reference frequency, in dB, of the third pole (T3 = R3 C3) and, where given,
    of the ring's own first-order lag behind vctrl."""
    w = 2 * math.pi * f_ref
    return 10 * math.log10((1 + (w * t3) ** 2) * (1 + (w * ring_lag) ** 2))


def t3_with_ring_lag(atten_db, f_ref, ring_lag=RING_LAG_S):
    """T3 = R3 C3 that gives atten_db at f_ref together with the ring's lag (zero where the lag alone
    gives it)."""
    w = 2 * math.pi * f_ref
    rest = 10 ** (atten_db / 10) / (1 + (w * ring_lag) ** 2)
    return math.sqrt(rest - 1) / w if rest > 1 else 0.0


# ---------------------------------------------------------------- closed-form sizing and the kit's units
def carmo(icp, kvco_hz, n, fc, pm_deg, atten_db, f_ref):
    """Third-order passive filter from the closed-form equations (Carmo et al., section IV, equations
    1 to 6): the time constants from the unity-gain frequency fc, the phase margin and the attenuation
    at the reference, then C1, C2, R2, and C3 = C1/10 with R3 = T3/C3. icp in A, kvco in Hz/V."""
    wc = 2 * math.pi * fc
    phi = math.radians(pm_deg)
    t3 = math.sqrt(10 ** (atten_db / 10) - 1) / (2 * math.pi * f_ref)     # eq. (1): reference attenuation
    t1 = (1 / math.cos(phi) - math.tan(phi)) / wc - t3                    # eq. (2): T1 + T3 from the margin
    if t1 <= 0:
        raise ValueError("the attenuation's pole T3 leaves no room for T1 at this margin and bandwidth")
    t2 = 1 / (wc ** 2 * (t1 + t3))                                        # eq. (3): the zero
    c1 = (icp * kvco_hz * t1 / (n * wc ** 2 * t2)
          * math.sqrt((1 + (wc * t2) ** 2) / ((1 + (wc * t1) ** 2) * (1 + (wc * t3) ** 2))))  # eq. (4)
    c2 = c1 * (t2 / t1 - 1)                                               # eq. (5)
    r2 = t2 / c2                                                          # eq. (6)
    c3 = c1 / 10
    return {"c1": c1, "c2": c2, "r2": r2, "c3": c3, "r3": t3 / c3}


# kit data (models_capacitors.spice, models_resistors.spice, parameters_cap_nom.spice,
# parameters_res_nom.spice): sw_cap_mim_ca = 2e-15 F/um^2, sw_cap_mim_dw = 0.15 um;
# sw_sky130_fd_pr__res_high_po_rs = 325 ohm/sq; the head resistance and effective width as in pll_lf
MIM_F_PER_UM2 = 2.0e-15
MIM_DW_UM = 0.15
RHPO_SHEET = 325.0


def mim_unit(side_um):
    return MIM_F_PER_UM2 * (side_um + MIM_DW_UM) ** 2


def units(values, small_um=15.5, large_um=30.0):
    """The kit's units for a filter: C1 and C3 in small MIM squares (at least 1), C2 in large ones;
    C3 is kept at most C1/10 by rounding it down when it would pass."""
    cs, cl = mim_unit(small_um), mim_unit(large_um)
    n1 = max(1, round(values["c1"] / cs))
    n2 = max(1, round(values["c2"] / cl))
    n3 = max(1, round(values["c3"] / cs))
    while n3 > 1 and n3 * cs > n1 * cs / 10:
        n3 -= 1
    if n3 * cs > n1 * cs / 10 + 1e-18:
        raise ValueError(f"C3 of one unit is above C1/10 with C1 of {n1} units")
    # R3 keeps the attenuation's time constant T3 on the C3 that the units give
    t3 = values["r3"] * values["c3"]
    return {"n1": n1, "n2": n2, "n3": n3, "c1": n1 * cs, "c2": n2 * cl, "c3": n3 * cs,
            "r2": values["r2"], "r3": t3 / (n3 * cs)}


def size_for_kvco(kvcos_hz, evaluate=None, icp_per_n=10e-6, fc=1.8e6, pm_deg=55.0, atten_db=10.0, f_ref=50e6,
                  rounds=6):
    """The filter for the measured oscillator gains kvcos_hz (Hz/V, at the lock points over the
    corners, ratios and bands that the loop uses; Icp = icp_per_n x N, so Icp Kvco / N moves with Kvco
    alone): the closed-form design (carmo) at the geometric middle of the gains, so that the phase
    peak sits at the geometric middle of the corners' unity-gain frequencies; then, when evaluate is
    given (values -> list of (fc Hz, pm deg) of the sampled loop over every case), the design's fc and
    margin are trimmed until the geometric middle of the cases' fc is fc and the margin at the middle
    case is pm_deg. Returns (values, design fc, design margin)."""
    k = np.asarray(kvcos_hz, float)
    if k.size == 0 or np.any(k <= 0):
        raise ValueError("no positive Kvco to size for")
    k_mid = math.sqrt(k.min() * k.max())
    n = 24
    fc_d, pm_d = fc, pm_deg
    values = carmo(icp_per_n * n, k_mid, n, fc_d, pm_d, atten_db, f_ref)
    if evaluate is None:
        return values, fc_d, pm_d
    for _ in range(rounds):
        got = evaluate(values)
        f = np.array([g[0] for g in got])
        pm = np.array([g[1] for g in got])
        mid = math.sqrt(f.min() * f.max())
        pm_mid = pm[np.argmin(np.abs(np.log(f / mid)))]
        fc_d *= fc / mid
        pm_d += pm_deg - pm_mid
        values = carmo(icp_per_n * n, k_mid, n, fc_d, pm_d, atten_db, f_ref)
    return values, fc_d, pm_d


def resize_from_runs(params_list, pm_deg=55.0, fc=1.8e6):
    """Size the filter for the corners' fitted models (model/params.py Params, one a corner, tt among
    them): the cases are each ratio at the band that the model's search picks and at each neighbour
    whose lock point lies between the comparators; each corner's filter is the new design times that
    corner's measured R and C relative to tt (the kit's resistor and capacitor corners). Returns
    (values, units, per-case figures)."""
    import dataclasses

    from . import bench, loop
    from .pkg import read_pkg

    pkg = read_pkg()
    tt = [p for p in params_list if p.corner == "tt"]
    if len(tt) != 1:
        raise ValueError("resize_from_runs needs exactly one tt corner")
    tt = tt[0]
    cases, kvcos = [], []
    for p in params_list:
        scale_r, scale_c = p.r2 / tt.r2, p.c2 / tt.c2
        for n in (16, 20, 24):
            band = loop.cold_start(p, pkg, n)["band"]
            for b, _, _ in bench.loop_figures(p, n, band):
                cases.append((p, n, b, scale_r, scale_c))
                kvcos.append(loop.lock_point(p, n, b)[1])

    def evaluate(values):
        out = []
        for p, n, b, sr, sc in cases:
            # the cell's wire loads (50 fF on C2's node, 20 fF + the core's 10 fF on the ring's node)
            q = dataclasses.replace(p, c1=values["c1"] * sc, c2=values["c2"] * sc + 50e-15,
                                    c3=values["c3"] * sc + 30e-15,
                                    r2=values["r2"] * sr, r3=values["r3"] * sr)
            out.append(loop.open_loop(q, n, b))
        return out

    values, fc_d, pm_d = size_for_kvco(kvcos, evaluate, fc=fc, pm_deg=pm_deg)
    u = units(values)
    figures = [(p.corner, n, b, *g) for (p, n, b, _, _), g in zip(cases, evaluate(u))]
    return values, u, figures, (fc_d, pm_d)


if __name__ == "__main__":
    import sys

    from .params import Params

    runs = [Params.from_json(open(path).read()) for path in sys.argv[1:]]
    values, u, figures, design = resize_from_runs(runs)
    print("design fc %.3f MHz, margin %.2f deg (closed form, before trimming on the sampled loop)" %
          (design[0] / 1e6, design[1]))
    print("values: " + ", ".join(f"{k} {v:.4e}" for k, v in values.items()))
    print("units: " + ", ".join(f"{k} {v}" for k, v in u.items()))
    for corner, n, b, f, pm in figures:
        print(f"  {corner:8s} N = {n} band {b}: fc {f / 1e6:.3f} MHz, pm {pm:.1f} deg")
    f = [g[3] for g in figures]
    pm = [g[4] for g in figures]
    print(f"bw {min(f) / 1e6:.3f} .. {max(f) / 1e6:.3f} MHz, pm_min {min(pm):.1f} deg")
