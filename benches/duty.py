#!/usr/bin/env python3
"""jampll duty bench

Command bench `duty`: one run of benches/duty.sp a mismatch sample, at the corner's 1.2 GHz point from
POINTS, and the lane clock's duty over CYCLES whole periods. duty_pct is the period farthest from 50 %.

POINTS comes from this script's search on the same deck with the nominal models:
    DUTY_SEARCH=1 signoff sim signoff/jampll.toml duty --corner C --samples 0
DUTY_BYP (byp's release, s) and DUTY_STEPS (time steps a cycle) rerun the start and step comparisons.
"""

import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import chain  # noqa: E402
import chain_measure as cm  # noqa: E402
import measure  # noqa: E402
from chain import BenchError, env  # noqa: E402

F_GHZ = 1.2
# Mismatch moves ck by up to about 3 % at the corner's nominal point, and the duty by up to 0.17 points
# with it at ss_cold, so each sample trims the pump node until ck is within 0.5 % of 1.2 GHz.
F_TOL = 0.005
TRIMS = 4
PROBE_STEPS = 50
PROBE_CYCLES = 4
T_ON = 0.5e-9
T_BYP = float(os.environ.get("DUTY_BYP", 8e-9))
# The divider is released after byp, as the controller does. Held in reset, it also gives the operating
# point in 49 iterations, where a running one failed gmin and source stepping in some samples.
T_DIV = T_BYP + 1e-9
T_READ_AFTER = 7e-9
CYCLES = 8
# At 50 steps a cycle the edges scatter by about 1 ps, so each period's duty by 0.15 points.
STEPS = int(os.environ.get("DUTY_STEPS", 200))
T_GATE_READ = 1e-9
EDGE = 60e-12

# band, pump-node voltage (V) and ck's gain there (GHz/V) of each corner's 1.2 GHz point, the gain from
# the search's last two runs. Each sample's trim starts here, so a point a few mV off still serves.
POINTS = {
    "tt": (5, 0.8132, 0.383),
    "ss_hot": (7, 0.8919, 0.311),
    "ss_cold": (6, 0.9303, 0.437),
    "ff_hot": (4, 0.7470, 0.325),
    "ff_cold": (3, 0.9354, 0.480),
}


def duty_cycles(t, v, level, t0, n):
    """The high share (%) of each of the first n whole periods (rise to rise) of v from t0."""
    rise, fall = cm.crossings(t, v, level)
    rise = rise[rise >= t0]
    if rise.size < n + 1:
        raise cm.ChainMeasureError(f"{max(rise.size - 1, 0)} whole periods after {t0:.4e} s; the duty needs {n}")
    shares = []
    for r0, r1 in zip(rise[:n], rise[1:n + 1]):
        f = fall[(fall > r0) & (fall < r1)]
        if f.size != 1:
            raise cm.ChainMeasureError(f"the period from {r0:.4e} s holds {f.size} falling edges, not one")
        shares.append(100.0 * (f[0] - r0) / (r1 - r0))
    return np.array(shares)


def worst_duty(shares):
    """The share farthest from 50 %, so that both limits judge it."""
    shares = np.asarray(shares, float)
    if shares.size == 0 or not np.all(np.isfinite(shares)):
        raise cm.ChainMeasureError("no finite duty to judge")
    return float(shares[np.argmax(np.abs(shares - 50.0))])


def figures(wave, vdd, t_read, cycles):
    """clk_out's worst and mean duty, ck's, ck's frequency, and clk_out's duty in each period."""
    t = wave["time"]
    out = duty_cycles(t, wave["v(clk_out)"], vdd / 2, t_read, cycles)
    ck = duty_cycles(t, wave["v(ck)"], vdd / 2, t_read, cycles)
    rise, _ = cm.crossings(t, wave["v(ck)"], vdd / 2)
    rise = rise[rise >= t_read][:cycles + 1]
    return {"duty_pct": worst_duty(out), "duty_mean_pct": float(np.mean(out)), "ck_duty_pct": worst_duty(ck),
            "ck_duty_mean_pct": float(np.mean(ck)), "f_ck_ghz": 1e-9 * cycles / (rise[-1] - rise[0]),
            "cycles": out}


def pwl(name, node, events, vdd, start=0):
    pts = [(0.0, start)]
    for t, level in sorted(events):
        pts.append((t, pts[-1][1]))
        pts.append((t + EDGE, level))
    body = " ".join(f"{t:.6e} {vdd * lv:.4f}" for t, lv in pts)
    return f"{name} {node} 0 pwl({body})"


def gate_vector():
    return f"v(xring.{chain.band_gate_net(Path(env('SIGNOFF_NETLIST')).read_text())})"


def run(workdir, name, band, vcp, vdd, t_stop, steps=STEPS):
    d = workdir / name
    d.mkdir(parents=True, exist_ok=True)
    lines = [f"* written by benches/duty.py for one run: band {band}, pump node at {vcp:.5f} V",
             f".save {gate_vector()}",
             *chain.band_params(band, vdd),
             f".param vcp={vcp:.6f}",
             f".csparam tstop={t_stop:.6e}",
             f".csparam tmax={1 / (steps * F_GHZ * 1e9):.6e}",
             pwl("vre", "rens", [(T_ON, 1)], vdd),
             pwl("vbyp", "byps", [(T_BYP, 0)], vdd, start=1),
             pwl("vdr", "divrs", [(T_DIV, 1)], vdd)]
    (d / "stim.spice").write_text("\n".join(lines) + "\n")
    chain.ngspice(chain.deck(f"duty bench, {name} run", chain.ROOT / "benches/duty.sp"), "duty", d)
    wave = measure.read_raw(d / "duty.raw")
    for key in ("time", "v(ck)", "v(clk_out)", gate_vector()):
        if key not in wave:
            raise BenchError(f"{name}: {key} is missing from {d / 'duty.raw'}")
    return wave


def ck_ghz(workdir, name, band, vcp, vdd, cycles=12):
    """ck's mean frequency (GHz) over `cycles` periods from the read's start, at 50 steps a cycle."""
    t_read = T_BYP + T_READ_AFTER
    wave = run(workdir, name, band, vcp, vdd, t_read + (cycles + 1) / (F_GHZ * 1e9), PROBE_STEPS)
    return 1e-9 / cm.mean_period(wave["time"], wave["v(ck)"], vdd / 2, t_read, wave["time"][-1])


def search(workdir, vdd):
    """The band by halves at vdd/2 and the nearer of it and the next, as the controller picks it, then
    the pump node by secant steps until ck is within 0.2 % of 1.2 GHz."""
    vmid, f_at, band = vdd / 2, {}, 0
    for bit in (4, 2, 1):
        trial = band + bit
        f_at[trial] = ck_ghz(workdir, f"search_b{trial}", trial, vmid, vdd)
        print(f"search: band {trial} at {vmid:.3f} V -> ck {f_at[trial]:.4f} GHz", flush=True)
        if f_at[trial] <= F_GHZ:
            band = trial
    for b in (band, band + 1):
        if b <= 7 and b not in f_at:
            f_at[b] = ck_ghz(workdir, f"search_b{b}", b, vmid, vdd)
            print(f"search: band {b} at {vmid:.3f} V -> ck {f_at[b]:.4f} GHz", flush=True)
    band = min([b for b in (band, band + 1) if b <= 7], key=lambda b: abs(f_at[b] - F_GHZ))

    # trim the pump node
    v0, f0 = vmid, f_at[band]
    v1 = vmid + (F_GHZ - f0) / 0.3
    for k in range(6):
        f1 = ck_ghz(workdir, f"trim{k}", band, v1, vdd)
        gain = (f1 - f0) / (v1 - v0)
        print(f"trim {k}: band {band} pump node {v1:.5f} V -> ck {f1:.5f} GHz, {gain:.3f} GHz/V", flush=True)
        if abs(f1 - F_GHZ) / F_GHZ < 0.002:
            print(f'point: "{env("SIGNOFF_CORNER")}": ({band}, {v1:.4f}, {gain:.3f}),')
            return 0
        if gain <= 0.01:
            raise BenchError(f"band {band}: ck does not rise with vctrl near {v1:.3f} V")
        v0, f0, v1 = v1, f1, v1 + (F_GHZ - f1) / gain
    raise BenchError("ck did not come within 0.2 % of 1.2 GHz in six trims")


def main():
    start = time.time()
    vdd = float(env("SIGNOFF_VDD"))
    workdir = Path(env("SIGNOFF_DIR"))
    if os.environ.get("DUTY_SEARCH"):
        return search(workdir, vdd)
    corner = env("SIGNOFF_CORNER")
    if corner not in POINTS:
        raise BenchError(f"no 1.2 GHz point for corner {corner}: run the search there (DUTY_SEARCH=1)")
    band, vcp, gain = POINTS[corner]

    # trim the pump node on probes, then read at the full step; a read off 1.2 GHz trims on
    t_read = T_BYP + T_READ_AFTER
    f_ck = ck_ghz(workdir, "probe0", band, vcp, vdd, PROBE_CYCLES)
    print(f"probe 0: pump node {vcp:.5f} V -> ck {f_ck:.5f} GHz", flush=True)
    for k in range(TRIMS):
        if abs(f_ck - F_GHZ) > F_TOL * F_GHZ:
            vcp += (F_GHZ - f_ck) / gain
        wave = run(workdir, f"read{k}", band, vcp, vdd, t_read + (CYCLES + 1.5) / (F_GHZ * 1e9))
        found = figures(wave, vdd, t_read, CYCLES)
        f_ck = found["f_ck_ghz"]
        print(f"read {k}: pump node {vcp:.5f} V -> ck {f_ck:.5f} GHz", flush=True)
        if abs(f_ck - F_GHZ) <= F_TOL * F_GHZ:
            break
    else:
        raise BenchError(f"ck did not come within {F_TOL:.1%} of {F_GHZ} GHz in {TRIMS} reads: the corner's point "
                         "in POINTS is stale")
    step = measure.step_from_start(wave["time"], wave[gate_vector()], T_BYP + T_GATE_READ)
    print(f"duty: band {band}, pump node {vcp:.4f} V, byp released at {T_BYP * 1e9:g} ns, {CYCLES} periods "
          f"read from {t_read * 1e9:g} ns, {STEPS} steps a cycle")
    print("duty: clk_out in each period (%): " + " ".join(f"{x:.3f}" for x in found.pop("cycles")))
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    print(f"vctrl_v = {vcp:.4f}")
    print(f"byp_release_step_mv = {step * 1e3:.3f}")
    print(f"bench_wall_s = {time.time() - start:.0f}")
    print(f"cpu_s = {measure.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, cm.ChainMeasureError, measure.MeasureError) as error:
        print(f"duty.py: {error}", file=sys.stderr)
        sys.exit(1)
