"""Cases of the logic bench"""
import math

import cocotb
from cocotb.triggers import First, ReadOnly, RisingEdge, Timer

from harness import (OUTPUTS, RELOCK_LIMIT_PS, T_REF_PS, Harness, check, gray_to_bin, load_params, now_ps,
                     record_result)
from logic_measure import (cold_start_cycles, high_between, high_throughout, ref_loss_cycles, unknown_outputs,
                           vctrl_step_mv)
from model.loop import cold_start as model_cold_start
from model.params import RATIOS
from model.pkg import read_pkg

PKG = read_pkg()
A_CTRL, A_RATIO, A_BAND, A_STATUS, A_STATE = (PKG[k] for k in ("ADDR_CTRL", "ADDR_RATIO", "ADDR_BAND",
                                                                 "ADDR_STATUS", "ADDR_STATE"))
ST = {k[3:]: v for k, v in PKG.items() if k.startswith("ST_")}
EN, PD, OVR, RELOCK = 1, 2, 4, 8
N_CODE = {16: 0, 20: 1, 24: 2}
GATE_F_TOL = 0.02          # the output may be open only within 2 % of N x 50 MHz
FLAG_LIMIT = 8             # ref_lost within this many div cycles of the last reference edge
MODEL_TOL_CYCLES = 2       # the RTL's cold start against the model's
PARAMS = load_params()


def vmid_band(n):
    """The band whose curve reaches N x 50 MHz nearest vdd/2."""
    best = None
    for band in range(8):
        v = PARAMS.vctrl_for(band, n * 50e6)
        if v is not None and (best is None or abs(v - PARAMS.vdd / 2) < best[1]):
            best = (band, abs(v - PARAMS.vdd / 2))
    return best[0]


def unreachable_band(n):
    """A band whose curve cannot reach N x 50 MHz anywhere in the control window, or None."""
    for band in range(8):
        v, f = PARAMS.ring[band]
        if max(f) < n * 50e6 * 0.9 or min(f) > n * 50e6 * 1.1:
            return band
    return None


def gate_check(h, ctrl, out):
    # Not checked from a reference stop until 8 cycles after its return (the detector pulls the ring
    # until refloss's override), nor within a lock window or two of a sudden step of the ring's speed.
    quiet = h.k - h.k_ref_off > 8 and h.k - h.k_step > PKG["LOCK_WINDOW_CYCLES"] * 2 + 8
    if ctrl["gate_en"] and out["f_ring_hz"] > 0 and quiet:
        err = abs(out["f_ring_hz"] / (RATIOS[ctrl["p"]] * 50e6) - 1)
        h.gate_worst = max(getattr(h, "gate_worst", 0.0), err)
        if err > GATE_F_TOL:
            h.violations.append(f"gate_en high at {h.cycles[-1][0]} ps with the ring {100 * err:.2f} % off")


def logic_case(fn):
    """Run one case and record its figures and verdict."""
    async def wrapper(dut):
        figures = {}
        try:
            await fn(dut, figures)
        except Exception as err:
            record_result(fn.__name__, False, error=f"{type(err).__name__}: {err}", **figures)
            raise
        record_result(fn.__name__, True, **figures)
    wrapper.__name__ = wrapper.__qualname__ = fn.__name__
    wrapper.__doc__ = fn.__doc__
    return wrapper


async def new_harness(dut, figures, **kw):
    h = Harness(dut, PARAMS, **kw)
    h.violations = []
    h.hooks.append(gate_check)
    await h.start()
    return h


def finish(h, figures):
    figures["gate_worst_pct"] = round(100 * getattr(h, "gate_worst", 0.0), 3)
    check(not h.violations, "; ".join(h.violations[:3]))


async def cold_start(h, n, ctrl=EN, band=None):
    """Ratio (and band) written, then CTRL: time (ps) from the CTRL write to the lock pin, within 15 us."""
    await h.write(A_RATIO, N_CODE[n])
    if band is not None:
        await h.write(A_BAND, band)
    t0 = now_ps()
    await h.write(A_CTRL, ctrl)
    await h.wait_for(lambda: h.value("lock") == 1, RELOCK_LIMIT_PS, f"lock at N = {n}")
    return now_ps() - t0


async def check_locked(h, n, settle_cycles=64):
    await h.cycles_wait(settle_cycles)
    check(h.state() == ST["LOCKED"], f"state {h.state()} is not LOCKED")
    check(h.value("lock") == 1 and h.value("gate_en") == 1, "lock or gate_en low in LOCKED")
    check(abs(h.f_error()) < 0.005, f"ring {100 * h.f_error():.3f} % off N = {n} in lock")
    status = await read_status(h, lambda s: s & 1, "lock")
    check(await h.read(A_STATE) == ST["LOCKED"], "STATE does not read LOCKED")
    return status


async def read_status(h, predicate, what, limit_ps=1e6):
    """STATUS once it satisfies predicate (it follows the sequencer through a hand-over)."""
    t0 = now_ps()
    while True:
        status = await h.read(A_STATUS)
        if predicate(status):
            return status
        check(now_ps() - t0 <= limit_ps, f"STATUS {status:#x} does not read {what}")
        await h.cycles_wait(1)


def seq(h, name):
    return int(getattr(h.dut.u_seq, name).value)


def in_state(h, state, **fields):
    return h.state() == ST[state] and all(seq(h, k) == v for k, v in fields.items())


def quiet_loss(h):
    return h.value("ref_lost") == 0 and h.value("ovr") == 0


# ------------------------------------------------------------------------------------------ reset
@cocotb.test()
@logic_case
async def reset_unknowns(dut, figures):
    """presetn low with no clock, then with ref and pclk running, then released (div stopped): every
    output is read at every nanosecond without a clock, then at every edge of ref and pclk through reset
    and the 100 reference cycles after it. No bit may be unknown; the outputs and registers then read
    their reset values."""
    for name, value in (("presetn", 0), ("psel", 0), ("penable", 0), ("pwrite", 0), ("paddr", 0),
                        ("pwdata", 0), ("vlo", 0), ("vhi", 0), ("div", 0), ("ref_clk", 0), ("pclk", 0)):
        getattr(dut, name).value = value
    samples = []

    def read():
        samples.append({name: str(getattr(dut, name).value) for name in OUTPUTS})

    for _ in range(100):
        await Timer(1, unit="ns")
        read()
    sampling = {"on": True}

    async def sampler():
        while sampling["on"]:
            await First(RisingEdge(dut.ref_clk), RisingEdge(dut.pclk))
            await ReadOnly()
            read()

    h = Harness(dut, PARAMS)
    h.violations = []
    task = cocotb.start_soon(sampler())
    await h.start()
    await h.cycles_wait(100 - 3)
    sampling["on"] = False
    await RisingEdge(dut.ref_clk)
    task.cancel()
    ref_samples = len(samples) - 100
    unknown = unknown_outputs(samples)
    figures["unknown_outputs"] = unknown
    figures["samples"] = len(samples)
    check(ref_samples >= 2 * 100, f"only {ref_samples} clocked samples")
    bad = sorted({n for s in samples for n, v in s.items() if any(c not in "01" for c in v.lower())})
    check(unknown == 0, f"unknown output bits: {unknown} in {bad}")
    after = samples[-1]
    expect = {"bias_en": 0, "ring_en": 0, "gate_en": 0, "lock": 0, "ref_lost": 0, "hold": 1, "div_rstn": 0,
              "pready": 1, "pslverr": 0}
    for name, value in expect.items():
        check(int(after[name], 2) == value, f"{name} = {after[name]} after reset, expected {value}")
    for addr, value in ((A_CTRL, 0), (A_RATIO, PKG["RATIO_RESET"]), (A_BAND, 0), (A_STATUS, PKG["SAR_FIRST_BAND"] << 4),
                        (A_STATE, ST["OFF"])):
        got = await h.read(addr)
        check(got == value, f"register {addr} reads {got:#x} after reset, expected {value:#x}")


# ------------------------------------------------------------------------------------------ cold starts
async def _cold(dut, figures, n):
    h = await new_harness(dut, figures)
    t = await cold_start(h, n)
    figures["lock_us"] = round(t / 1e6, 2)
    states = [s for _, s, _, _ in h.cycles]
    for st in ("BIAS", "SEARCH", "PICK", "CLOSE", "ACQUIRE", "LOCKED"):
        check(ST[st] in states, f"cold start never passed {st}")
    bias = [c for _, s, c, _ in h.cycles if s == ST["BIAS"]]
    check(bias[0]["hold"] and bias[0]["preset"] and bias[0]["pfd_rst"] and not bias[0]["div_rstn"],
          "BIAS without hold, preset, pfd_rst and the divider held")
    check(any(c["byp"] for c in bias) and not bias[-1]["byp"], "byp not high then released in BIAS")
    status = await check_locked(h, n)
    figures["band"] = (status >> 4) & 7
    finish(h, figures)

    # the sequencer's cold start (bias_en to lock declared) against the model's
    cycles = cold_start_cycles(states, ST["BIAS"], ST["LOCKED"])
    # compare the same span: the model's parts from BIAS to the lock declaration, without the CTRL
    # write's way in (enable) and the lock pin's way out (output)
    model = model_cold_start(PARAMS, PKG, n)
    t_ref_us = T_REF_PS / 1e6
    model_cycles = sum(v for k, v in model["cycles"].items() if k not in ("enable", "output"))
    diff = cycles - model_cycles
    figures["cold_start_rtl_us"] = round(cycles * t_ref_us, 3)
    figures["cold_start_model_us"] = round(model_cycles * t_ref_us, 3)
    figures["cold_start_diff_cycles"] = round(diff, 2)
    check(not model["cal_fail"], "the model's cold start ends in CAL_FAIL")
    check(abs(diff) <= MODEL_TOL_CYCLES,
          f"cold start, BIAS to LOCKED: RTL {cycles} cycles, model {model_cycles:.1f} ({diff:+.1f} reference cycles)")


@cocotb.test()
@logic_case
async def cold_start_n16(dut, figures):
    await _cold(dut, figures, 16)


@cocotb.test()
@logic_case
async def cold_start_n20(dut, figures):
    await _cold(dut, figures, 20)


@cocotb.test()
@logic_case
async def cold_start_n24(dut, figures):
    await _cold(dut, figures, 24)


# ------------------------------------------------------------------------------------------ R1: ring shifted
async def _shift(dut, figures, n, shift):
    """The ring's curves moved by a quarter and by half a band step either way: the search still ends
    in lock."""
    h = await new_harness(dut, figures, shift=shift)
    t = await cold_start(h, n)
    figures["lock_us"] = round(t / 1e6, 2)
    await check_locked(h, n)
    finish(h, figures)


@cocotb.test()
@logic_case
async def band_shift_quarter_down_n16(dut, figures):
    await _shift(dut, figures, 16, -0.25)


@cocotb.test()
@logic_case
async def band_shift_quarter_up_n16(dut, figures):
    await _shift(dut, figures, 16, 0.25)


@cocotb.test()
@logic_case
async def band_shift_quarter_down_n20(dut, figures):
    await _shift(dut, figures, 20, -0.25)


@cocotb.test()
@logic_case
async def band_shift_quarter_up_n20(dut, figures):
    await _shift(dut, figures, 20, 0.25)


@cocotb.test()
@logic_case
async def band_shift_quarter_down_n24(dut, figures):
    await _shift(dut, figures, 24, -0.25)


@cocotb.test()
@logic_case
async def band_shift_quarter_up_n24(dut, figures):
    await _shift(dut, figures, 24, 0.25)


@cocotb.test()
@logic_case
async def band_shift_down_n16(dut, figures):
    await _shift(dut, figures, 16, -0.5)


@cocotb.test()
@logic_case
async def band_shift_up_n16(dut, figures):
    await _shift(dut, figures, 16, 0.5)


@cocotb.test()
@logic_case
async def band_shift_down_n20(dut, figures):
    await _shift(dut, figures, 20, -0.5)


@cocotb.test()
@logic_case
async def band_shift_up_n20(dut, figures):
    await _shift(dut, figures, 20, 0.5)


@cocotb.test()
@logic_case
async def band_shift_down_n24(dut, figures):
    await _shift(dut, figures, 24, -0.5)


@cocotb.test()
@logic_case
async def band_shift_up_n24(dut, figures):
    await _shift(dut, figures, 24, 0.5)


# ------------------------------------------------------------------------------------------ R4: ratio changes
async def _ratio(dut, figures, n0, n1):
    h = await new_harness(dut, figures)
    await cold_start(h, n0)
    await check_locked(h, n0)
    t0 = now_ps()
    await h.write(A_RATIO, N_CODE[n1])
    await h.wait_for(lambda: h.value("lock") == 0, 2e6, "lock low after the ratio write")
    await h.wait_for(lambda: h.value("lock") == 1, RELOCK_LIMIT_PS, f"relock at N = {n1}")
    figures["relock_us"] = round((now_ps() - t0) / 1e6, 2)
    # the output closed before the divider was held, and p changed only while it was held
    g_fall = h.falls_after("gate_en", t0)
    d_fall = h.falls_after("div_rstn", t0)
    p_change = [t for name in ("p0", "p1") for t, _ in h.changes[name] if t > t0]
    check(g_fall and d_fall and p_change, "gate_en, div_rstn or p did not move")
    check(g_fall[0] < d_fall[0] <= min(p_change), "gate_en low, divider held, then p: order broken")
    check(not high_between(h.changes["div_rstn"], min(p_change) - 1, min(p_change) + 1),
          "p changed while the divider ran")
    await check_locked(h, n1)
    finish(h, figures)


@cocotb.test()
@logic_case
async def ratio_24_to_16(dut, figures):
    await _ratio(dut, figures, 24, 16)


@cocotb.test()
@logic_case
async def ratio_16_to_24(dut, figures):
    await _ratio(dut, figures, 16, 24)


@cocotb.test()
@logic_case
async def ratio_write_at_bias_end(dut, figures):
    """RATIO written (N = 24 to 16) so that it reaches the sequencer in each of BIAS's last four cycles
    and in the first of SEARCH: the search runs at the new ratio, p changes only while the divider is
    held, and lock comes within 15 us of the write with no acquisition tried twice."""
    bias_end = PKG["BIAS_WAIT_CYCLES"] - 1
    targets = [(ST["BIAS"], c) for c in range(bias_end - 3, bias_end + 1)] + [(ST["SEARCH"], 0)]
    names = {v: k for k, v in ST.items()}

    def position(landing):
        state, timer = landing
        return timer if state == ST["BIAS"] else bias_end + 1 + timer

    landed = []
    worst = 0.0
    h = None
    lead = 12                                 # half cycles from the write's start to its arrival
    for target in targets:
        goal = position(target)
        for attempt in range(8):
            if h is not None:
                h.stop()
            h = await new_harness(dut, figures)
            taken = []

            def watch(hh, ctrl, out):
                if int(hh.dut.u_seq.cfg_new.value):
                    taken.append((hh.state(), hh.timer()))

            await h.write(A_RATIO, N_CODE[24])
            await h.write(A_CTRL, EN)
            await h.wait_for(lambda: in_state(h, "BIAS", tmr=goal - (lead + 1) // 2), 6e6, "BIAS")
            if lead % 2:
                await Timer(T_REF_PS // 2, unit="ps")
            h.hooks.append(watch)
            t0 = now_ps()
            await h.write(A_RATIO, N_CODE[16])
            await h.wait_for(lambda: taken, 1e6, "the RATIO write at the sequencer")
            if taken[0] == target:
                break
            lead += max(-2, min(2, 2 * (position(taken[0]) - goal))) or 1
        else:
            check(False, f"no write landed at {names[target[0]]}:{target[1]} in 8 attempts")
        landed.append(f"{names[target[0]]}:{target[1]}")
        await h.wait_for(lambda: h.value("lock") == 1, RELOCK_LIMIT_PS, f"lock after a write landing at {landed[-1]}")
        worst = max(worst, (now_ps() - t0) / 1e6)
        later = [(s, c) for t, s, c, _ in h.cycles if t > t0]
        presets = [i for i, (s, _) in enumerate(later) if s == ST["PRESET"]]
        search = [c for s, c in later[presets[-1] if presets else 0:] if s == ST["SEARCH"]]
        check(search and all(c["p"] == N_CODE[16] for c in search),
              f"the search before lock ran at p != 16 (write landed at {landed[-1]})")
        check(ST["STOP"] not in [s for s, _ in later], f"an acquisition was tried twice (write landed at {landed[-1]})")
        p_change = [t for name in ("p0", "p1") for t, _ in h.changes[name] if t > t0]
        for t in p_change:
            check(not high_between(h.changes["div_rstn"], t - 1, t + 1), "p changed while the divider ran")
        await check_locked(h, 16, settle_cycles=8)
        finish(h, figures)
    figures["landed"] = landed
    figures["relock_us"] = round(worst, 2)


# ------------------------------------------------------------------------------------------ reference loss
async def stop_reference(h, cycles):
    """Stop ref for some cycles. Returns the last reference edge, ref_loss_cycles, the hold delay in div
    cycles (0 when hold was already high), the cycle index of the stop and the time hold went high."""
    check(quiet_loss(h), "a loss was still latched when the reference stopped")
    h.ref_on = False
    t_stop = now_ps()
    k_stop = h.k
    await h.cycles_wait(cycles)
    t_last = max(t for t in h.ref_edges if t <= t_stop)
    flags = h.rises_after("ref_lost", t_last)
    check(flags, "ref_lost did not rise while the reference was stopped")
    loss = ref_loss_cycles(h.ref_edges, h.div_edges, flags[0])
    check(h.rises_after("ovr", t_last), "refloss's override did not rise")
    if high_throughout(h.changes["hold"], t_last, t_last + 1):
        t_hold, hold_cycles = t_last, 0
    else:
        rises = h.rises_after("hold", t_last)
        check(rises, "hold not asserted after the reference stopped")
        t_hold = rises[0]
        hold_cycles = ref_loss_cycles(h.ref_edges, h.div_edges, t_hold)
    check(t_hold <= flags[0], "hold came after the flag")
    check(high_throughout(h.changes["hold"], t_hold, now_ps()), "hold fell while the reference was stopped")
    check(h.value("gate_en") == 0 and h.value("lock") == 0, "gate_en or lock high with the reference stopped")
    check(loss <= FLAG_LIMIT, f"ref_lost {loss} divided-clock cycles after the last reference edge")
    return {"t_last": t_last, "loss": loss, "hold_cycles": hold_cycles, "k_stop": k_stop, "t_hold": t_hold}


def entered_after(h, state, t0):
    """The reference edge (ps) after t0 at which the sequencer entered state, or None."""
    for t, s, _, _ in h.cycles:
        if t - T_REF_PS > t0 and s == ST[state]:
            return t - T_REF_PS
    return None


def relock_time(h, t_back):
    """The reference edge (ps) at which the sequencer, after the reference's return at t_back, has
    passed CLOSE and is in LOCKED again."""
    seen_close = False
    for t, s, _, _ in h.cycles:
        if t <= t_back:
            continue
        seen_close = seen_close or s == ST["CLOSE"]
        if seen_close and s == ST["LOCKED"]:
            return t
    return None


def held_until_close(h, stop, t_back):
    """The override holds the pump from the loss until the sequencer has entered CLOSE (S2)."""
    t_close = entered_after(h, "CLOSE", t_back)
    check(t_close is not None, "the sequencer did not enter CLOSE after the reference returned")
    check(high_throughout(h.changes["hold"], stop["t_hold"], t_close),
          "hold fell between the loss and the sequencer's CLOSE")
    check(not high_between(h.changes["gate_en"], stop["t_hold"], t_close), "gate_en high between the override and CLOSE")
    return t_close


async def resume(h, within_ps, what):
    h.ref_on = True
    t_back = now_ps()
    await h.cycles_wait(1)
    await h.wait_for(lambda: h.value("ref_lost") == 0, within_ps, what)
    return t_back


async def _ref_stop(dut, figures, skew_ps):
    h = await new_harness(dut, figures, skew_ps=skew_ps)
    await cold_start(h, 24)
    await check_locked(h, 24, settle_cycles=100)
    stop = await stop_reference(h, 60)
    vctrl = [out["vctrl"] for _, _, _, out in h.cycles]
    figures["ref_loss_cycles"] = stop["loss"]
    figures["hold_cycles"] = stop["hold_cycles"]
    figures["vctrl_step_mv"] = round(vctrl_step_mv(vctrl, stop["k_stop"] - 1, len(vctrl) - 1), 1)
    await read_status(h, lambda s: s & 2, "ref_lost")
    h.ref_on = True
    t_back = now_ps()
    await h.wait_for(lambda: relock_time(h, t_back) is not None, RELOCK_LIMIT_PS,
                     "the sequencer through CLOSE to LOCKED after the reference returned")
    await h.wait_for(lambda: h.value("lock") == 1, 1e6, "the lock pin after LOCKED")
    figures["relock_us"] = round((now_ps() - t_back) / 1e6, 2)
    # S2: closed from the loss until the sequencer has been through CLOSE and ACQUIRE and locks again
    held_until_close(h, stop, t_back)
    t_relock = relock_time(h, t_back)
    t_closed = h.falls_after("gate_en", stop["t_last"])[0]
    t_flag = h.rises_after("ref_lost", stop["t_last"])[0]
    check(t_closed <= t_flag, "gate_en fell after the loss-of-reference flag")
    check(not high_between(h.changes["gate_en"], t_closed, t_relock), "gate_en high between the loss and the relock")
    check(not high_between(h.changes["lock"], t_closed, t_relock), "lock high between the loss and the relock")
    first_open = h.rises_after("gate_en", stop["t_last"])
    check(first_open and first_open[0] >= t_relock, "gate_en did not open after the relock")
    states = [s for t, s, _, _ in h.cycles if t > t_back]
    check(ST["CLOSE"] in states and ST["SEARCH"] not in states, "relock did not go through CLOSE with the codes kept")
    await check_locked(h, 24)
    finish(h, figures)


@cocotb.test()
@logic_case
async def ref_stop_skew_m300ps(dut, figures):
    await _ref_stop(dut, figures, -300)


@cocotb.test()
@logic_case
async def ref_stop_skew_0ps(dut, figures):
    await _ref_stop(dut, figures, 0)


@cocotb.test()
@logic_case
async def ref_stop_skew_p300ps(dut, figures):
    await _ref_stop(dut, figures, 300)


@cocotb.test()
@logic_case
async def ref_stop_in_close(dut, figures):
    """The reference stops, returns, and stops again while CLOSE runs the divider (R2)."""
    h = await new_harness(dut, figures)
    await cold_start(h, 24)
    await check_locked(h, 24)
    first = await stop_reference(h, 40)
    h.ref_on = True
    await h.wait_for(lambda: in_state(h, "CLOSE", step=0) and quiet_loss(h), 1e6,
                     "CLOSE with the divider running and the loss cleared")
    second = await stop_reference(h, 40)
    figures["ref_loss_cycles"] = max(first["loss"], second["loss"])
    h.ref_on = True
    t_back = now_ps()
    await h.wait_for(lambda: relock_time(h, t_back) is not None, RELOCK_LIMIT_PS,
                     "the sequencer through CLOSE to LOCKED after the second return")
    await h.wait_for(lambda: h.value("lock") == 1, 1e6, "the lock pin after LOCKED")
    figures["relock_us"] = round((now_ps() - t_back) / 1e6, 2)
    t_closed = h.falls_after("gate_en", first["t_last"])[0]
    t_relock = relock_time(h, t_back)
    check(not high_between(h.changes["gate_en"], t_closed, t_relock), "gate_en high between the first loss and the relock")
    check(not high_between(h.changes["lock"], t_closed, t_relock), "lock high between the first loss and the relock")
    await check_locked(h, 24)
    finish(h, figures)


@cocotb.test()
@logic_case
async def ref_stop_in_acquire(dut, figures):
    """The reference stops for 1.2 us in each of ACQUIRE's first six cycles, each after a fresh search
    (the cold start, then relock requests): hold within the flag's time and through the stop, the
    output closed until the relock, and the codes kept (CLOSE, no new search)."""
    h = await new_harness(dut, figures)
    await h.write(A_RATIO, N_CODE[24])
    await h.write(A_CTRL, EN)
    losses, holds, relocks, steps = [], [], [], []
    for cycle in range(6):
        if cycle:
            await h.write(A_CTRL, EN | RELOCK)
        await h.wait_for(lambda: in_state(h, "ACQUIRE", acq=cycle) and quiet_loss(h), 2 * RELOCK_LIMIT_PS,
                         f"ACQUIRE's cycle {cycle}")
        stop = await stop_reference(h, 60)
        vctrl = [out["vctrl"] for _, _, _, out in h.cycles]
        steps.append(vctrl_step_mv(vctrl, stop["k_stop"] - 1, len(vctrl) - 1))
        losses.append(stop["loss"])
        holds.append(stop["hold_cycles"])
        h.ref_on = True
        t_back = now_ps()
        await h.wait_for(lambda: entered_after(h, "CLOSE", t_back) is not None, 1e6, "CLOSE after the return")
        held_until_close(h, stop, t_back)
        await h.wait_for(lambda: h.value("lock") == 1, RELOCK_LIMIT_PS, f"lock after a stop in ACQUIRE's cycle {cycle}")
        relocks.append((now_ps() - t_back) / 1e6)
        states = [s for t, s, _, _ in h.cycles if t > stop["t_last"]]
        check(ST["SEARCH"] not in states and ST["STOP"] not in states,
              f"a stop in ACQUIRE's cycle {cycle} led to a new search")
        t_relock = relock_time(h, t_back)
        check(not high_between(h.changes["gate_en"], stop["t_last"], t_relock), "gate_en high before the relock")
        await check_locked(h, 24, settle_cycles=8)
    figures["ref_loss_cycles"] = max(losses)
    figures["hold_cycles"] = max(holds)
    figures["vctrl_step_mv"] = round(max(steps), 1)
    figures["relock_us"] = round(max(relocks), 2)
    finish(h, figures)


# stops in the search: (state, fields, whether the search starts again); the last is in PICK's last
# count cycle, where the sequencer takes its verdict before it sees the loss (on counts from before it)
SEARCH_STOPS = (
    ("SEARCH", {"step": 1, "sar_bit": 1, "tmr": 10}, True),
    ("SEARCH", {"step": 0, "sar_bit": 2, "tmr": 2}, True),
    ("SEARCH", {"step": 1, "sar_bit": 0, "tmr": PKG["SEARCH_COUNT_CYCLES"] - 3}, True),
    ("PICK", {"step": 1, "tmr": 30}, True),
    ("PICK", {"step": 3, "tmr": PKG["PICK_COUNT_CYCLES"] - 4}, True),
    ("PICK", {"step": 3, "tmr": PKG["PICK_COUNT_CYCLES"] - 1}, False),
)


@cocotb.test()
@logic_case
async def ref_stop_in_search(dut, figures):
    """Locked at N = 24, then a relock request, and 2 us reference stops at six points of the search:
    each in SEARCH or PICK starts the search again from PRESET, and the last search picks the band of
    the first and locks within 15 us of the reference's last return."""
    h = await new_harness(dut, figures)
    await cold_start(h, 24)
    status = await check_locked(h, 24)
    band = (status >> 4) & 7
    await h.write(A_CTRL, EN | RELOCK)
    losses = []
    t_back = None
    for state, fields, restarts in SEARCH_STOPS:
        await h.wait_for(lambda: in_state(h, state, **fields) and quiet_loss(h), 2 * RELOCK_LIMIT_PS,
                         f"{state} {fields}")
        stop = await stop_reference(h, 100)
        losses.append(stop["loss"])
        h.ref_on = True
        t_back = now_ps()
        await h.cycles_wait(8)
        later = [s for t, s, _, _ in h.cycles if t > t_back]
        if restarts:
            check(ST["PRESET"] in later, f"a stop in {state} {fields} did not start the search again")
        else:
            check(ST["PRESET"] not in later and ST["CLOSE"] in later, f"a stop in {state} {fields}: verdict not kept")
    figures["ref_loss_cycles"] = max(losses)
    await h.wait_for(lambda: h.value("lock") == 1, RELOCK_LIMIT_PS, "lock after the last return")
    figures["relock_us"] = round((now_ps() - t_back) / 1e6, 2)
    status = await check_locked(h, 24)
    figures["band"] = (status >> 4) & 7
    check((status >> 4) & 7 == band, f"the search ended at band {(status >> 4) & 7}, not {band}")
    finish(h, figures)


@cocotb.test()
@logic_case
async def ref_stop_in_stop_and_cal_fail(dut, figures):
    """Reference stops in STOP (after a relock request) and in CAL_FAIL after three failed acquisitions,
    before the divider is held: flagged within 8 div cycles; STOP goes on to a new search and lock,
    CAL_FAIL stays, clears ref_lost once the reference is back, and holds the divider."""
    h = await new_harness(dut, figures)
    await cold_start(h, 24)
    await check_locked(h, 24)
    await h.write(A_CTRL, EN | RELOCK)
    await h.wait_for(lambda: in_state(h, "STOP", tmr=1) and quiet_loss(h), 2e6, "STOP")
    first = await stop_reference(h, 60)
    h.ref_on = True
    t_back = now_ps()
    await h.wait_for(lambda: h.value("lock") == 1, RELOCK_LIMIT_PS, "lock after a stop in STOP")
    figures["relock_us"] = round((now_ps() - t_back) / 1e6, 2)
    await check_locked(h, 24)
    finish(h, figures)

    # an override band that cannot reach 1.2 GHz: three acquisitions, then CAL_FAIL with the divider running
    await h.write(A_BAND, unreachable_band(24))
    await h.write(A_CTRL, EN | OVR)
    await h.wait_for(lambda: in_state(h, "CAL_FAIL", tmr=3) and quiet_loss(h), 3 * RELOCK_LIMIT_PS, "CAL_FAIL")
    check(h.value("div_rstn") == 1, "the divider already held in CAL_FAIL's third cycle")
    second = await stop_reference(h, 60)
    figures["ref_loss_cycles"] = max(first["loss"], second["loss"])
    h.ref_on = True
    await h.wait_for(lambda: h.value("ref_lost") == 0 and h.value("div_rstn") == 0, 2e6,
                     "ref_lost cleared and the divider held in CAL_FAIL")
    await h.cycles_wait(50)
    check(h.state() == ST["CAL_FAIL"], "CAL_FAIL left without a register write")
    status = await read_status(h, lambda s: s & 4, "cal_fail")
    check(not status & 2, f"STATUS {status:#x} still reads ref_lost")


@cocotb.test()
@logic_case
async def steady_lock_skew_sweep(dut, figures):
    """10,000 locked reference cycles with the divider's edges swept from -300 ps to +300 ps of the
    reference's and back (R2): no false ref_lost, no loss of lock, the output open throughout."""
    h = await new_harness(dut, figures, skew_ps=-300)
    await cold_start(h, 24)
    await check_locked(h, 24)
    t0 = now_ps()
    total = 10000

    def sweep(hh, ctrl, out):
        i = hh.k - k0
        hh.skew_ps = -300 + 600 * (i / (total / 2)) if i < total / 2 else 300 - 600 * ((i - total / 2) / (total / 2))

    k0 = h.k
    h.hooks.append(sweep)
    await h.cycles_wait(total)
    h.hooks.remove(sweep)
    for name in ("ref_lost", "ovr", "lock", "gate_en"):
        moved = [c for c in h.changes[name] if c[0] > t0]
        check(not moved, f"{name} moved during the sweep: {moved[:3]}")
    check(all(s == ST["LOCKED"] for t, s, _, _ in h.cycles if t > t0), "left LOCKED during the sweep")
    figures["cycles"] = total
    status = await h.read(A_STATUS)
    check(not status & 8, "STATUS reads a loss of lock")
    finish(h, figures)


# ------------------------------------------------------------------------------------------ X12: divider sweep
# With a running reference refloss counts at most ceil(2 f_div / f_ref) - 1 misses in a row, and one
# more for a late capture. That bound changes only where 2 f_div / f_ref crosses an integer, every
# 25 MHz, so a failing band would cover a whole 25 MHz interval or sit at one of its ends: the sweep
# takes a 5 MHz grid, both sides of each end, band 0's lowest divider (12 MHz) and 2.5 GHz / 16.
SWEEP_MHZ = sorted(set([10.0 + 5 * i for i in range(31)] + [25 * k + d for k in range(1, 7) for d in (-0.1, 0.1)]
                       + [12.0, 156.25]))


async def _sweep(dut, figures, closed):
    h = await new_harness(dut, figures, div_hz=SWEEP_MHZ[0] * 1e6, seed=5 if closed else 3)
    h.late = lambda code: gray_to_bin(code) % 2 == 1
    longest = {"run": 0, "on": False}

    async def runs():
        sig = h.dut.u_refloss.run
        while True:
            await sig.value_change
            if longest["on"] and sig.value.is_resolvable:
                longest["run"] = max(longest["run"], int(sig.value))

    h.tasks.append(cocotb.start_soon(runs()))
    await h.write(A_RATIO, N_CODE[24])
    await h.write(A_BAND, 0)
    await h.write(A_CTRL, EN | OVR if closed else EN)
    losses = []
    worst = (0, None)
    for i, f_mhz in enumerate(SWEEP_MHZ):
        h.div_hz = f_mhz * 1e6
        if closed:
            locks = abs(f_mhz - 50) < 1
            # past a lock window with the new frequency, at a cycle that moves with the point
            await h.wait_for(lambda: h.state() in (ST["ACQUIRE"], ST["LOCKED"]) and quiet_loss(h), 20e6,
                             f"ACQUIRE at {f_mhz} MHz")
            t_run = now_ps()
            wait = 100 + (13 * i) % 100
            await h.wait_for(lambda: (seq(h, "acq") >= wait or h.state() == ST["LOCKED"]), 10e6, "ACQUIRE cycles")
            if locks:
                await h.wait_for(lambda: h.state() == ST["LOCKED"], 10e6, f"LOCKED at {f_mhz} MHz")
                await h.cycles_wait(20 + i % 7)
        else:
            await h.wait_for(lambda: in_state(h, "SEARCH", step=0) and quiet_loss(h), 20e6, f"SEARCH at {f_mhz} MHz")
            t_run = now_ps()
            await h.wait_for(lambda: in_state(h, "PICK", step=1, tmr=10 + (7 * i) % 50), 10e6, "PICK")
        longest["on"] = False
        for name in ("ovr", "ref_lost"):
            check(not h.rises_after(name, t_run), f"{name} rose with the reference running at {f_mhz} MHz")
        state = h.state()
        stop = await stop_reference(h, max(20, math.ceil(12 * 50 / f_mhz)))
        losses.append(stop["loss"])
        if stop["loss"] > worst[0]:
            worst = (stop["loss"], f_mhz)
        h.ref_on = True
        t_back = now_ps()
        await h.wait_for(lambda: entered_after(h, "CLOSE" if closed else "PRESET", t_back) is not None, 1e6,
                         "CLOSE or PRESET after the return")
        if closed:
            held_until_close(h, stop, t_back)
        check(state != ST["CAL_FAIL"], f"CAL_FAIL at {f_mhz} MHz")
        await h.wait_for(lambda: quiet_loss(h), 4e6, "the loss cleared")
        longest["on"] = True
        dut._log.info(f"{'closed' if closed else 'open'} loop, div at {f_mhz} MHz: flag after {stop['loss']} "
                      f"div cycles, hold after {stop['hold_cycles']}")
    figures["points"] = len(SWEEP_MHZ)
    figures["ref_loss_cycles"] = max(losses)
    figures["worst_at_mhz"] = worst[1]
    figures["longest_run"] = longest["run"]
    figures["late_captures"] = h.late_count
    check(longest["run"] < PKG["REFLOSS_MISSES"], f"a run of {longest['run']} equal samples with the reference running")
    finish(h, figures)


@cocotb.test()
@logic_case
async def refloss_div_sweep_open(dut, figures):
    """div swept 10 to 160 MHz (+-20 ps on every edge, every other Gray code captured one sample late)
    while the sequencer searches: no false hold or flag, and a stop in PICK flagged within 8 div cycles."""
    await _sweep(dut, figures, closed=False)


@cocotb.test()
@logic_case
async def refloss_div_sweep_closed(dut, figures):
    """As refloss_div_sweep_open with the loop closed (band override: ACQUIRE, and LOCKED near 50 MHz):
    the override holds the pump until the sequencer's CLOSE."""
    await _sweep(dut, figures, closed=True)


# ------------------------------------------------------------------------------------------ R1: cannot succeed
@cocotb.test()
@logic_case
async def cal_fail_slow_ring(dut, figures):
    """The ring at half its fitted speed: no band reaches 1.2 GHz, the search must end in CAL_FAIL with
    the output closed, and a register write restarts it (to fail again)."""
    h = await new_harness(dut, figures, factor=0.5)
    await h.write(A_RATIO, N_CODE[24])
    t0 = now_ps()
    await h.write(A_CTRL, EN)
    await h.wait_for(lambda: h.state() == ST["CAL_FAIL"], RELOCK_LIMIT_PS, "CAL_FAIL")
    figures["cal_fail_us"] = round((now_ps() - t0) / 1e6, 2)
    status = await read_status(h, lambda s: s & 4, "cal_fail")
    check(not status & 1, f"STATUS {status:#x}: lock set")
    check(not h.rises_after("gate_en", 0) and not h.rises_after("lock", 0),
          f"gate_en or lock rose: {h.changes['gate_en'][:4]} {h.changes['lock'][:4]}")
    await h.cycles_wait(100)
    check(h.state() == ST["CAL_FAIL"], "CAL_FAIL left without a register write")
    t1 = now_ps()
    await h.write(A_CTRL, EN | RELOCK)
    await h.wait_for(lambda: h.state() != ST["CAL_FAIL"], 1e6, "CAL_FAIL left after a write")
    await h.wait_for(lambda: h.state() == ST["CAL_FAIL"], RELOCK_LIMIT_PS, "CAL_FAIL again")
    check(not h.rises_after("gate_en", t1), "gate_en rose")
    finish(h, figures)


# ------------------------------------------------------------------------------------------ band override
@cocotb.test()
@logic_case
async def band_override(dut, figures):
    """CTRL's band override with the band that reaches 1.0 GHz nearest vmid: lock with no search."""
    band = vmid_band(20)
    h = await new_harness(dut, figures)
    t = await cold_start(h, 20, ctrl=EN | OVR, band=band)
    figures["lock_us"] = round(t / 1e6, 2)
    figures["band"] = band
    states = {s for _, s, _, _ in h.cycles}
    check(ST["SEARCH"] not in states and ST["PICK"] not in states, "a search ran under the override")
    status = await check_locked(h, 20)
    check((status >> 4) & 7 == band, f"STATUS band {(status >> 4) & 7}, override {band}")
    finish(h, figures)


@cocotb.test()
@logic_case
async def band_override_unreachable(dut, figures):
    """An override band that cannot reach 1.2 GHz: acquisition fails, retries, and ends in CAL_FAIL."""
    band = unreachable_band(24)
    check(band is not None, "every band reaches 1.2 GHz within 10 %: no unreachable band to test")
    h = await new_harness(dut, figures)
    await h.write(A_RATIO, N_CODE[24])
    await h.write(A_BAND, band)
    t0 = now_ps()
    await h.write(A_CTRL, EN | OVR)
    await h.wait_for(lambda: h.state() == ST["CAL_FAIL"], 3 * RELOCK_LIMIT_PS, "CAL_FAIL")
    figures["cal_fail_us"] = round((now_ps() - t0) / 1e6, 2)
    figures["band"] = band
    check(not h.rises_after("gate_en", 0), "gate_en rose")
    check(not h.rises_after("ref_lost", 0) and not h.rises_after("ovr", 0), "a loss flagged with the reference running")
    await read_status(h, lambda s: s & 4, "cal_fail")
    finish(h, figures)


# ------------------------------------------------------------------------------------------ R5: power-down
@cocotb.test()
@logic_case
async def power_down(dut, figures):
    """CTRL power-down while locked: gate_en low, SHUTDOWN_GATE_DIV div cycles, hold, ring_en low,
    bias_en low, in that order; then power-up locks again."""
    h = await new_harness(dut, figures)
    await cold_start(h, 24)
    await check_locked(h, 24)
    t0 = now_ps()
    await h.write(A_CTRL, EN | PD)
    await h.wait_for(lambda: h.state() == ST["OFF"], 2e6, "OFF after power-down")
    await h.cycles_wait(5)
    t_gate = h.falls_after("gate_en", t0)[0]
    t_hold = h.rises_after("hold", t0)[0]
    t_ring = h.falls_after("ring_en", t0)[0]
    t_bias = h.falls_after("bias_en", t0)[0]
    gap = sum(1 for t in h.div_edges if t_gate < t <= t_hold)
    figures["div_cycles_gate_to_hold"] = gap
    check(t_gate < t_hold < t_ring < t_bias, "shut-down order broken")
    check(gap >= PKG["SHUTDOWN_GATE_DIV"], f"only {gap} div cycles from gate_en low to hold")
    check(h.value("lock") == 0, "lock high after power-down")
    t1 = now_ps()
    await h.write(A_CTRL, EN)
    await h.wait_for(lambda: h.value("lock") == 1, RELOCK_LIMIT_PS, "lock after power-up")
    figures["lock_us"] = round((now_ps() - t1) / 1e6, 2)
    await check_locked(h, 24)
    finish(h, figures)


# ------------------------------------------------------------------------------------------ refused writes
@cocotb.test()
@logic_case
async def refused_writes(dut, figures):
    """RATIO 11 is refused with pslverr and the old ratio kept, as are writes to STATE and accesses to an
    unknown address; the lock is undisturbed."""
    h = await new_harness(dut, figures)
    await cold_start(h, 20)
    await check_locked(h, 20)
    t0 = now_ps()
    await h.write(A_RATIO, PKG["RATIO_REFUSED"], refused=True)
    check(await h.read(A_RATIO) == N_CODE[20], "RATIO changed by a refused write")
    await h.write(A_STATE, 0, refused=True)
    _, err = await h.apb(9)
    check(err == 1, "a read of an unknown address was not refused")
    await h.cycles_wait(200)
    check(not h.falls_after("lock", t0) and not h.falls_after("gate_en", t0), "the lock was disturbed")
    await check_locked(h, 20, settle_cycles=1)
    figures["refused"] = 3
    finish(h, figures)


# ------------------------------------------------------------------------------------------ R4: drift to a rail
async def _drift(dut, figures, direction):
    h = await new_harness(dut, figures)
    await cold_start(h, 20)
    await check_locked(h, 20)
    state = {"rel": 0.0, "touch": None, "rail_since": None}

    def drift(hh, ctrl, out):
        # 1 % each 50 reference cycles, until 5 % past the first touch of a rail; then held there
        rail = out["vlo"] or out["vhi"]
        if rail and state["touch"] is None:
            state["touch"] = state["rel"]
        if state["touch"] is None or abs(state["rel"] - state["touch"]) < 0.05:
            state["rel"] += direction * 0.0002
            hh.set_scale(state["rel"])
        if rail and state["rail_since"] is None:
            state["rail_since"] = hh.cycles[-1][0]
        elif not rail and hh.value("lock"):
            state["rail_since"] = None

    t0 = now_ps()
    h.hooks.append(drift)
    await h.wait_for(lambda: state["touch"] is not None, 60e6, "vctrl at a rail")
    await h.wait_for(lambda: h.value("lock") == 0, 6e6, "lock low with vctrl held at the rail")
    t_rail = state["rail_since"]
    check(t_rail is not None, "lock dropped with vctrl off the rails")
    figures["drift_pct"] = round(100 * state["rel"], 1)
    await h.wait_for(lambda: h.value("lock") == 1, RELOCK_LIMIT_PS, "relock after the drift")
    figures["relock_us"] = round((now_ps() - t_rail) / 1e6, 2)
    check(now_ps() - t_rail <= RELOCK_LIMIT_PS, "relock over 15 us from vctrl reaching the rail")
    check(ST["SEARCH"] in {s for t, s, _, _ in h.cycles if t > t0}, "no new search after the rail")
    await check_locked(h, 20)
    finish(h, figures)


@cocotb.test()
@logic_case
async def drift_slower_to_vhi(dut, figures):
    await _drift(dut, figures, -1)


@cocotb.test()
@logic_case
async def drift_faster_to_vlo(dut, figures):
    await _drift(dut, figures, +1)


@cocotb.test()
@logic_case
async def relock_request(dut, figures):
    """CTRL relock while locked: a new search and lock again within 15 us."""
    h = await new_harness(dut, figures)
    await cold_start(h, 16)
    await check_locked(h, 16)
    t0 = now_ps()
    await h.write(A_CTRL, EN | RELOCK)
    await h.wait_for(lambda: h.value("lock") == 0, 2e6, "lock low after the relock request")
    await h.wait_for(lambda: h.value("lock") == 1, RELOCK_LIMIT_PS, "relock")
    figures["relock_us"] = round((now_ps() - t0) / 1e6, 2)
    check(await h.read(A_CTRL) == EN, "CTRL's relock bit does not read 0")
    await check_locked(h, 16)
    finish(h, figures)


@cocotb.test()
@logic_case
async def loss_of_lock_sticky(dut, figures):
    """A sudden step of the ring's speed by 25 % while locked (beyond what the band reaches): the lock
    detector sees a window off by more than LOCK_TOL_COUNTS, the output closes, STATUS keeps the loss
    of lock until written with 1, and the loop locks again (through a new search)."""
    h = await new_harness(dut, figures)
    await cold_start(h, 20)
    await check_locked(h, 20)
    t0 = now_ps()
    h.set_scale(0.25, step=True)
    await h.wait_for(lambda: h.value("lock") == 0, 2e6, "loss of lock after the step")
    await h.wait_for(lambda: h.value("lock") == 1, RELOCK_LIMIT_PS, "relock after the step")
    figures["relock_us"] = round((now_ps() - t0) / 1e6, 2)
    check(not h.rises_after("ovr", t0), "refloss's override rose with the reference running")
    await check_locked(h, 20)
    status = await h.read(A_STATUS)
    check(status & 8, f"STATUS {status:#x} lost the loss of lock")
    await h.write(A_STATUS, 8)
    status = await h.read(A_STATUS)
    check(not status & 8 and status & 1, f"STATUS {status:#x} after writing 1 to the sticky bit")
    finish(h, figures)
