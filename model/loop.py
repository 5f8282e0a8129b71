"""jampll loop sampled once per reference cycle, on the parameters measured at one corner (Params).

The analog macro (Plant) advances one reference period T = 20 ns a call:

  detector  a tri-state state D in -2 .. 2: a reference edge raises it, a divider edge lowers it, each
            clipped at +-2 (the missed-edge memory), so that beyond +-2 pi UP (or DN) stays fully on and
            the gain never inverts. UP flows while D > 0, DN while D < 0, each scaled by the slope of the
            detector's measured transfer; when an edge closes a pulse (D back to 0) the measured
            offset of the transfer adds its net on-time, and the reset pulse, in which both are on,
            adds (I_up - I_dn) t_reset.
  pump      I_up(P, v1), I_dn(P, v1) measured over the window; beyond it the source nearer its rail
            leaves saturation and its current falls linearly to zero at that rail (a conductance to the
            rail, so v1 stays within 0 .. vdd); hold steers all of it away; preset drives v1 towards
            vdd/2 through its fitted Thevenin resistance.
  filter    nodes v1 (C1, pump), v2 (C2 behind R2), v3 (C3 behind R3, the ring's input):
                C1 v1' = i - (v1 - v2)/R2 - (v1 - v3)/R3 + (vdd/2 - v1)/R_pre [preset]
                C2 v2' = (v1 - v2)/R2
                C3 v3' = (v1 - v3)/R3
            advanced by the exact exponential x(t + h) = E(h) x + F(h) u over each piece of the cycle
            in which the pump's output is constant (the pulse, the rest of the cycle in 16 pieces).
  ring      f = f_band(v3) (the band's measured curve) x (1 + its measured start-up error at this time
            from bias_en); the ring's phase is the integral of f over each piece (trapezoid).
  divider   an edge each N ring cycles from its restart; above its top frequency it miscounts and
            counts at half the ring's rate (reads slow, R3).

The sampled loop at a lock point (open_loop, loop_gain) is the same equations linearised: a charge
Icp e_k enters C1 at each reference edge, and e_{k+1} follows by the exact exponential of
[v1 v2 v3 integral(v3)] over one period. Icp there is the gain that the loop has at lock, the slope of
the charge per cycle against phase at the balance point, where the fit measured it (pfd_lock_gain);
the plant's pulses keep the transfer's slope, fitted over +-0.8 periods.
"""
import bisect
import math

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

from .params import RATIOS, T_REF, UNITS

PIECES = 16


class ModelError(RuntimeError):
    pass


def filter_matrices(params, preset=False, g=0.0):
    """(A, B) of x' = A x + B u, x = (v1, v2, v3), u the current into v1 (A); g (S) a further
    conductance from v1 whose source current is part of u (a pump source out of saturation)."""
    g2, g3 = 1 / params.r2, 1 / params.r3
    gp = 1 / params.r_preset if preset else 0.0
    c1, c2, c3 = params.c1, params.c2, params.c3
    a = np.array([[-(g2 + g3 + gp + g) / c1, g2 / c1, g3 / c1],
                  [g2 / c2, -g2 / c2, 0.0],
                  [g3 / c3, 0.0, -g3 / c3]])
    b = np.array([1 / c1, 0.0, 0.0])
    return a, b


class Exponential:
    """exp(A h) x + integral_0^h exp(A s) ds B u for any h, from one eigen-decomposition of A (an RC
    network's A has real eigenvalues, one of them 0 when no resistor goes to ground)."""

    def __init__(self, a, b):
        lam, v = np.linalg.eig(a)
        if np.max(np.abs(lam.imag)) > 1e-6 * np.max(np.abs(lam)):
            raise ModelError("the filter's matrix has complex eigenvalues: not an RC network")
        self.lam = lam.real
        self.v = v.real
        self.vinv = np.linalg.inv(self.v)
        self.bq = self.vinv @ b

    def step(self, x, u, h):
        lh = self.lam * h
        small = np.abs(lh) < 1e-9
        phi = np.where(small, h * (1 + lh / 2), np.expm1(lh) / np.where(small, 1.0, self.lam))
        return self.v @ (np.exp(lh) * (self.vinv @ x) + phi * self.bq * u)


def step_matrices(a, b, h):
    """E = exp(A h) and F = integral_0^h exp(A s) ds B, from one exponential of the augmented matrix."""
    n = a.shape[0]
    m = np.zeros((n + 1, n + 1))
    m[:n, :n] = a * h
    m[:n, n] = b * h
    e = expm(m)
    return e[:n, :n], e[:n, n]


class Plant:
    """The analog macro once per reference cycle (the controller's view).

    shift: the ring's curves scaled by (f(band c+1)/f(band c)) ** shift at vdd/2 (a shift of 1 moves
    every curve by one band step); factor: the curves times this; drift_per_cycle: a further relative
    change of the curves each cycle (for cases that cannot succeed or drift)."""

    def __init__(self, params, n=24, shift=0.0, factor=1.0, drift_per_cycle=0.0):
        self.p = params
        self.n = n
        self.vmid = params.vdd / 2
        step = np.mean([params.f_ring(b + 1, self.vmid) / params.f_ring(b, self.vmid) for b in range(7)])
        self.scale = factor * step ** shift
        self.drift = drift_per_cycle
        self.band_step = step
        self.exp = {}
        self.x = np.zeros(3)          # v1, v2, v3
        self.t = 0.0                  # start of the current cycle
        self.t_bias = None            # time at which bias_en rose
        self.d = 0                    # detector state
        self.phi = 0.0                # ring cycles counted by the divider since its restart
        self.edges = 0                # divider edges since its restart
        self.div_running = False
        self.ref_edges = []           # absolute times of reference edges since the divider's restart
        self.div_times = []           # absolute times of divider edges since its restart
        self.cycles = 0

    def set_state(self, vctrl, band=None):
        """Every filter node at vctrl (the loop deck's .ic)."""
        self.x = np.array([vctrl, vctrl, vctrl], float)

    # ---- pieces
    def ring_f(self, band, v3, t):
        if self.t_bias is None:
            return 0.0
        rel = self.p.startup_rel_at(t - self.t_bias)
        scale = self.scale * (1 + self.drift) ** self.cycles
        return self.p.f_ring(band, v3) * scale * (1 + rel)

    def counted(self, f):
        return f if f <= self.p.f_div_max_hz else 0.5 * f

    def source(self, ctrl, v1):
        """The pump's output as (i0, g), the current into v1 being i0 - g v1: a constant current inside
        the window, and beyond it, for the source that leaves saturation, a conductance to its rail that
        carries the window end's current there (Params.icp)."""
        if ctrl["hold"] or not ctrl["bias_en"] or ctrl["pfd_rst"] or self.d == 0:
            return 0.0, 0.0
        units = UNITS[RATIOS[ctrl["p"]]]
        low, high = self.p.window()
        gain = self.p.pfd_gain
        if self.d > 0:
            if v1 > high:
                g = gain * self.p.icp(units, high)[0] / (self.p.vdd - high)
                return g * self.p.vdd, g
            return gain * self.p.icp(units, v1)[0], 0.0
        if v1 < low:
            return 0.0, gain * self.p.icp(units, low)[1] / low
        return -gain * self.p.icp(units, v1)[1], 0.0

    def impulse(self, ctrl):
        """Charge of a closed pulse pair: the transfer's offset and the reset pulse's mismatch."""
        if ctrl["hold"] or not ctrl["bias_en"]:
            return
        up, dn = self.p.icp(UNITS[RATIOS[ctrl["p"]]], self.x[0])
        off = self.p.pfd_offset_s
        q = (up if off > 0 else dn) * off + (up - dn) * self.p.pfd_reset_s
        self.x[0] += q / self.p.c1

    def edge(self, ctrl, up):
        before = self.d
        self.d = min(self.d + 1, 2) if up else max(self.d - 1, -2)
        if before != 0 and self.d == 0:
            self.impulse(ctrl)

    def advance(self, ctrl, h, source, preset):
        i0, g = source
        key = (preset, g)
        if key not in self.exp:
            self.exp[key] = Exponential(*filter_matrices(self.p, preset, g))
        drive = i0 + (self.vmid / self.p.r_preset if preset else 0.0)
        return self.exp[key].step(self.x, drive, h)

    def cycle(self, ctrl):
        """One reference period. ctrl: bias_en, ring_en, byp, band, p, hold, preset, pfd_rst, div_rstn,
        gate_en, ref_ok. Returns div_edges (s within this cycle), vlo, vhi, vctrl (the pump's node),
        vco (the ring's node), f_ring_hz, phase_err_s (the latest paired divider-minus-reference edge)."""
        ctrl = dict(ctrl)
        for key in ("bias_en", "ring_en", "byp", "band", "p", "hold", "preset", "pfd_rst", "div_rstn", "gate_en",
                    "ref_ok"):
            if key not in ctrl:
                raise ModelError(f"cycle() needs the control '{key}'")
        if ctrl["p"] not in RATIOS or not 0 <= ctrl["band"] <= 7:
            raise ModelError(f"p = {ctrl['p']} or band = {ctrl['band']} out of range")
        if RATIOS[ctrl["p"]] != self.n and ctrl["div_rstn"] and self.div_running:
            raise ModelError("p changed while the divider runs (it may change only while it is held)")
        self.n = RATIOS[ctrl["p"]]
        t0 = self.t
        if ctrl["bias_en"] and self.t_bias is None:
            self.t_bias = t0
        if not ctrl["bias_en"]:
            self.t_bias = None
        running = bool(ctrl["bias_en"] and ctrl["ring_en"])
        preset = bool(ctrl["preset"] and ctrl["bias_en"])
        band = int(ctrl["band"])
        restart = False
        if not ctrl["div_rstn"]:
            self.phi, self.edges, self.div_running = 0.0, 0, False
            self.ref_edges, self.div_times = [], []
        elif not self.div_running:
            # the divider restarts on this reference edge: its first edge comes N ring cycles later,
            # against the next reference edge; the restarting edge itself is neither paired nor seen
            # by the detector (whose reset the controller releases with the divider)
            self.div_running = True
            restart = True
        if ctrl["pfd_rst"]:
            self.d = 0
        if ctrl["ref_ok"] and not restart:
            if self.div_running:
                self.ref_edges.append(t0)
            if not ctrl["pfd_rst"]:
                self.edge(ctrl, True)
        edges = []
        t = 0.0
        f_a = self.ring_f(band, self.x[2], t0) if running else 0.0
        while t < T_REF * (1 - 1e-12):
            h = min(T_REF / PIECES * (math.floor(t / (T_REF / PIECES) + 1e-9) + 1), T_REF) - t
            u = self.source(ctrl, self.x[0])
            x_b = self.advance(ctrl, h, u, preset)
            f_b = self.ring_f(band, x_b[2], t0 + t + h) if running else 0.0
            dphi = 0.5 * (self.counted(f_a) + self.counted(f_b)) * h
            target = self.n * (self.edges + 1)
            if self.div_running and dphi > 0 and self.phi + dphi >= target:
                # an edge inside this piece: advance to it, then go on with the detector's new state
                frac = (target - self.phi) / dphi
                h_e = max(h * frac, 1e-15)
                self.x = self.advance(ctrl, h_e, u, preset)
                f_e = self.ring_f(band, self.x[2], t0 + t + h_e) if running else 0.0
                self.phi = target
                self.edges += 1
                t += h_e
                f_a = f_e
                edges.append(t)
                self.div_times.append(t0 + t)
                if not ctrl["pfd_rst"]:
                    self.edge(ctrl, False)
                continue
            self.x = x_b
            self.phi += dphi if self.div_running else 0.0
            t += h
            f_a = f_b
        self.t = t0 + T_REF
        self.cycles += 1
        pairs = min(len(self.ref_edges), len(self.div_times))
        err = self.div_times[pairs - 1] - self.ref_edges[pairs - 1] if pairs else float("nan")
        v1 = float(self.x[0])
        return {"div_edges": edges, "vlo": v1 < self.p.vlo_v, "vhi": v1 > self.p.vhi_v, "vctrl": v1,
                "vco": float(self.x[2]), "f_ring_hz": f_a, "phase_err_s": err}


# ---------------------------------------------------------------- the sampled loop, linearised
def lock_point(params, n, band):
    """vctrl (V) of 50 MHz x N in the band, Kvco there (Hz/V), and the detector and pump's gain there (A,
    charge per reference cycle over phase): the pump's DC current (mean of up and down) times the gain
    measured at lock where the fit has it (pfd_lock_gain), else times the transfer's slope."""
    f = n / T_REF
    v = params.vctrl_for(band, f)
    if v is None:
        raise ModelError(f"{params.corner}: band {band} does not reach {f / 1e9:.3f} GHz")
    up, dn = params.icp(UNITS[n], v)
    scale = params.pfd_lock_gain.get(UNITS[n], params.pfd_gain)
    kvco, icp = params.kvco(band, v), 0.5 * (up + dn) * scale
    if not kvco > 0:
        raise ModelError(f"{params.corner}: Kvco {kvco / 1e6:.1f} MHz/V at the lock point of band {band} "
                         f"({v:.3f} V): the ring must speed up with vctrl")
    if not icp > 0:
        raise ModelError(f"{params.corner}: Icp {icp * 1e6:.2f} uA at the lock point of band {band} ({v:.3f} V)")
    return v, kvco, icp


def loop_gain(params, n, band, f_hz):
    """Open-loop gain L(exp(j 2 pi f T)) of the sampled loop at the lock point of 50 MHz x N in the
    band (positive convention: the closed loop is L / (1 + L))."""
    _, kvco, icp = lock_point(params, n, band)
    a3, b3 = filter_matrices(params)
    a = np.zeros((4, 4))
    a[:3, :3] = a3
    a[3, 2] = 1.0                                   # psi' = v3
    ad = expm(a * T_REF)
    b = np.r_[b3, 0.0]                              # a charge impulse into C1 at the reference edge
    c = np.array([0, 0, 0, 1.0])
    gain = icp * kvco * T_REF / n                   # e_k (s) -> charge; integral(v3) -> timing (s)
    z = np.exp(2j * math.pi * np.atleast_1d(np.asarray(f_hz, float)) * T_REF)
    out = np.empty(z.shape, complex)
    adb = ad @ b
    for k, zk in enumerate(z):
        out[k] = gain * (c @ np.linalg.solve(zk * np.eye(4) - ad, adb))
    return out


def open_loop(params, n, band):
    """(unity-gain frequency in Hz, phase margin in degrees) of the sampled loop at the lock point."""
    f = np.logspace(4, math.log10(0.499 / T_REF), 600)
    mag = np.abs(loop_gain(params, n, band, f))
    k = np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    if k.size != 1:
        raise ModelError(f"{params.corner}: {k.size} unity-gain crossings at N = {n}, band {band}")
    lo, hi = f[k[0]], f[k[0] + 1]
    fc = brentq(lambda x: abs(loop_gain(params, n, band, x)[0]) - 1, lo, hi, xtol=1.0)
    pm = 180 + math.degrees(np.angle(loop_gain(params, n, band, fc)[0]))
    # a margin above 180 deg is a loop gain of the wrong sign (positive feedback), not a good margin
    if pm > 180:
        raise ModelError(f"{params.corner}: phase margin {pm:.1f} deg at N = {n}, band {band}: the loop's "
                         f"gain has the wrong sign")
    return fc, pm


# ---------------------------------------------------------------- runs of the plant
def idle(p_code, band):
    return {"bias_en": 1, "ring_en": 1, "byp": 0, "band": band, "p": p_code, "hold": 0, "preset": 0, "pfd_rst": 0,
            "div_rstn": 1, "gate_en": 0, "ref_ok": True}


def phase_step(params, n, band, vctrl0, err0_s, cycles):
    """Phase error (s, divider edge minus reference edge) per reference cycle of the closed loop,
    started as the loop deck is: every filter node at vctrl0, the ring long settled, the divider's
    first compared edge err0_s after the reference edge (err0_s > 0: the reference early)."""
    p_code = {v: k for k, v in RATIOS.items()}[n]
    plant = Plant(params, n)
    plant.set_state(vctrl0)
    plant.t_bias = -1.0                             # bias and ring long settled
    f0 = params.f_ring(band, vctrl0)
    ctrl = idle(p_code, band)
    # the divider restarts at t = 0 with its phase set so that its first edge falls at T + err0
    plant.div_running = True
    plant.phi = plant.n - (T_REF + err0_s) * plant.counted(f0)
    plant.edges = 0
    plant.d = 0
    errors = []
    first = True
    for _ in range(cycles + 2):
        out = plant.cycle(dict(ctrl, ref_ok=not first))
        if first:
            plant.ref_edges = []
            first = False
    pairs = min(len(plant.ref_edges), len(plant.div_times))
    errors = [plant.div_times[k] - plant.ref_edges[k] for k in range(pairs)]
    if len(errors) < cycles:
        raise ModelError(f"phase_step: {len(errors)} paired edges, not {cycles}")
    del out
    return np.array(errors[:cycles])


def check_tol(pkg, n):
    """CHECK's tolerance in counts at ratio N, as the controller forms it: CHECK_TOL_COUNTS x 16/N in
    integer arithmetic (CHECK_TOL_COUNTS x 4 // P, P = N/4)."""
    return (pkg["CHECK_TOL_COUNTS"] * 4) // (n // 4)


# ---------------------------------------------------------------- the controller's cold start
# Latencies of the controller's own flops (rtl/), in reference cycles unless named otherwise.
# CTRL write to BIAS: ref_clk's first sample of the register comes up to a cycle after the write, then
# the second synchroniser flop and the sequencer's agreement flop; the longest is taken
ENABLE_CYCLES = 4
# CLOSE's first step, before the divider is held (jampll_seq: its timer must leave zero first)
CLOSE_WAIT_CYCLES = 2
# lockdet's count is taken on ref's falling edge through two flops and registered on the rising edge
# after them, so the sequencer holds the divider's edges up to 2.5 cycles before
LOCKDET_LAG_CYCLES = 2.5
# vlo and vhi reach the sequencer through two flops
RAIL_SYNC_CYCLES = 2
# lock_req to the lock pin: two synchroniser flops and the output flop on div's falling edges (jampll_refloss)
LOCK_OUT_DIV_FALLS = 3
PARTS = ("enable", "bias", "search", "pick", "close", "acquire", "restart", "lock", "output")
PART_NAMES = {"enable": "CTRL write to BIAS", "bias": "BIAS", "search": "SEARCH", "pick": "PICK and CHECK",
              "close": "CLOSE", "acquire": "ACQUIRE before the lock windows", "restart": "STOP and PRESET",
              "lock": "lock windows", "output": "lock_req to the lock pin"}


class Trace:
    """The plant run cycle by cycle under the controller's levels, with what the controller reads of
    it: the divider's edges (lockdet) and the window comparators."""

    def __init__(self, plant):
        self.plant = plant
        self.rises = []
        self.falls = []
        self.rail = []

    def run(self, ctrl, cycles=1):
        for _ in range(cycles):
            t0 = self.plant.t
            out = self.plant.cycle(ctrl)
            for edge in out["div_edges"]:
                self.rises.append(t0 + edge)
                self.falls.append(t0 + edge + 0.5 * self.plant.n / self.plant.counted(out["f_ring_hz"]))
            self.rail.append(bool(out["vlo"] or out["vhi"]))

    def count(self):
        """lockdet's count as the sequencer reads it at the present reference edge."""
        return bisect.bisect_left(self.rises, self.plant.t - LOCKDET_LAG_CYCLES * T_REF)

    def window(self, ctrl, settle, cycles):
        """Divider edges counted over `cycles` after `settle` cycles, as the sequencer counts them."""
        self.run(ctrl, settle)
        base = self.count()
        self.run(ctrl, cycles)
        return self.count() - base

    def rail_now(self):
        """vlo or vhi as the sequencer reads it at the present edge (the level at the end of the cycle
        RAIL_SYNC_CYCLES + 1 back)."""
        k = self.plant.cycles - 1 - RAIL_SYNC_CYCLES
        return k >= 0 and self.rail[k]


def acquire(trace, ctrl, pkg):
    """ACQUIRE from its first edge: 'locked', 'rail' or 'timeout', and the cycles it took. The window
    check, the rail count and the time-out share an edge as in jampll_seq: the rail wins over both,
    and the time-out over a lock in the last window."""
    width = pkg["LOCK_WINDOW_CYCLES"]
    base = trace.count()
    good = rail = 0
    for cycles in range(1, pkg["ACQUIRE_TIMEOUT_CYCLES"] + 1):
        trace.run(ctrl)
        rail_now = trace.rail_now()
        if rail_now and rail == pkg["RAIL_CYCLES"] - 1:
            return "rail", cycles
        rail = min(rail + 1, pkg["RAIL_CYCLES"]) if rail_now else 0
        if cycles % width == 0:
            count = trace.count()
            good = good + 1 if abs(count - base - width) <= pkg["LOCK_TOL_COUNTS"] else 0
            base = count
            if good >= pkg["LOCK_WINDOWS"] and cycles < pkg["ACQUIRE_TIMEOUT_CYCLES"]:
                return "locked", cycles
    return "timeout", pkg["ACQUIRE_TIMEOUT_CYCLES"]


def cold_start(params, pkg, n, shift=0.0, factor=1.0, drift_per_cycle=0.0, max_us=60.0):
    """The controller's cold start on the plant, from the CTRL write that enables it to the lock pin:
    OFF -> BIAS -> SEARCH -> PICK (with CHECK) -> CLOSE -> ACQUIRE -> LOCKED, with the package's
    constants and the timing of jampll_seq, jampll_lockdet and jampll_refloss. A failed acquisition
    goes through STOP and PRESET to a new search. Returns the parts in reference cycles ('cycles',
    named by PARTS) and in us (part_us), total_us, the band, whether it ended in CAL_FAIL, and the phase
    error's settling (for information)."""
    p_code = {v: k for k, v in RATIOS.items()}[n]
    plant = Plant(params, n, shift=shift, factor=factor, drift_per_cycle=drift_per_cycle)
    trace = Trace(plant)
    cycles = dict.fromkeys(PARTS, 0)
    cycles["enable"] = ENABLE_CYCLES
    first_band = pkg["SAR_FIRST_BAND"]

    # BIAS: pump held and preset, divider held, byp high and then released
    ctrl = {"bias_en": 1, "ring_en": 1, "byp": 1, "band": first_band, "p": p_code, "hold": 1, "preset": 1,
            "pfd_rst": 1, "div_rstn": 0, "gate_en": 0, "ref_ok": True}
    for k in range(pkg["BIAS_WAIT_CYCLES"]):
        trace.run(dict(ctrl, byp=int(k < pkg["BYP_RELEASE_CYCLES"])))
    cycles["bias"] = pkg["BIAS_WAIT_CYCLES"]
    ctrl.update(byp=0, div_rstn=1)
    result = {"cal_fail": False, "searches": 0}
    limit = int(max_us * 1e-6 / T_REF)
    band = first_band
    while True:
        result["searches"] += 1

        # SEARCH: successive approximation over the band bits at vdd/2, the bit kept if the count is short
        c0 = plant.cycles
        band = 0
        for bit in (2, 1, 0):
            trial = band | (1 << bit)
            ctrl["band"] = trial
            if trace.window(ctrl, pkg["SEARCH_SETTLE_CYCLES"], pkg["SEARCH_COUNT_CYCLES"]) < pkg["SEARCH_COUNT_CYCLES"]:
                band = trial
        cycles["search"] += plant.cycles - c0

        # PICK: bands c and c+1 counted, the nearer kept (c on a tie), then CHECK
        c0 = plant.cycles
        counts = {}
        for b in (band, band + 1):
            if b > 7:
                continue
            ctrl["band"] = b
            counts[b] = trace.window(ctrl, pkg["SEARCH_SETTLE_CYCLES"], pkg["PICK_COUNT_CYCLES"])
        target = pkg["PICK_COUNT_CYCLES"]
        band = min(counts, key=lambda b: (abs(counts[b] - target), b))
        ctrl["band"] = band
        cycles["pick"] += plant.cycles - c0
        result["pick_counts"] = counts
        if abs(counts[band] - target) > check_tol(pkg, n):
            result["cal_fail"] = True
            result["fail_reason"] = "check"
            break

        # CLOSE: preset released with the pump held, then the divider held, then released on a
        # reference edge together with hold and pfd_rst
        trace.run(dict(ctrl, preset=0), CLOSE_WAIT_CYCLES)
        trace.run(dict(ctrl, preset=0, div_rstn=0), pkg["CLOSE_RESTART_CYCLES"])
        cycles["close"] += CLOSE_WAIT_CYCLES + pkg["CLOSE_RESTART_CYCLES"]

        # ACQUIRE: LOCK_WINDOWS good windows in a row declare lock
        ctrl.update(preset=0, hold=0, pfd_rst=0, div_rstn=1)
        outcome, taken = acquire(trace, ctrl, pkg)
        if outcome == "locked":
            windows = pkg["LOCK_WINDOWS"] * pkg["LOCK_WINDOW_CYCLES"]
            cycles["acquire"] += taken - windows
            cycles["lock"] += windows
            t_lock_req = plant.t
            while sum(t > t_lock_req for t in trace.falls) < LOCK_OUT_DIV_FALLS:
                trace.run(ctrl)
            t_pin = sorted(t for t in trace.falls if t > t_lock_req)[LOCK_OUT_DIV_FALLS - 1]
            cycles["output"] = (t_pin - t_lock_req) / T_REF
            break
        cycles["acquire"] += taken
        if result["searches"] >= pkg["ACQUIRE_TRIES"] or plant.cycles > limit:
            result["cal_fail"] = True
            result["fail_reason"] = outcome
            break

        # STOP with the loop still closed (the gate never opened, so STOP takes its least wait), then
        # PRESET: hold, preset and pfd_rst with the divider held, the first SAR band from its third cycle
        trace.run(ctrl, pkg["STOP_WAIT_CYCLES"])
        ctrl.update(hold=1, preset=1, pfd_rst=1, div_rstn=0)
        trace.run(ctrl, 2)
        trace.run(dict(ctrl, band=first_band), pkg["PRESET_WAIT_CYCLES"] - 2)
        ctrl.update(band=first_band, div_rstn=1)
        cycles["restart"] += pkg["STOP_WAIT_CYCLES"] + pkg["PRESET_WAIT_CYCLES"]

    result["cycles"] = cycles
    for part in PARTS:
        result[f"{part}_us"] = cycles[part] * T_REF * 1e6
    result["total_cycles"] = sum(cycles.values())
    result["total_us"] = result["total_cycles"] * T_REF * 1e6
    result["band"] = band

    # for information: the phase error's last value, and from the last divider restart the time after
    # which it stays within 1 % of T
    errors = np.array([plant.div_times[k] - plant.ref_edges[k]
                       for k in range(min(len(plant.ref_edges), len(plant.div_times)))])
    result["final_err_ns"] = float(errors[-1] * 1e9) if errors.size else float("nan")
    if errors.size:
        bad = np.nonzero(np.abs(errors) > 0.01 * T_REF)[0]
        last = plant.ref_edges[bad[-1] + 1] if bad.size and bad[-1] + 1 < len(plant.ref_edges) else None
        first = plant.ref_edges[0] - T_REF
        result["phase_settle_us"] = ((last - first) * 1e6 if bad.size and last is not None
                                     else (0.0 if not bad.size else float("nan")))
    return result


def breakdown(result):
    """The cold start's parts in reference cycles, as one line."""
    def cycles(x):
        return f"{x:.0f}" if abs(x - round(x)) < 1e-6 else f"{x:.2f}"
    parts = " + ".join(f"{cycles(result['cycles'][part])} {PART_NAMES[part]}" for part in PARTS
                       if result["cycles"][part])
    return f"{cycles(result['total_cycles'])} reference cycles ({result['total_us']:.2f} us) = {parts}"
