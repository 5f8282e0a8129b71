"""cocotb harness of the logic bench"""
import heapq
import json
import math
import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Lock, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model.loop import Plant
from model.params import RATIOS, Params

T_REF_PS = 20000
SAMPLE_BEFORE_PS = 1000   # the macro's controls are read this long before each reference edge
PCLK_NS = 13              # asynchronous to the reference (76.9 MHz)
RELOCK_LIMIT_PS = 15e6    # each (re)lock within 15 us of model time

OUTPUTS = ("bias_en", "ring_en", "byp", "b0", "b1", "b2", "p0", "p1", "hold", "preset", "pfd_rst", "div_rstn",
           "gate_en", "lock", "ref_lost", "prdata", "pready", "pslverr")
WATCHED = ("lock", "gate_en", "ref_lost", "hold", "ring_en", "bias_en", "div_rstn", "p0", "p1")
INTERNAL = {"ovr": ("u_refloss", "ovr")}


class CaseFailure(AssertionError):
    pass


def check(condition, message):
    if not condition:
        raise CaseFailure(message)


def load_params():
    path = os.environ.get("JAMPLL_PARAMS")
    if not path:
        raise RuntimeError("JAMPLL_PARAMS (the fitted model's parameters) is not set")
    with open(path) as f:
        return Params.from_json(f.read())


def record_result(case, ok, **figures):
    path = os.environ.get("JAMPLL_RESULTS")
    if not path:
        raise RuntimeError("JAMPLL_RESULTS is not set")
    with open(path, "a") as f:
        f.write(json.dumps({"case": case, "ok": ok, **figures}) + "\n")


def now_ps():
    return get_sim_time("ps")


def gray_to_bin(g):
    b = 0
    while g:
        b ^= g
        g >>= 1
    return b


class Harness:
    """jampll_ctrl closed around the sampled model of the macro.

    Reference edge k is at T_k = T0 + k * 20 ns. One nanosecond before it the controller's outputs are
    read and the plant advanced over [T_k, T_k+1); the divider edges it returns are driven onto div,
    shifted by skew_ps, so the macro sees a control one reference cycle after it changes. With
    div_hz set, div is instead a clock of that frequency with +-jitter_ps on every edge, running while
    div_rstn is high, and the plant is not run."""

    def __init__(self, dut, params, shift=0.0, factor=1.0, skew_ps=0.0, div_hz=None, jitter_ps=20.0, seed=1):
        self.dut = dut
        self.params = params
        self.plant = Plant(params, n=24, shift=shift, factor=factor)
        self.base_scale = self.plant.scale
        self.skew_ps = skew_ps
        self.div_hz = div_hz
        self.jitter_ps = jitter_ps
        self.rng = random.Random(seed)
        self.div_next = None      # next rising edge of the synthetic divider (ps)
        self.late = None          # late-capture rule: gray code -> bool
        self.late_count = 0
        self.ref_on = True
        self.k_ref_off = -10**9   # the last cycle without a reference edge
        self.k_step = -10**9      # the last cycle of a sudden step of the ring's speed
        self.k = 0
        self.t_next = None
        self.heap = []
        self.seq = 0
        self.ref_edges = []
        self.div_edges = []
        self.changes = {name: [] for name in WATCHED + tuple(INTERNAL)}
        self.cycles = []          # (T_k, state, ctrl, plant output)
        self.hooks = []
        self.tasks = []
        self.apb_lock = Lock()
        self.running = False
        self.div_level = 0

    def signal(self, name):
        if name in INTERNAL:
            handle = self.dut
            for part in INTERNAL[name]:
                handle = getattr(handle, part)
            return handle
        return getattr(self.dut, name)

    # start and stop
    async def start(self, reset_cycles=5):
        dut = self.dut
        for name, value in (("presetn", 0), ("psel", 0), ("penable", 0), ("pwrite", 0), ("paddr", 0),
                            ("pwdata", 0), ("vlo", 0), ("vhi", 0), ("div", 0), ("ref_clk", 0)):
            getattr(dut, name).value = value
        self.tasks.append(cocotb.start_soon(Clock(dut.pclk, PCLK_NS, unit="ns").start()))
        for name in self.changes:
            self.tasks.append(cocotb.start_soon(self._watch(name)))
        self.tasks.append(cocotb.start_soon(self._late_capture("rise_s1")))
        self.tasks.append(cocotb.start_soon(self._late_capture("fall_s1")))
        await Timer(1, unit="ns")
        t = now_ps()
        self.t_next = (math.floor(t / T_REF_PS) + 1) * T_REF_PS + T_REF_PS
        self.running = True
        self.tasks.append(cocotb.start_soon(self._loop()))
        await self.cycles_wait(reset_cycles)
        await RisingEdge(dut.pclk)
        dut.presetn.value = 1
        await self.cycles_wait(3)

    def stop(self):
        """End this harness's tasks (another may start on the same design)."""
        self.running = False
        for task in self.tasks:
            task.cancel()
        self.tasks = []

    async def _watch(self, name):
        sig = self.signal(name)
        last = None
        while True:
            value = sig.value
            v = int(value) if value.is_resolvable else str(value)
            if v != last:
                self.changes[name].append((now_ps(), v))
                last = v
            await sig.value_change

    # late capture of the reference's Gray count
    async def _late_capture(self, name):
        """With a rule set (self.late), the first flop that takes a new Gray code for which the rule
        holds is put back to the sample before it, as a flop that resolved late would be: the change
        reaches refloss one half-cycle sample later. The sample after a late one is never late."""
        sig = getattr(self.dut.u_refloss, name)
        state = self.__dict__.setdefault("_late_state", {"shown": None, "held": None})
        while True:
            await sig.value_change
            value = sig.value
            if not value.is_resolvable:
                continue
            code = int(value)
            if code == state["shown"]:
                continue
            if state["held"] is not None or self.late is None or state["shown"] is None:
                state["shown"], state["held"] = code, None
                continue
            if self.late(code):
                state["held"] = code
                sig.value = state["shown"]
                self.late_count += 1
            else:
                state["shown"] = code

    # the reference and the divider
    def _push(self, t, name, value):
        self.seq += 1
        heapq.heappush(self.heap, (t, self.seq, name, value))

    async def _until(self, t_end):
        dut = self.dut
        while self.heap and self.heap[0][0] < t_end:
            t, _, name, value = heapq.heappop(self.heap)
            dt = t - now_ps()
            if dt > 0:
                await Timer(dt, unit="ps")
            if name == "ref":
                dut.ref_clk.value = value
                if value:
                    self.ref_edges.append(t)
            elif name == "div":
                if value != self.div_level:
                    dut.div.value = value
                    self.div_level = value
                    if value:
                        self.div_edges.append(t)
        dt = t_end - now_ps()
        if dt > 0:
            await Timer(dt, unit="ps")

    def sample(self):
        dut = self.dut
        ctrl = {}
        for name in ("bias_en", "ring_en", "byp", "b0", "b1", "b2", "p0", "p1", "hold", "preset", "pfd_rst",
                     "div_rstn", "gate_en"):
            value = getattr(dut, name).value
            check(value.is_resolvable, f"{name} = {value} at {now_ps()} ps")
            ctrl[name] = int(value)
        ctrl["band"] = ctrl.pop("b0") + 2 * ctrl.pop("b1") + 4 * ctrl.pop("b2")
        ctrl["p"] = ctrl.pop("p0") + 2 * ctrl.pop("p1")
        check(ctrl["p"] in RATIOS, f"p = {ctrl['p']} reaches the macro")
        ctrl["ref_ok"] = self.ref_on
        return ctrl

    def state(self):
        return int(self.dut.u_seq.st.value)

    def timer(self):
        return int(self.dut.u_seq.tmr.value)

    def _synthetic(self, t_k, ctrl):
        """Edges of the synthetic divider in [T_k, T_k+1)."""
        if not ctrl["div_rstn"]:
            self.div_next = None
            return
        period = 1e12 / self.div_hz
        if self.div_next is None:
            self.div_next = t_k + period          # released on this reference edge
        while self.div_next < t_k + T_REF_PS:
            jitter = self.rng.uniform(-self.jitter_ps, self.jitter_ps)
            self._push(round(self.div_next + jitter), "div", 1)
            jitter = self.rng.uniform(-self.jitter_ps, self.jitter_ps)
            self._push(round(self.div_next + period / 2 + jitter), "div", 0)
            self.div_next += 1e12 / self.div_hz
            period = 1e12 / self.div_hz

    async def _loop(self):
        dut = self.dut
        while self.running:
            t_k = self.t_next
            await self._until(t_k - SAMPLE_BEFORE_PS)
            ctrl = self.sample()
            if not ctrl["ref_ok"]:
                self.k_ref_off = self.k
            if self.div_hz is None:
                out = self.plant.cycle(ctrl)
            else:
                out = {"div_edges": [], "vlo": False, "vhi": False, "vctrl": self.params.vdd / 2, "vco": 0.0,
                       "f_ring_hz": 0.0, "phase_err_s": float("nan")}
            dut.vlo.value = int(out["vlo"])
            dut.vhi.value = int(out["vhi"])
            if ctrl["ref_ok"]:
                self._push(t_k, "ref", 1)
                self._push(t_k + T_REF_PS // 2, "ref", 0)
            if self.div_hz is not None:
                self._synthetic(t_k, ctrl)
            elif out["div_edges"] and out["f_ring_hz"] > 0:
                half = 0.5 * self.plant.n / out["f_ring_hz"] * 1e12
                for te in out["div_edges"]:
                    tr = t_k + round(te * 1e12 + self.skew_ps)
                    self._push(tr, "div", 1)
                    self._push(tr + round(half), "div", 0)
            self.cycles.append((t_k, self.state(), ctrl, out))
            self.k += 1
            self.t_next = t_k + T_REF_PS
            for hook in list(self.hooks):
                hook(self, ctrl, out)

    async def cycles_wait(self, n):
        target = self.k + n
        while self.k < target:
            await Timer(T_REF_PS, unit="ps")

    async def wait_for(self, predicate, limit_ps, what):
        """Wait until predicate() holds (checked each reference cycle); fail after limit_ps."""
        t0 = now_ps()
        while not predicate():
            check(now_ps() - t0 <= limit_ps, f"{what}: not within {limit_ps / 1e6:.1f} us")
            await Timer(T_REF_PS, unit="ps")
        return now_ps() - t0

    # ring drift (R4)
    def set_scale(self, rel, step=False):
        """The ring's curves scaled by (1 + rel) from now on; step marks a sudden change (one the lock
        detector needs a window to see)."""
        self.plant.scale = self.base_scale * (1 + rel)
        if step:
            self.k_step = self.k

    # APB3 master
    async def apb(self, addr, data=None):
        """One APB3 transfer: a write when data is given, else a read. Returns (prdata, pslverr)."""
        dut = self.dut
        async with self.apb_lock:
            await RisingEdge(dut.pclk)
            dut.psel.value = 1
            dut.penable.value = 0
            dut.pwrite.value = int(data is not None)
            dut.paddr.value = addr
            dut.pwdata.value = 0 if data is None else data
            await RisingEdge(dut.pclk)
            dut.penable.value = 1
            await ReadOnly()
            check(dut.pready.value.is_resolvable and int(dut.pready.value) == 1, "pready not 1 in the access phase")
            err = int(dut.pslverr.value)
            rdata = int(dut.prdata.value)
            await RisingEdge(dut.pclk)
            dut.psel.value = 0
            dut.penable.value = 0
            dut.pwrite.value = 0
            return rdata, err

    async def write(self, addr, data, refused=False):
        _, err = await self.apb(addr, data)
        check(err == int(refused), f"write {data:#x} to {addr}: pslverr = {err}, expected {int(refused)}")

    async def read(self, addr):
        rdata, err = await self.apb(addr)
        check(err == 0, f"read of {addr}: pslverr")
        return rdata

    # traces
    def last_change(self, name):
        return self.changes[name][-1] if self.changes[name] else (None, None)

    def value(self, name):
        return int(self.signal(name).value)

    def rises_after(self, name, t0):
        """Times (ps) after t0 at which the signal went from 0 to 1 (its first recorded value is no edge)."""
        ch = self.changes[name]
        return [t for (_, a), (t, b) in zip(ch, ch[1:]) if t > t0 and a == 0 and b == 1]

    def falls_after(self, name, t0):
        ch = self.changes[name]
        return [t for (_, a), (t, b) in zip(ch, ch[1:]) if t > t0 and a == 1 and b == 0]

    def f_error(self):
        """Relative error of the ring's frequency from N x 50 MHz at the last cycle."""
        _, _, ctrl, out = self.cycles[-1]
        target = RATIOS[ctrl["p"]] * 50e6
        return out["f_ring_hz"] / target - 1
