#!/usr/bin/env python3
"""jampll gate bench (command bench `gate`): the clock gate and the output buffer driven by the ring
itself at the ring's 1.2 GHz lock point at the corner, into the 100 fF lane.

    1. the ring's lock point, on the chain deck itself (benches/gate.sp, the gate closed, the divider and
       the gate loading ck as in the core): the band found as the controller's search finds it (by
       halves at vctrl = vdd/2, a higher band while ck is slow, then the nearer of that band and the
       next), then vctrl trimmed until ck runs within 0.2 % of 1.2 GHz;
    2. sweep (cases a, b): gate_en high for 3 ck periods and low for 3, one burst after another, each
       burst's two edges at one phase against the run's own ck, placed live by the deck (it stops ahead
       of each burst and reads ck's last edges): every 1.5 ps from -26 ps to +60 ps about the falling
       edge (the synchroniser's sampling edge), every 4 ps within +-28 ps of the rising edge, every
       4 ps from +64 to +100 ps after the falling edge (the flop closes one to two inverter delays after
       it), and 16 phases across the whole period. The phases reached are measured afterwards against
       ck: a gap over 2 ps within -20 .. +50 ps of the falling edge, over 5 ps on to +90 ps, over
       5.5 ps within +-15 ps of the rising edge, or over a sixteenth of a period anywhere is filled by
       another run (at most FILL_RUNS), and a gap still open after them fails the bench;
    3. in the same run after the sweep: steady enabled output (duty, edges); case (c) a stopped input:
       the ring's en dropped at 10 phases with the gate's rstn and gate_en held high, so that ck stops
       under an open gate, then the restart in the core's order (the gate cleared by its rstn, which is
       ring_en there, and gate_en low, raised 4 periods after the restart); every ck pulse up to the
       stop must reach the output once, except a pulse that the stop itself cut short (the ring's en
       forces ck low through a NAND), which may reach it or not (chain_measure.stopped_input_failures;
       where it does, the shortest-pulse figure judges its width); then R5's shut-down: gate_en low,
       then ring_en (the gate's rstn, as in the core) low, each at 20 phases (each restart sets the
       ring's phase anew, so the phases reached are read afterwards and must spread over the period
       with no gap over a third of it; gate_en's disable at every phase is the sweep's), a restart 3
       periods later and gate_en high again 4 periods after it;
    every run also holds case (d): the synchroniser and latch started enabled with ck stopped and rstn
    low; output pulses before gate_en first rises are counted as start-up pulses.

Every run starts the ring as the controller does: byp high while ring_en rises, released at 12 ns,
once the ring's start has settled (about 4 ns) and before the first read. The kick that the start
leaves on the band filter gate decays under byp with about 0.5 us, far beyond a run, so part of it is
still there at the release: byp_release_step_mv is the gate's distance from its operating point 1 ns
after the release, the largest of the runs. The restarts of case (c) and R5 keep byp low.

Prints min_pulse_pct (the row), startup_pulses, failures, and duty_pct, ck_duty_pct, rise_ps,
fall_ps, f_ck_ghz, band, vctrl_v, byp_release_step_mv, bench_wall_s, cpu_s (this script and its
ngspice runs). Every failed simulation, unparsed waveform or uncovered phase ends the run with exit 1.
"""

import functools
import sys
import time

import numpy as np
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import chain  # noqa: E402
import chain_measure as cm  # noqa: E402
import measure  # noqa: E402
from chain import BenchError, env  # noqa: E402

F_GHZ = 1.2
T_ON = 0.5e-9          # ring_en (and the gate's rstn) rise here: case (d) before it
T_BYP = 12e-9          # byp (the band filter's start-up bypass) falls here, as the controller releases it
T_SETTLE_BYP = 1e-9    # the band filter gate is read this long after byp starts to fall
RELEASE_STEPS = []     # of every run: the band filter gate at byp's release less its operating point
T_SWEEP = 20e-9        # ck's period and duty are read from here on (the ring has settled its swing);
                       # the sweep's first burst is placed from here
T_TRIM = 40e-9         # a trim run's length
T_PROBE = 30e-9        # a band-search run's length
KV_GUESS = 0.3         # GHz/V, the plan's gain, for the first trim step only
BURST, BURST_ON = 6, 3  # a sweep burst: gate_en high for 3 ck periods, low for 3
FILL_RUNS = 3          # fill runs at most after the sweep, each for the gaps still over their limit
EDGE = 60e-12          # controller edges (0-100 %)
FINE = (-26e-12, 60e-12, 1.5e-12)  # phases about ck's falling edge, fine steps (the phases reached, read
                                   # between time steps, scatter by up to about 0.8 ps from burst to
                                   # burst: planned 1.6 ps left 1.86 ps at tt, and 1.5 ps left up to
                                   # 2.42 ps at ss_hot, which the fill runs fill)
MID = (64e-12, 100e-12, 4.0e-12)   # later: the flop closes one to two inverter delays after the edge
RISE_FINE = (-28e-12, 28e-12, 4.0e-12)  # phases about ck's rising edge (planned 4.67 ps left 5.01 ps at tt)


def pwl(name, node, events, vdd, start=0, minus="0"):
    """A PWL source from (time, level) steps with EDGE-long ramps; levels 0/1."""
    pts = [(0.0, start)]
    for t, level in sorted(events):
        if t <= pts[-1][0] + EDGE:
            raise BenchError(f"{name}: steps closer than one edge at {t:.4e} s")
        pts.append((t, pts[-1][1]))
        pts.append((t + EDGE, level))
    body = " ".join(f"{t:.6e} {vdd * lv:.4f}" for t, lv in pts)
    return f"{name} {node} {minus} pwl({body})"


@functools.lru_cache(maxsize=None)
def gate_vector():
    """The ring's band filter gate (its node behind byp's switch) as this deck names it."""
    return f"v(xring.{chain.band_gate_net(Path(env('SIGNOFF_NETLIST')).read_text())})"


def burst_vectors(bursts, period, vdd):
    """The control section's vectors for the live sweep: each burst's phase (s) and whether it is
    placed against ck's rising edge (1) or its falling edge (0)."""
    lines = [".control", f"let nburst = {len(bursts)}", f"let tfirst = {T_SWEEP:.6e}",
             f"let period = {period:.6e}", f"let level = {vdd:.4f}", f"let vmid = {vdd / 2:.4f}",
             f"let edge = {EDGE:.4e}", f"let phase = vector({max(len(bursts), 1)})",
             f"let onrise = vector({max(len(bursts), 1)})"]
    for k, (ref, ph) in enumerate(bursts):
        if ref not in ("fall", "rise"):
            raise BenchError(f"burst {k}: edge {ref!r} is neither 'fall' nor 'rise'")
        lines += [f"let phase[{k}] = {ph:.6e}", f"let onrise[{k}] = {int(ref == 'rise')}"]
    lines.append(".endc")
    return lines


def stim(path, band, vcp, vdd, tstop, tmax, ring_ev, gate_ev, grst_ev=None, bursts=(), period=1 / 1.2e9):
    lines = [f"* written by benches/gate.py for one run: band {band}, pump node at {vcp:.5f} V",
             f".save {gate_vector()} v(ib_ring)",
             *chain.band_params(band, vdd),
             f".param vcp={vcp:.6f}",
             f".csparam tstop={tstop:.6e}",
             f".csparam tmax={tmax:.6e}",
             pwl("vre", "rens", ring_ev, vdd),
             pwl("vge", "gens", gate_ev, vdd, minus="gsw"),
             pwl("vbyp", "byps", [(T_BYP, 0)], vdd, start=1),
             pwl("vgr", "grsts", ring_ev if grst_ev is None else grst_ev, vdd),
             *burst_vectors(list(bursts), period, vdd)]
    path.write_text("\n".join(lines) + "\n")


def run(workdir, name, band, vcp, vdd, tstop, ring_ev, gate_ev, grst_ev=None, bursts=(), period=1 / 1.2e9):
    d = workdir / name
    d.mkdir(parents=True, exist_ok=True)
    tmax = 1 / (50 * F_GHZ * 1e9)
    stim(d / "stim.spice", band, vcp, vdd, tstop, tmax, ring_ev, gate_ev, grst_ev, bursts, period)
    chain.ngspice(chain.deck(f"gate bench, {name} run", chain.ROOT / "benches/gate.sp"), "gate", d)
    wave = measure.read_raw(d / "gate.raw")
    for key in ("time", "v(ck)", "v(clk_out)", "v(gate_en)", "v(ring_en)", "v(grstn)", "i(vddd)", gate_vector()):
        if key not in wave:
            raise BenchError(f"{name}: {key} is missing from {d / 'gate.raw'}")
    step = measure.step_from_start(wave["time"], wave[gate_vector()], T_BYP + T_SETTLE_BYP)
    RELEASE_STEPS.append(step)
    print(f"{name}: the band filter gate is {step * 1e3:+.2f} mV from its start when byp is released")
    return wave


def ck_ghz(workdir, name, band, vcp, vdd, t_len):
    """ck's frequency (GHz) in a run of the chain with the gate closed, and the run's waveform."""
    wave = run(workdir, name, band, vcp, vdd, t_len, [(T_ON, 1)], [])
    return 1e-9 / cm.mean_period(wave["time"], wave["v(ck)"], vdd / 2, T_SWEEP, t_len), wave


def lock_point(workdir, vdd):
    """The ring's 1.2 GHz lock point in the chain, found as the controller finds it: the band by halves
    at vctrl = vdd/2 (a higher band while ck is slow), then the nearer of that band and the next; then
    vctrl trimmed (secant steps) until ck runs within 0.2 % of 1.2 GHz. Returns the band, the pump-node
    voltage, ck's period and the last trim's waveform (the gate closed), whose ck edges place the sweep."""
    vmid = vdd / 2
    f_at, band = {}, 0
    for bit in (4, 2, 1):
        trial = band + bit
        f_at[trial], _ = ck_ghz(workdir, f"search_b{trial}", trial, vmid, vdd, T_PROBE)
        print(f"search: band {trial} at {vmid:.3f} V -> ck {f_at[trial]:.4f} GHz")
        if f_at[trial] <= F_GHZ:
            band = trial
    for b in (band, band + 1):
        if b <= 7 and b not in f_at:
            f_at[b], _ = ck_ghz(workdir, f"search_b{b}", b, vmid, vdd, T_PROBE)
            print(f"search: band {b} at {vmid:.3f} V -> ck {f_at[b]:.4f} GHz")
    band = min([b for b in (band, band + 1) if b <= 7], key=lambda b: abs(f_at[b] - F_GHZ))
    v0, f0 = vmid, f_at[band]
    v1 = vmid + (F_GHZ - f0) / KV_GUESS
    for k in range(6):
        f1, wave = ck_ghz(workdir, f"trim{k}", band, v1, vdd, T_TRIM)
        print(f"trim {k}: band {band} pump node {v1:.5f} V -> ck {f1:.5f} GHz")
        if abs(f1 - F_GHZ) / F_GHZ < 0.002:
            return band, v1, 1e-9 / f1, wave
        gain = (f1 - f0) / (v1 - v0) if v1 != v0 else KV_GUESS
        if gain <= 0.01:
            raise BenchError(f"band {band}: ck does not rise with vctrl near {v1:.3f} V")
        v0, f0, v1 = v1, f1, v1 + (F_GHZ - f1) / gain
    raise BenchError("the ring's frequency in the chain did not come within 0.2 % of 1.2 GHz in six trims")


def main():
    start = time.time()
    vdd = float(env("SIGNOFF_VDD"))
    workdir = Path(env("SIGNOFF_DIR"))
    band, vcp, per, trim = lock_point(workdir, vdd)

    # ---- the ring's ck with the gate closed (the last trim): its duty and start-up pulses
    t, ck = trim["time"], trim["v(ck)"]
    ck_duty = cm.duty_pct(t, ck, vdd / 2, T_SWEEP, T_TRIM)
    startup = int(cm.crossings(t, trim["v(clk_out)"], vdd / 2)[0].size)  # the gate never opens here

    # ---- the sweep's phases, each against ck's falling or rising edge
    phases = [("fall", p) for p in np_range(*FINE)]
    phases += [("rise", p) for p in np_range(*RISE_FINE)]
    phases += [("fall", p) for p in np_range(*MID)]
    phases += [("fall", (-0.5 + k / 16) * per) for k in range(16)]

    # ---- sweep run: the bursts, then the stop part in the same run
    def sweep_run(name, phases, with_stop):
        """One run of bursts at the given phases, and the stop part after them if with_stop; returns
        the phases reached (against the run's own falling and rising edges of ck), the failed bursts,
        start-up pulses, the sweep's shortest pulse, the waveform and the stop part's plan."""
        t_base = T_SWEEP + (len(phases) * BURST + 8) * per * 1.003
        plan = stop_plan(t_base, per) if with_stop else None
        ring_ev, gate_ev, grst_ev, t_stop = ([(T_ON, 1)], [], None, t_base) if plan is None else \
            (plan["ring"], plan["gate"], plan["grst"], plan["end"])
        wave = run(workdir, name, band, vcp, vdd, t_stop, ring_ev, gate_ev, grst_ev, phases, per)
        t, out = wave["time"], wave["v(clk_out)"]
        s_ck_r, s_ck_f = cm.crossings(t, wave["v(ck)"], vdd / 2)
        en_r, en_f = cm.crossings(t, wave["v(gate_en)"], vdd / 2)
        en_r, en_f = en_r[en_r < t_base], en_f[en_f < t_base]
        if en_r.size != len(phases) or en_f.size != len(phases):
            raise BenchError(f"{name}: {en_r.size} rising and {en_f.size} falling edges of gate_en in the "
                             f"sweep, not {len(phases)}")
        if en_f[-1] > t_base - 3 * per:
            raise BenchError(f"{name}: the sweep's last burst ends {(t_base - en_f[-1]) / per:.1f} periods "
                             "before the stop part, under 3")
        got = cm.phase_to_edges(list(en_r) + list(en_f), s_ck_f, per)
        rise_ph = cm.phase_to_edges(list(en_r) + list(en_f), s_ck_r, per)
        placed = [(cm.phase_to_edges([x], s_ck_r if ref == "rise" else s_ck_f, per)[0] - ph + per / 2) % per - per / 2
                  for x, (ref, ph) in zip(en_r, phases)]
        print(f"{name}: {len(phases)} bursts placed on the run's own ck, each within "
              f"{max(abs(x) for x in placed) * 1e12:.2f} ps of its phase")
        out_r, _ = cm.crossings(t, out, vdd / 2)
        windows = [(x, x + BURST * per) for x in en_r]
        fails = cm.burst_failures(out_r, windows, per, lo=2, hi=4)
        n_start = int(out_r[out_r < en_r[0]].size)
        shortest = cm.min_pulse_pct(t, out, vdd / 2, per, t_to=t_base)
        return got, rise_ph, fails, n_start, shortest, wave, plan

    # coverage: (span, largest gap allowed, phases against the falling (True) or the rising edge)
    spans = [((-20e-12, 50e-12), 2.0e-12, True), ((50e-12, 90e-12), 5e-12, True),
             ((RISE_FINE[0] + 5e-12, RISE_FINE[1] - 5e-12), 5.5e-12, False),
             ((-per / 2, per / 2 - 1e-15), per / 16 + 2e-12, True)]
    got, rise_ph, failures, n_start, (p_sweep, t_sweep_min, kind_sweep), stop, plan = \
        sweep_run("sweep", phases, True)
    startup += n_start
    n_bursts = len(phases)
    attempts = ["first"] + [f"fill {k}" for k in range(1, FILL_RUNS + 1)]
    for attempt in attempts:
        gaps = [cm.largest_gap(got if on_fall else rise_ph, lo, hi) for (lo, hi), _, on_fall in spans]
        print(f"sweep coverage ({attempt}): largest gap {gaps[0] * 1e12:.2f} ps within -20 .. +50 ps of ck's "
              f"fall, {gaps[1] * 1e12:.2f} ps within +50 .. +90 ps, {gaps[2] * 1e12:.2f} ps within +-23 ps of its "
              f"rise, {gaps[3] * 1e12:.1f} ps over the period")
        if all(g <= lim for g, (_, lim, _) in zip(gaps, spans)):
            break
        if attempt == attempts[-1]:
            raise BenchError("the sweep's phases, measured on the runs' own ck, leave a gap wider than planned")
        # fill each gap wider than allowed, in a run of its own, with bursts at most 0.4 of the allowed
        # gap apart: the phases reached scatter by up to 0.8 ps about their plan (ss_hot), so a gap may
        # need a second fill
        fill = []
        for ((lo, hi), lim, on_fall), g in zip(spans, gaps):
            if g > lim:
                fill += [("fall" if on_fall else "rise", x)
                         for x in fill_phases(got if on_fall else rise_ph, lo, hi, lim, 0.4 * lim)]
        print(f"sweep: {len(fill)} bursts more, in the gaps")
        got2, rise2, fails2, n_start2, (p2, t2, kind2), _, _ = sweep_run("fill", fill, False)
        got, rise_ph = np.concatenate([got, got2]), np.concatenate([rise_ph, rise2])
        failures += fails2
        startup += n_start2
        n_bursts += len(fill)
        if p2 < p_sweep:
            p_sweep, t_sweep_min, kind_sweep = p2, t2, kind2 + " (fill run)"
    print(f"sweep: shortest pulse {p_sweep:.2f} % ({kind_sweep}, at {t_sweep_min * 1e9:.3f} ns), "
          f"{n_bursts} bursts, failures {failures}")

    # ---- the stop part: steady output, case (c) and R5's shut-down
    steady, c_windows, c_end, r5_windows = plan["steady"], plan["c_windows"], plan["c_end"], plan["r5_windows"]
    t, out, ck = stop["time"], stop["v(clk_out)"], stop["v(ck)"]
    out_r, _ = cm.crossings(t, out, vdd / 2)
    ck_r2, _ = cm.crossings(t, ck, vdd / 2)
    duty = cm.duty_pct(t, out, vdd / 2, *steady)
    rise_ps, fall_ps = cm.edge_rate_ps(t, out, vdd, *steady)
    p_stop, t_stop_min, kind_stop = cm.min_pulse_pct(t, out, vdd / 2, per, t_from=plan["start"])
    p_r5, _, _ = cm.min_pulse_pct(t, out, vdd / 2, per, t_from=c_end)
    # (c): while the gate is open, every ck pulse up to the stop reaches the output, each after the
    # chain's delay (read in the steady part), and none after ck stops; a ck pulse that the ring's own
    # stop cut short (its en forces ck low through a NAND) may reach the output or not, and where it
    # does, the shortest-pulse figure judges it. Whole: 0.9 of the steady ck's median high pulse.
    delay = cm.chain_delay(ck_r2, out_r, *steady)
    ck_high = [(s, w) for s, w, high in cm.pulses(t, ck, vdd / 2) if high]
    whole = 0.9 * float(np.median([w for s, w in ck_high if steady[0] <= s <= steady[1]]))
    _, re_c = cm.crossings(t, stop["v(ring_en)"], vdd / 2)
    c_stops = []
    for w0, w1 in c_windows:
        drops = re_c[(re_c > w0) & (re_c < w1)]
        if drops.size != 1:
            raise BenchError(f"case (c): {drops.size} drops of ring_en in the open gate's window from {w0:.4e} s")
        c_stops.append((w0, float(drops[0]), w1))
    fails_c, n_ck, n_cut, n_cut_out, n_out = cm.stopped_input_failures(ck_high, out_r, c_stops, delay, whole)
    ph_c = cm.phase_after([ts for _, ts, _ in c_stops], ck_r2, per)
    gap_c = cm.largest_gap(ph_c, 0, per)
    print(f"case (c): ring_en drops at phases (% of a period after ck's rise) "
          + " ".join(f"{100 * x / per:.0f}" for x in sorted(ph_c)) + f"; largest gap {gap_c / per * 100:.1f} %")
    if gap_c > per / 3:
        raise BenchError("case (c)'s drops do not spread over the period")
    cut_w = [w for s, w in ck_high for w0, ts, w1 in c_stops if s < ts <= s + w and w < whole]
    fails_r5 = cm.burst_failures(out_r, r5_windows, per, lo=4, hi=8)
    failures += fails_c + fails_r5
    # the phases that R5's drops reached: time after the last rising edge of the run's own ck
    _, ge_f = cm.crossings(t, stop["v(gate_en)"], vdd / 2)
    _, re_f = cm.crossings(t, stop["v(ring_en)"], vdd / 2)
    ph_g = cm.phase_after(ge_f[ge_f > c_end], ck_r2, per)
    ph_r = cm.phase_after(re_f[re_f > c_end], ck_r2, per)
    gap_g = cm.largest_gap(ph_g, 0, per)
    gap_r = cm.largest_gap(ph_r, 0, per)
    print(f"shut-down: {ph_g.size} gate_en drops and {ph_r.size} ring_en drops; largest phase gap "
          f"{gap_g / per * 100:.1f} % and {gap_r / per * 100:.1f} % of a period")
    if ph_g.size != 20 or ph_r.size != 20 or max(gap_g, gap_r) > per / 3:
        raise BenchError("the shut-down's drops do not spread over the period")
    print(f"stop: shortest pulse {p_stop:.2f} % ({kind_stop}, at {t_stop_min * 1e9:.3f} ns); case (c) "
          f"ck pulses {n_ck} ({n_cut} cut by the ring's stop, "
          f"{n_cut_out} of them reached the output) output pulses {n_out}, failures {fails_c}; R5 restarts "
          f"with a wrong burst {fails_r5}")
    if cut_w:
        print("case (c): cut ck pulses (% of the period): " + " ".join(f"{100 * w / per:.1f}" for w in sorted(cut_w)))

    print(f"band = {band}")
    print(f"vctrl_v = {vcp:.4f}")
    print(f"f_ck_ghz = {1e-9 / per:.4f}")
    print(f"ck_duty_pct = {ck_duty:.2f}")
    print(f"duty_pct = {duty:.2f}")
    print(f"rise_ps = {rise_ps:.1f}")
    print(f"fall_ps = {fall_ps:.1f}")
    print(f"min_pulse_sweep_pct = {p_sweep:.2f}")
    print(f"min_pulse_stop_pct = {p_stop:.2f}")
    print(f"min_pulse_shutdown_pct = {p_r5:.2f}")
    print(f"min_pulse_pct = {min(p_sweep, p_stop):.2f}")
    print(f"startup_pulses = {startup}")
    print(f"failures = {failures}")
    worst = max(RELEASE_STEPS, key=abs)
    print(f"byp_release_step_mv = {worst * 1e3:.3f}")
    print(f"bench_wall_s = {time.time() - start:.0f}")
    print(f"cpu_s = {measure.cpu_seconds():.0f}")
    return 0


def stop_plan(t0, per):
    """The stop part's controller edges, from t0 on, with the ring already running and the gate closed:
    gate_en raised at t0 for the steady output; case (c): the ring's en dropped at 10 phases with the
    gate's rstn and gate_en held high, so that ck stops under an open gate; then, as in the core, the
    gate's rstn (ring_en there) falls too, gate_en falls, the ring restarts 4 periods after the drop
    with the gate cleared, and gate_en rises 4 periods after the restart, as in R5 below (the controller
    raises it only after lock, microseconds later). Each restart sets the ring's phase anew, so each
    drop is placed 12 periods plus k/10 of a period after the previous restart, and the phases reached
    are read afterwards: they must spread over the period with no gap over a third of it, as in R5 (the
    restart's latency moves them: a quarter was missed by 25.0 % at ss_hot).
    R5: gate_en low at 20 phases (10 periods after the last restart, plus k/20 of a period), then
    ring_en and rstn low at 20 phases in another order (16 periods after it, plus (7k mod 20)/20),
    stopped for 3 periods, restart, gate_en high 4 periods after the restart."""
    ring_ev, gate_ev, grst_ev = [(T_ON, 1)], [(t0, 1)], [(T_ON, 1)]
    steady = (t0 + 6 * per, t0 + 16 * per)

    # case (c)
    t_prev = t0 + 8 * per
    c_windows = []
    t_open = t0 + 4 * per              # the gate is open from here (en through the synchroniser)
    for k in range(10):
        t_drop = t_prev + 12 * per + k * per / 10
        t_up = t_drop + 4 * per
        ring_ev += [(t_drop, 0), (t_up, 1)]
        grst_ev += [(t_drop + 2 * per, 0), (t_up, 1)]
        gate_ev += [(t_drop + 2 * per, 0), (t_up + 4 * per, 1)]
        c_windows.append((t_open, t_drop + 2 * per))  # gate open .. ck stopped
        t_open = t_up + 9 * per        # open again: gate_en 4 periods after the restart, two falling
        t_prev = t_up                  # edges of ck and the latch
    c_end = t_up + 9 * per
    t_restart = t_up

    # R5's shut-down
    r5_windows = []
    for k in range(20):
        t_dis = t_restart + 10 * per + k * per / 20
        t_stop = t_restart + 16 * per + ((7 * k) % 20) * per / 20
        t_en_prev = t_restart + 4 * per
        if k:
            r5_windows.append((t_en_prev, t_stop))
        t_start = t_stop + 3 * per
        gate_ev += [(t_dis, 0), (t_start + 4 * per, 1)]
        ring_ev += [(t_stop, 0), (t_start, 1)]
        grst_ev += [(t_stop, 0), (t_start, 1)]
        t_restart = t_start
    return {"start": t0, "ring": ring_ev, "gate": gate_ev, "grst": grst_ev, "steady": steady,
            "c_windows": c_windows, "c_end": c_end, "r5_windows": r5_windows, "end": t_restart + 12 * per}


def fill_phases(got, lo, hi, limit, step):
    """Phases that fill each gap of the reached phases within [lo, hi] (ends counted) wider than limit,
    spaced no wider than step."""
    p = np.sort(np.asarray(got, float))
    pts = np.concatenate([[lo], p[(p >= lo) & (p <= hi)], [hi]])
    out = []
    for a, b in zip(pts, pts[1:]):
        if b - a > limit:
            n = int(np.ceil((b - a) / step))
            out += [a + (b - a) * j / n for j in range(1, n)]
    return out


def np_range(lo, hi, step):
    n = int(round((hi - lo) / step))
    return [lo + k * step for k in range(n + 1)]


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, cm.ChainMeasureError, measure.MeasureError) as error:
        print(f"gate.py: {error}", file=sys.stderr)
        sys.exit(1)
