"""The logic bench's cases: jampll_ctrl in Icarus, closed around the sampled model (tb/harness.py).
Each case records its figures and its verdict (results.jsonl); any failed check fails the case.

Every case also runs two checks on every reference cycle: the output is never open (gate_en high)
while the ring is off its target N x 50 MHz by more than GATE_F_TOL (while the reference runs: in the
few cycles from a reference loss to refloss's override the ring is pulled before the gate closes), and the controller never sends an
unknown level or a refused ratio to the macro (the model refuses a ratio change while the divider runs).
"""
import cocotb

from harness import RELOCK_LIMIT_PS, Harness, check, load_params, now_ps, record_result
from logic_measure import high_between, ref_loss_cycles, unknown_bits
from model.params import RATIOS
from model.pkg import read_pkg

PKG = read_pkg()
A_CTRL, A_RATIO, A_BAND, A_STATUS, A_STATE = (PKG[k] for k in ("ADDR_CTRL", "ADDR_RATIO", "ADDR_BAND",
                                                                 "ADDR_STATUS", "ADDR_STATE"))
ST = {k[3:]: v for k, v in PKG.items() if k.startswith("ST_")}
EN, PD, OVR, RELOCK = 1, 2, 4, 8
N_CODE = {16: 0, 20: 1, 24: 2}
GATE_F_TOL = 0.02          # the output may be open only within 2 % of N x 50 MHz
PARAMS = load_params()


def vmid_band(n):
    """The band whose curve reaches N x 50 MHz nearest vdd/2 (for the override case)."""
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
    # while the reference runs: from a loss until refloss's override acts (REFLOSS_HOLD_DIV misses
    # and the synchroniser's lag, about 4.5 cycles) the detector pulls the ring with no reference
    # and outside a lock window after a sudden step of the ring's speed (the lock detector's window)
    quiet = h.k - h.k_ref_off > 8 and h.k - h.k_step > PKG["LOCK_WINDOW_CYCLES"] * 2 + 8
    if ctrl["gate_en"] and out["f_ring_hz"] > 0 and quiet:
        err = abs(out["f_ring_hz"] / (RATIOS[ctrl["p"]] * 50e6) - 1)
        h.gate_worst = max(getattr(h, "gate_worst", 0.0), err)
        if err > GATE_F_TOL:
            h.violations.append(f"gate_en high at {h.cycles[-1][0]} ps with the ring {100 * err:.2f} % off")


def logic_case(fn):
    """Run one case: a fresh harness, the per-cycle checks, a record of its figures and verdict."""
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
    """Ratio (and band) written, then CTRL: time to lock (ps), checked against 15 us."""
    await h.write(A_RATIO, N_CODE[n])
    if band is not None:
        await h.write(A_BAND, band)
    t0 = now_ps()
    await h.write(A_CTRL, ctrl)
    t = await h.wait_for(lambda: h.value("lock") == 1, RELOCK_LIMIT_PS, f"lock at N = {n}")
    return now_ps() - t0 if t is not None else None


async def check_locked(h, n, settle_cycles=64):
    await h.cycles_wait(settle_cycles)
    check(h.state() == ST["LOCKED"], f"state {h.state()} is not LOCKED")
    check(h.value("lock") == 1 and h.value("gate_en") == 1, "lock or gate_en low in LOCKED")
    check(abs(h.f_error()) < 0.005, f"ring {100 * h.f_error():.3f} % off N = {n} in lock")
    status = await h.read(A_STATUS)
    check(status & 1, f"STATUS {status:#x} does not read lock")
    check(await h.read(A_STATE) == ST["LOCKED"], "STATE does not read LOCKED")
    return status


# ------------------------------------------------------------------------------------------ reset
@cocotb.test()
@logic_case
async def reset_unknowns(dut, figures):
    """presetn low with no clock running, then released with ref and pclk running (div stopped):
    every output bit must be 0 or 1, and the outputs and registers at their reset values."""
    from cocotb.triggers import Timer
    for name, value in (("presetn", 0), ("psel", 0), ("penable", 0), ("pwrite", 0), ("paddr", 0),
                        ("pwdata", 0), ("vlo", 0), ("vhi", 0), ("div", 0), ("ref_clk", 0), ("pclk", 0)):
        getattr(dut, name).value = value
    await Timer(100, unit="ns")
    outputs = ("bias_en", "ring_en", "byp", "b0", "b1", "b2", "p0", "p1", "hold", "preset", "pfd_rst",
               "div_rstn", "gate_en", "lock", "ref_lost", "prdata", "pready", "pslverr")
    in_reset = {name: str(getattr(dut, name).value) for name in outputs}
    unknown = unknown_bits(in_reset)
    h = Harness(dut, PARAMS)
    h.violations = []
    await h.start()
    await h.cycles_wait(10)
    after = {name: str(getattr(dut, name).value) for name in outputs}
    unknown += unknown_bits(after)
    figures["unknown_outputs"] = unknown
    check(unknown == 0, f"unknown outputs: in reset {in_reset}, after {after}")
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
    # BIAS: byp high first, then released before the search
    bias = [c for _, s, c, _ in h.cycles if s == ST["BIAS"]]
    check(bias[0]["hold"] and bias[0]["preset"] and bias[0]["pfd_rst"] and not bias[0]["div_rstn"],
          "BIAS without hold, preset, pfd_rst and the divider held")
    check(any(c["byp"] for c in bias) and not bias[-1]["byp"], "byp not high then released in BIAS")
    status = await check_locked(h, n)
    figures["band"] = (status >> 4) & 7
    finish(h, figures)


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
    """The ring's curves moved by a quarter and by half a band step either way (with the unshifted cold
    starts, across one band step, R1): the search still ends in lock."""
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
    t = await h.wait_for(lambda: h.value("lock") == 1, RELOCK_LIMIT_PS, f"relock at N = {n1}")
    figures["relock_us"] = round((now_ps() - t0) / 1e6, 2)
    del t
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


# ------------------------------------------------------------------------------------------ R2, S2: reference loss
async def stop_reference(h, cycles):
    """Stop ref for some cycles; returns (last reference edge, ref_loss_cycles, hold delay in div
    cycles) of this stop."""
    h.ref_on = False
    t_stop = now_ps()
    await h.cycles_wait(cycles)
    t_last = max(t for t in h.ref_edges if t <= t_stop)
    flags = h.rises_after("ref_lost", t_last)
    check(flags, "ref_lost did not rise while the reference was stopped")
    loss = ref_loss_cycles(h.ref_edges, h.div_edges, flags[0])
    holds = [t for t, v in h.changes["hold"] if v == 1 and t > t_last]
    check(holds or h.value("hold") == 1, "hold not asserted after the reference stopped")
    hold_cycles = ref_loss_cycles(h.ref_edges, h.div_edges, holds[0]) if holds else 0
    check(h.value("gate_en") == 0 and h.value("lock") == 0, "gate_en or lock high with the reference stopped")
    return t_last, loss, hold_cycles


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


async def _ref_stop(dut, figures, skew_ps):
    h = await new_harness(dut, figures, skew_ps=skew_ps)
    await cold_start(h, 24)
    await check_locked(h, 24, settle_cycles=100)
    t_last, loss, hold_cycles = await stop_reference(h, 60)
    figures["ref_loss_cycles"] = loss
    figures["hold_cycles"] = hold_cycles
    check(loss <= 8, f"ref_lost {loss} divided-clock cycles after the last reference edge")
    check(hold_cycles <= loss, "hold came after the flag")
    status = await h.read(A_STATUS)
    check(status & 2, "STATUS does not read ref_lost")
    h.ref_on = True
    t_back = now_ps()
    await h.wait_for(lambda: relock_time(h, t_back) is not None, RELOCK_LIMIT_PS,
                     "the sequencer through CLOSE to LOCKED after the reference returned")
    await h.wait_for(lambda: h.value("lock") == 1, 1e6, "the lock pin after LOCKED")
    figures["relock_us"] = round((now_ps() - t_back) / 1e6, 2)
    # S2: the output closed from the loss (by the flag at the latest) until the sequencer has been
    # through CLOSE and ACQUIRE and declares lock again
    t_relock = relock_time(h, t_back)
    t_closed = h.falls_after("gate_en", t_last)[0]
    t_flag = h.rises_after("ref_lost", t_last)[0]
    check(t_closed <= t_flag, "gate_en fell after the loss-of-reference flag")
    check(not high_between(h.changes["gate_en"], t_closed, t_relock), "gate_en high between the loss and the relock")
    check(not high_between(h.changes["lock"], t_closed, t_relock), "lock high between the loss and the relock")
    first_open = h.rises_after("gate_en", t_last)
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
    """The reference stops, returns, and stops again while the sequencer is in CLOSE (R2)."""
    h = await new_harness(dut, figures)
    await cold_start(h, 24)
    await check_locked(h, 24)
    t_first, loss1, _ = await stop_reference(h, 40)
    h.ref_on = True
    await h.wait_for(lambda: h.state() == ST["CLOSE"], 1e6, "CLOSE after the reference returned")
    _, loss2, _ = await stop_reference(h, 40)
    figures["ref_loss_cycles"] = max(loss1, loss2)
    check(max(loss1, loss2) <= 8, f"ref_lost after {loss1}, {loss2} divided-clock cycles")
    h.ref_on = True
    t_back = now_ps()
    await h.wait_for(lambda: relock_time(h, t_back) is not None, RELOCK_LIMIT_PS,
                     "the sequencer through CLOSE to LOCKED after the second return")
    await h.wait_for(lambda: h.value("lock") == 1, 1e6, "the lock pin after LOCKED")
    figures["relock_us"] = round((now_ps() - t_back) / 1e6, 2)
    t_closed = h.falls_after("gate_en", t_first)[0]
    t_relock = relock_time(h, t_back)
    check(not high_between(h.changes["gate_en"], t_closed, t_relock), "gate_en high between the first loss and the relock")
    check(not high_between(h.changes["lock"], t_closed, t_relock), "lock high between the first loss and the relock")
    await check_locked(h, 24)
    finish(h, figures)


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
    for name in ("ref_lost", "lock", "gate_en"):
        moved = [c for c in h.changes[name] if c[0] > t0]
        check(not moved, f"{name} moved during the sweep: {moved[:3]}")
    check(all(s == ST["LOCKED"] for t, s, _, _ in h.cycles if t > t0), "left LOCKED during the sweep")
    figures["cycles"] = total
    status = await h.read(A_STATUS)
    check(not status & 8, "STATUS reads a loss of lock")
    finish(h, figures)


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
    await h.cycles_wait(4)                      # STATUS is synchronised into pclk
    status = await h.read(A_STATUS)
    check(status & 4 and not status & 1, f"STATUS {status:#x}: cal_fail not set or lock set")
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
    await h.cycles_wait(4)
    check((await h.read(A_STATUS)) & 4, "STATUS does not read cal_fail")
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
    await check_locked(h, 20)
    status = await h.read(A_STATUS)
    check(status & 8, f"STATUS {status:#x} lost the loss of lock")
    await h.write(A_STATUS, 8)
    status = await h.read(A_STATUS)
    check(not status & 8 and status & 1, f"STATUS {status:#x} after writing 1 to the sticky bit")
    finish(h, figures)
