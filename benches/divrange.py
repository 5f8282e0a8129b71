#!/usr/bin/env python3
"""jampll divider range (command bench `div`): the divider driven by the ring itself, from the ring's
lowest frequency (band 0, control at 0 V) to 1.15 times its highest (band 7, control at vdd).

    1. the tested points, on the ring itself with its real loads: its bottom (band 0 at vctrl = 0: f_bot),
       bands 2, 4 and 6 at vdd/2, its top (band 7 at vdd: f_top); then two above the ring's top, 1.075
       and 1.15 x f_top, where no setting of the ring reaches (its pump node raised past vdd saturates
       it within about 1 % of f_top: doc/failures/div-ring-top.md): there ck comes from a stand-in with
       the ring's own duty and 20-80 % edges, measured on ck at band 7, vdd in this bench's run (see
       benches/div.sp);
    2. at each setting of the ring, a probe run reads ck's frequency over its first three periods from
       10 ns on (the deck stops it there) to size the counting run: the top first, with steps for
       3 GHz, then the others with steps for the top, since they run slower;
    3. the chain deck (benches/div.sp) at each point, 50 steps a ck cycle: N = 16, 20, 24 in turn, each
       released from rstn, then 3 whole divider periods, each of which must hold exactly N rising edges
       of the ring's own ck (benches/chain_measure.py count_errors). The frequency tested is the one
       measured on ck in that run; a run whose ck ran faster than its steps were sized for fails.

Prints count_errors (the row), f_max_ghz (the highest tested frequency with every point at and below it
counting right), f_bot_ghz and f_top_ghz (measured on ck in this bench, with its real loads),
f_tested_top_ghz (highest ck frequency tested), byp_release_step_mv (the band filter gate's distance
from its operating point when byp is released at 8 ns, the largest of the ring's runs), bench_wall_s,
cpu_s (this script and its ngspice runs); and each point's ck frequency, duty and edges, so that the
stand-in's can be read beside the ring's.
Every run of the ring starts it as the controller does: byp high while ring_en rises, released once
the ring's start has settled (about 4 ns) and before the first read. The kick that the start leaves on
the band filter gate decays under byp with about 0.5 us, far beyond a run, hence the printed step.
A failed simulation, a missing waveform, or a top point short of 1.15 x f_top ends the run with exit 1.
"""

import functools
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import chain  # noqa: E402
import chain_measure as cm  # noqa: E402
import measure  # noqa: E402
from chain import BenchError, env  # noqa: E402

ABOVE = (1.075, 1.15)  # the stand-in's points, as shares of the ring's top measured in this run
T_READ = 10e-9        # a probe reads ck's first three periods from here
T_PROBE = 40e-9       # a probe run's longest length (four rising edges of ck at 0.3 GHz take 13 ns)
PROBE_EDGES = 4       # rising edges of ck that end a probe run
STEP_MARGIN = 1.005   # steps sized for ck 0.5 % faster than the probe read (three periods read within 0.08 %)
RATIOS = [(16, 0, 0), (20, 1, 0), (24, 0, 1)]   # N, p0, p1
NEED = 3                                          # whole divider periods checked at each N
LATENCY = 8           # ck periods from rstn's release allowed for the divider's first edge and the
                      # end of the last period (the first edge came 4.1 to 5.5 periods after the
                      # release at tt and ss_hot)
HELD = 3              # ck periods for which rstn holds the divider between ratios (p changes after 1)
EDGE = 60e-12
T_ON = 0.5e-9
T_BYP = 8e-9          # byp (the band filter's start-up bypass) falls here, as the controller releases it
T_SETTLE_BYP = 1e-9   # the band filter gate is read this long after byp starts to fall
RELEASE_STEPS = []    # of every run of the ring: the band filter gate at byp's release less its operating point
TOP_SHARE = 1.15


def pwl(name, node, events, vdd, start=0.0):
    pts = [(0.0, start)]
    for t, level in sorted(events):
        if t <= pts[-1][0] + EDGE:
            raise BenchError(f"{name}: steps closer than one edge at {t:.4e} s")
        pts.append((t, pts[-1][1]))
        pts.append((t + EDGE, level))
    return f"{name} {node} 0 pwl(" + " ".join(f"{t:.6e} {vdd * lv:.4f}" for t, lv in pts) + ")"


def plan(f_ghz, t_first=10e-9):
    """The controller's edges for one point: (ring events, rstn events, p0 events, p1 events, segments,
    stop time); segments are (N, release time, hold time). The first release comes at t_first, or 10 ck
    periods if later."""
    per = 1e-9 / f_ghz
    t = max(t_first, 10 * per)
    ring_ev, rst_ev, p0_ev, p1_ev, segs = [(T_ON, 1)], [], [], [], []
    p0, p1 = 0, 0
    for n, q0, q1 in RATIOS:
        if q0 != p0:
            p0_ev.append((t - 2 * per, q0))
        if q1 != p1:
            p1_ev.append((t - 2 * per, q1))
        p0, p1 = q0, q1
        hold = t + (LATENCY + NEED * n) * per
        rst_ev += [(t, 1), (hold, 0)]
        segs.append((n, t, hold))
        t = hold + HELD * per
    return ring_ev, rst_ev, p0_ev, p1_ev, segs, t


@functools.lru_cache(maxsize=None)
def gate_vector():
    """The ring's band filter gate (its node behind byp's switch) as this deck names it."""
    return f"v(xring.{chain.band_gate_net(Path(env('SIGNOFF_NETLIST')).read_text())})"


def run(workdir, name, vdd, f_ghz, band=None, vcp=0.0, stand_in=None, probe=False):
    """One chain run at a point: ck from the ring at (band, vcp), or, with stand_in = (duty %, rise ps,
    fall ps) (20-80 %), from the stand-in source at f_ghz. probe=True holds the divider, takes steps for
    f_ghz (an upper bound of ck's frequency) and ends after PROBE_EDGES rising edges of ck from T_READ
    on, to read the ring's frequency before the counting run is sized. A counting run takes steps for
    STEP_MARGIN x f_ghz."""
    d = workdir / name
    d.mkdir(parents=True, exist_ok=True)
    f_steps = f_ghz if probe else STEP_MARGIN * f_ghz
    if stand_in is None:
        ring_ev, rst_ev, p0_ev, p1_ev, segs, tstop = plan(f_ghz)
        driver = ["xbias vdda 0 bias_en ib_cp ib_ring vddd vddd pll_bias",
                  "cw_ibrg ib_ring 0 10f $ estimated wire load as in jampll_core",
                  "vcp cp 0 {vcp}",
                  "xlf cp vco 0 pll_lf",
                  "cw_vco vco 0 10f $ estimated wire load as in jampll_core",
                  "xring vdda 0 ring_en vco b0 b1 b2 ib_ring ck ph1 ph2 byp pll_ring",
                  f".save {gate_vector()} v(ib_ring)"]
        what = f"band {band}, pump node at {vcp:.5f} V"
    else:
        duty, rise_ps, fall_ps = stand_in
        per = 1e-9 / f_ghz
        tr, tf = rise_ps * 1e-12 / 0.6, fall_ps * 1e-12 / 0.6   # 0-100 % ramps with those 20-80 % times
        pw = duty / 100 * per - tr / 2 - tf / 2
        if pw <= 0 or pw + tr + tf >= per:
            raise BenchError(f"{name}: the ring's duty and edges do not fit a period at {f_ghz:.4f} GHz")
        t_ck = T_ON + 2e-9
        ring_ev, rst_ev, p0_ev, p1_ev, segs, tstop = plan(f_ghz, t_ck + 10 * per)
        driver = ["* stand-in above the ring's top (see the deck's header): the ring's duty and edges",
                  f"vcks cks 0 pulse(0 {{vdd}} {t_ck:.4e} {tr:.4e} {tf:.4e} {pw:.6e} {per:.6e})",
                  "rcks cks ck 100"]
        what = f"stand-in at {f_ghz:.4f} GHz, duty {duty:.2f} %, edges {rise_ps:.1f} / {fall_ps:.1f} ps"
    if probe:
        rst_ev, p0_ev, p1_ev, segs, tstop = [], [], [], [], T_PROBE
    lines = [f"* written by benches/divrange.py: {what}",
             *chain.band_params(band or 0, vdd),
             f".param vcp={vcp:.6f}",
             f".csparam tstop={tstop:.6e}",
             f".csparam tmax={1e-9 / (50 * f_steps):.6e}",
             *driver,
             pwl("vre", "rens", ring_ev, vdd),
             pwl("vbyp", "byps", [(T_BYP, 0)], vdd, start=1),
             pwl("vdr", "divrs", rst_ev, vdd),
             pwl("vp0", "p0s", p0_ev, vdd),
             pwl("vp1", "p1s", p1_ev, vdd),
             ".control",
             f"let probe = {PROBE_EDGES if probe else 0}",
             f"let tread = {T_READ:.4e}",
             f"let vmid = {vdd / 2:.4f}",
             ".endc"]
    (d / "stim.spice").write_text("\n".join(lines) + "\n")
    chain.ngspice(chain.deck(f"div bench, {name}", chain.ROOT / "benches/div.sp"), "div", d)
    wave = measure.read_raw(d / "div.raw")
    for key in ("time", "v(ck)", "v(div)", "v(div_rstn)") + (() if stand_in else (gate_vector(),)):
        if key not in wave:
            raise BenchError(f"{name}: {key} is missing from {d / 'div.raw'}")
    if stand_in is None:
        step = measure.step_from_start(wave["time"], wave[gate_vector()], T_BYP + T_SETTLE_BYP)
        RELEASE_STEPS.append(step)
        print(f"{name}: the band filter gate is {step * 1e3:+.2f} mV from its start when byp is released")
    return wave, segs


def probe_ghz(wave, vdd):
    """ck's frequency (GHz) over the probe's first PROBE_EDGES rising edges from T_READ on."""
    rises, _ = cm.crossings(wave["time"], wave["v(ck)"], vdd / 2)
    rises = rises[rises >= T_READ]
    if rises.size < PROBE_EDGES:
        raise BenchError(f"the probe holds {rises.size} rising edges of ck after {T_READ * 1e9:.0f} ns, "
                         f"not {PROBE_EDGES}")
    return 1e-9 * (PROBE_EDGES - 1) / (rises[PROBE_EDGES - 1] - rises[0])


def main():
    start = time.time()
    vdd = float(env("SIGNOFF_VDD"))
    workdir = Path(env("SIGNOFF_DIR"))
    # the ring's settings, lowest first: its bottom (band 0 at 0 V), bands across the range at vdd/2,
    # its top (band 7 at vdd); then the stand-in above the top, at shares of the top measured here
    settings = [(0, 0.0), (2, vdd / 2), (4, vdd / 2), (6, vdd / 2), (7, vdd)]
    results, errors_total, f_tested_top, ring_ck, f_bot, f_top = [], 0, 0.0, None, None, None

    # probe the top first: every other setting runs slower, so its probe takes steps for the top
    top = len(settings) - 1
    wave, _ = run(workdir, f"probe{top}", vdd, 3.0, *settings[top], probe=True)
    f_probe = {top: probe_ghz(wave, vdd)}
    for k in range(len(settings) + len(ABOVE)):
        stand_in, band, vcp = None, 0, 0.0
        if k < len(settings):
            band, vcp = settings[k]
            if k not in f_probe:
                wave, _ = run(workdir, f"probe{k}", vdd, min(3.0, STEP_MARGIN * f_probe[top]), band, vcp, probe=True)
                f_probe[k] = probe_ghz(wave, vdd)
            f = f_probe[k]
        else:
            stand_in = ring_ck
            f = f_top * ABOVE[k - len(settings)]
        wave, segs = run(workdir, f"point{k}", vdd, f, band, vcp, stand_in)
        t, ck, dv = wave["time"], wave["v(ck)"], wave["v(div)"]
        ck_r, _ = cm.crossings(t, ck, vdd / 2)
        div_r, _ = cm.crossings(t, dv, vdd / 2)
        t0, t1 = segs[0][1], segs[-1][2]
        f_meas = 1e-9 / cm.mean_period(t, ck, vdd / 2, t0, t1)
        if f_meas > STEP_MARGIN * f:
            raise BenchError(f"point {k}: ck ran at {f_meas:.4f} GHz, over the {STEP_MARGIN * f:.4f} GHz "
                             "that its steps were sized for")
        duty = cm.duty_pct(t, ck, vdd / 2, t0, t1)
        rise_ps, fall_ps = cm.edge_rate_ps(t, ck, vdd, t0, t1)
        if k == 0:
            f_bot = f_meas
        if k == len(settings) - 1:
            ring_ck, f_top = (duty, rise_ps, fall_ps), f_meas
        rst_r, _ = cm.crossings(t, wave["v(div_rstn)"], vdd / 2)
        if rst_r.size != len(segs):
            raise BenchError(f"point {k}: {rst_r.size} releases of the divider's rstn, not {len(segs)}")
        point_err = []
        for n, t_rel, t_hold in segs:
            inside = div_r[(div_r > t_rel) & (div_r < t_hold)]
            e, _ = cm.count_errors(ck_r, inside, n, t_rel, NEED)
            point_err.append(e)
        errs = sum(point_err)
        errors_total += errs
        results.append((f_meas, errs))
        f_tested_top = max(f_tested_top, f_meas)
        source = f"band {band} pump node {vcp:.4f} V" if stand_in is None else "stand-in"
        print(f"point {k}: {source}, ck {f_meas:.4f} GHz, duty {duty:.2f} %, edges {rise_ps:.1f} / {fall_ps:.1f} ps: "
              f"wrong periods N=16 {point_err[0]}, N=20 {point_err[1]}, N=24 {point_err[2]}")
    if f_tested_top < TOP_SHARE * f_top * 0.995:
        raise BenchError(f"the highest frequency tested, {f_tested_top:.4f} GHz, is short of 1.15 x f_top")
    print(f"f_bot_ghz = {f_bot:.4f}")
    print(f"f_top_ghz = {f_top:.4f}")
    print(f"f_tested_top_ghz = {f_tested_top:.4f}")
    print(f"count_errors = {errors_total}")
    print(f"f_max_ghz = {cm.f_max(results):.4f}")
    print(f"byp_release_step_mv = {max(RELEASE_STEPS, key=abs) * 1e3:.3f}")
    print(f"bench_wall_s = {time.time() - start:.0f}")
    print(f"cpu_s = {measure.cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, cm.ChainMeasureError, measure.MeasureError) as error:
        print(f"divrange.py: {error}", file=sys.stderr)
        sys.exit(1)
