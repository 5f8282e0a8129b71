"""The model command bench (benches/pll.py model): fit the sampled model at the signoff run's corner
from the block decks (model/fit.py), then print, in the rows' units:

  cold_start_us     the longest cold start over N = 16, 20, 24, from the CTRL write to the lock pin
                    (loop.PARTS: the write's synchronisers, BIAS wait, SAR search, PICK and CHECK, CLOSE,
                    acquisition, the lock windows, lock_req to the pin), with its parts for that ratio
                    and the total at each ratio
  bw_min_mhz, bw_max_mhz, pm_min_deg
                    unity-gain frequency and phase margin of the sampled open loop at each ratio, at the
                    band that the search picks and at each neighbour whose lock point also lies inside
                    the pump's comparator window (a relock may end there), with the ring's lag behind vctrl
                    at that lock point in the pole in front of the ring (R3 + lag / C3, as the loop bench's
                    model holds it) and the detector and pump's gain at lock (the lock gain deck's slope of
                    charge per cycle against phase at the balance point); the same figures without the
                    lag, and the lag at each ratio's band
  lock_gain_ua_nN, lock_gain_ratio_nN, lock_gain_over_dc_nN
                    that gain at each ratio, over the setting (10 uA x N) and over the pump's DC current;
                    transfer_gain_ratio is the gain that the plant's pulses keep (cold start, relock), the
                    transfer's slope over +-0.8 periods times the DC current at vdd/2, over the setting
  cal_fail_count    cold starts that end in CAL_FAIL over ring curves shifted across one whole band
                    step (-0.5 .. +0.5 of the mean band step, 21 shifts) at each ratio (R1), and the
                    worst cold start among those that succeed; cal_fail_reachable_count counts those
                    in which some band of the shifted ring reaches the target between the comparators, and
                    check_rejects_reachable_count those of them that CHECK itself rejected (R1: 0)
  pick_error_max_counts  the largest |count - PICK_COUNT_CYCLES| of the kept band over the shifts
                    whose ring can reach the target: CHECK_TOL_COUNTS must be at least this
  check_reach_max_counts the largest reach of any band: a CHECK tolerance of at least this rejects
                    no band that reaches the target
  check_reach_counts the least reach, in PICK counts, from vdd/2 to the comparators' thresholds over the
                    bands at this corner: the widest CHECK tolerance that the ring allows
and the measured start-up times (ring settling after byp's release, step and ramp; preset settling).
Every figure is from the model fitted at this corner to the schematic's block decks.
"""
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import loop
from .fit import FitError, fit_corner
from .params import T_REF, UNITS
from .pkg import read_pkg

SHIFTS = np.linspace(-0.5, 0.5, 21)


def reaches(params, pkg):
    """[(up, down)] of each band, in PICK counts: how far below (up) and above (down) PICK_COUNT_CYCLES
    the band's count at vdd/2 may lie and the band still reach the target between the comparators."""
    target = pkg["PICK_COUNT_CYCLES"]
    out = []
    for band in range(8):
        f_mid = params.f_ring(band, params.vdd / 2)
        f_lo = params.f_ring(band, params.vlo_v)
        f_hi = params.f_ring(band, params.vhi_v)
        out.append((target - target * f_mid / f_hi, target * f_mid / f_lo - target))
    return out


def check_reach(params, pkg):
    """Least reach of any band, in PICK counts (either direction)."""
    return min(min(r) for r in reaches(params, pkg))


def check_reach_max(params, pkg):
    """Largest reach of any band, in PICK counts: a CHECK tolerance at least this rejects no band that
    can reach the target (R1)."""
    return max(max(r) for r in reaches(params, pkg))


def reachable(params, n, scale):
    """Whether some band, its curve times scale, has the lock point of 50 MHz x N between the comparators."""
    f = n / T_REF
    return any(params.f_ring(b, params.vlo_v) * scale <= f <= params.f_ring(b, params.vhi_v) * scale for b in range(8))


def loop_figures(params, n, band):
    """[(band, fc Hz, pm deg)] at the band and at each neighbour whose lock point lies between the
    comparators' thresholds."""
    out = []
    for b in (band - 1, band, band + 1):
        if not 0 <= b <= 7:
            continue
        v = params.vctrl_for(b, n / T_REF)
        if b != band and (v is None or not params.vlo_v < v < params.vhi_v):
            continue
        fc, pm = loop.open_loop(params, n, b)
        out.append((b, fc, pm))
    return out


def ring_lag(params, band, vctrl):
    """The ring's lag (s) behind vctrl at a lock point, as the fit measured it (notes['ring_lag'])."""
    for b, v, lag, *_ in params.notes.get("ring_lag", []):
        if b == band and abs(v - vctrl) < 1e-6:
            return lag
    raise FitError(f"{params.corner}: the fit holds no ring lag at band {band}, {vctrl:.4f} V")


def with_lag(params, band, vctrl):
    """(params with the ring's lag at the lock point added to R3 C3's time constant, the lag in s)."""
    lag = ring_lag(params, band, vctrl)
    return replace(params, r3=params.r3 + lag / params.c3), lag


def figure_of(params, name):
    """A figure of the lock gain deck's lines, which the fit keeps in its notes."""
    lines = params.notes.get("lock_gain_lines")
    if not lines:
        raise FitError(f"{params.corner}: the fit holds no lock gain figures")
    for line in lines.splitlines():
        key, _, value = line.partition("=")
        if key.strip() == name and value:
            return float(value)
    raise FitError(f"{params.corner}: the lock gain figures lack {name}")


def worst_ratio(starts):
    """The ratio of the worst cold start: a CAL_FAIL first, else the longest."""
    return max(starts, key=lambda n: (starts[n]["cal_fail"], starts[n]["total_us"]))


def main(workdir):
    start = time.time()
    workdir = Path(workdir)
    pkg = read_pkg()
    params = fit_corner(workdir, pkg, lags=True, lock_gain=True)
    fit_s = time.time() - start
    (workdir / "params.json").write_text(params.to_json())      # a record of this run, read by nothing
    code = report(params, pkg)
    print(f"fit_wall_s = {fit_s:.0f}")
    print(f"bench_wall_s = {time.time() - start:.0f}")
    return code


def report(params, pkg):
    """Every figure of the bench from the fitted model; returns the exit code (1 if a cold start at
    the unshifted ring ends in CAL_FAIL, so that the row cannot read a number)."""
    starts, bws, pms, bare_bws, bare_pms, lags = {}, [], [], [], [], {}
    for n in (16, 20, 24):
        r = loop.cold_start(params, pkg, n)
        if r["cal_fail"]:
            print(f"note N = {n}: the cold start ends in CAL_FAIL ({r.get('fail_reason')}; pick counts "
                  f"{r.get('pick_counts')})")
        starts[n] = r
        print(f"model N = {n}: band {r['band']}, pick counts {r.get('pick_counts')}, cold start {r['total_us']:.2f} us"
              f" (bias {r['bias_us']:.2f}, search {r['search_us']:.2f}, pick {r['pick_us']:.2f}, acquire "
              f"{r['acquire_us']:.2f}, lock {r['lock_us']:.2f}), searches {r['searches']}; phase error within 1 % of T "
              f"{r.get('phase_settle_us', float('nan')):.2f} us after the divider's restart")
        print(f"model N = {n}: cold start {loop.breakdown(r)}")
        for b, bare_fc, bare_pm in loop_figures(params, n, r["band"]):
            v, kvco, icp = loop.lock_point(params, n, b)
            lagged, lag = with_lag(params, b, v)
            fc, pm = loop.open_loop(lagged, n, b)
            print(f"loop N = {n} band {b}: vctrl {v:.3f} V, Kvco {kvco / 1e6:.0f} MHz/V, "
                  f"Icp at lock {icp * 1e6:.1f} uA, ring lag {lag * 1e9:.2f} ns, "
                  f"fc {fc / 1e6:.3f} MHz, pm {pm:.1f} deg (without the lag {bare_fc / 1e6:.3f} MHz, {bare_pm:.1f} deg)")
            bws.append(fc)
            pms.append(pm)
            bare_bws.append(bare_fc)
            bare_pms.append(bare_pm)
            if b == r["band"]:
                lags[n] = lag
    worst = worst_ratio(starts)
    w = starts[worst]
    fails, false_fails, check_fails, shifted, pick_err = 0, 0, 0, [], 0
    for n in (16, 20, 24):
        for s in SHIFTS:
            plant = loop.Plant(params, n, shift=float(s))
            can = reachable(params, n, plant.scale)
            r = loop.cold_start(params, pkg, n, shift=float(s))
            if "pick_counts" in r and can:
                pick_err = max(pick_err, abs(r["pick_counts"][r["band"]] - pkg["PICK_COUNT_CYCLES"]))
            if r["cal_fail"]:
                fails += 1
                false_fails += int(can)
                check_fails += int(can and r.get("fail_reason") == "check")
                print(f"note CAL_FAIL ({r.get('fail_reason')}) at N = {n}, ring shifted {s:+.2f} band step "
                      f"(pick counts {r.get('pick_counts')}); "
                      f"{'a band reaches the target between the comparators' if can else 'no band reaches the target'}")
            else:
                shifted.append(r["total_us"])
    # a CAL_FAIL at the unshifted ring has no cold start: the row must then fail, so it reads as
    # the model's give-up time
    total = float("inf") if w["cal_fail"] else w["total_us"]
    print(f"cold_start_us = {total:.3f}")
    print(f"cold_start_ratio_n = {worst}")
    for part in loop.PARTS:
        print(f"cold_start_{part}_us = {w[part + '_us']:.3f}")
    for n in (16, 20, 24):
        print(f"cold_start_n{n}_us = {starts[n]['total_us']:.3f}")
    # the detector and pump's gain at lock against the setting, and the transfer's that the plant keeps
    setting = {n: 10e-6 * n for n in (16, 20, 24)}
    for n in (16, 20, 24):
        units = UNITS[n]
        slope = figure_of(params, f"lock_gain_ua_p{units}") * 1e-6
        print(f"lock_gain_ua_n{n} = {slope * 1e6:.2f}")
        print(f"lock_gain_ratio_n{n} = {slope / setting[n]:.4f}")
        print(f"lock_gain_over_dc_n{n} = {params.pfd_lock_gain[units]:.4f}")
    up, dn = params.icp(6, params.vdd / 2)
    print(f"transfer_gain_ratio = {0.5 * (up + dn) * params.pfd_gain / setting[24]:.4f}")
    print(f"bw_min_mhz = {min(bws) / 1e6:.4f}")
    print(f"bw_max_mhz = {max(bws) / 1e6:.4f}")
    print(f"pm_min_deg = {min(pms):.3f}")
    print(f"bw_min_without_lag_mhz = {min(bare_bws) / 1e6:.4f}")
    print(f"bw_max_without_lag_mhz = {max(bare_bws) / 1e6:.4f}")
    print(f"pm_min_without_lag_deg = {min(bare_pms):.3f}")
    for n in (16, 20, 24):
        print(f"ring_lag_n{n}_ns = {lags[n] * 1e9:.2f}")
    print(f"cal_fail_count = {fails}")
    print(f"cal_fail_reachable_count = {false_fails}")
    print(f"check_rejects_reachable_count = {check_fails}")
    print(f"cal_cases = {len(SHIFTS) * 3}")
    print(f"cold_start_shifted_max_us = {max(shifted) if shifted else float('inf'):.3f}")
    print(f"check_reach_counts = {check_reach(params, pkg):.2f}")
    print(f"check_reach_max_counts = {check_reach_max(params, pkg):.2f}")
    print(f"pick_error_max_counts = {pick_err}")
    print(f"check_tol_counts = {pkg['CHECK_TOL_COUNTS']}")
    print(f"bias_wait_us = {pkg['BIAS_WAIT_CYCLES'] * T_REF * 1e6:.3f}")
    print(f"byp_release_us = {pkg['BYP_RELEASE_CYCLES'] * T_REF * 1e6:.3f}")
    for case in ("step", "ramp"):
        print(f"ring_settle_{case}_us = {params.notes[f'ring_settle_{case}_s'] * 1e6:.3f}")
        print(f"ring_tail_tau_{case}_us = {params.notes[f'ring_tail_tau_{case}_s'] * 1e6:.3f}")
        print(f"bias_settle_{case}_us = {params.notes[f'bias_settle_{case}_s'] * 1e6:.3f}")
    print(f"preset_settle_us = {params.t_preset_s * 1e6:.3f}")
    print(f"preset_c2_settle_us = {params.notes['preset_c2_settle_s'] * 1e6:.3f}")
    print(f"filter c1 {params.c1 * 1e12:.3f} pF c2 {params.c2 * 1e12:.2f} pF r2 {params.r2 / 1e3:.3f} kohm "
          f"c3 {params.c3 * 1e12:.3f} pF r3 {params.r3 / 1e3:.2f} kohm (AC at the corner); preset "
          f"{params.r_preset:.0f} ohm; detector slope {params.pfd_gain:.4f}, offset {params.pfd_offset_s * 1e12:.1f} ps")
    return 0 if np.isfinite(total) else 1


if __name__ == "__main__":
    # python -m model.bench PARAMS.json: the figures again from a run's record (for design work)
    import sys

    from .params import Params
    sys.exit(report(Params.from_json(Path(sys.argv[1]).read_text()), read_pkg()))
