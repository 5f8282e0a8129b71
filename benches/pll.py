#!/usr/bin/env python3
"""jampll loop bench: the whole loop in ngspice at one corner.

    pll.py loop     the model fitted to what this run reads (model.fit.loop_parts): the eight bands at the
                    preset level vdd/2 and the controller's band search on them (counts and windows from
                    rtl/jampll_pkg.sv), the band's curve, the pump at P = 6 with its comparators and
                    preset, the detector's transfer and the filter -> the run from the silicon's start
                    after CLOSE: the ring started under byp and released, that band, vctrl under the
                    pump's own preset until CLOSE, the reference 2 ns early, every block on transistors,
                    the controller's levels through kit buffer cells, for the model's settling time a
                    quarter again. Each run times its reference itself (timing_lines). Where the fit and
                    the whole transistor loop would take more than LOOP_CPU_MAX_S of one thread's CPU
                    (CPU_SEC_PER_US, make loop-cost), the specification's two-run form: a settling run
                    with a behavioural ring (the band's measured curve), divider, gate and buffer from
                    the preset start for twice the model's settling time, whose residual the lock rows
                    take, and the transistor loop alone, started in lock (the band's lock point, the
                    reference on the divider's edge) for
                    LOCK_CYCLES, then with the reference stepped 2 ns early for STEP_CYCLES. The
                    transistor run shows the right count (N clk_out edges in every divided period) and a
                    correction of the right sign after the step, gives power_mw and spur_dbc over its 20
                    cycles in lock before the step and, against the sampled model's phase_step from the
                    step, step_error_pct. Every figure names its run; cpu_s is the bench's own CPU with
                    its ngspice runs.
    pll.py whole    as loop, but the whole transistor loop from the preset start at any cost (make loop-whole;
                    longer than the specification's 30 minutes a corner on the machines that CI has had).
    pll.py cost     the whole transistor deck from the preset start for JAMPLL_COST_US (default 0.2) us
                    after its first compared edge: cpu_sec_per_us, ngspice's own CPU over every simulated us.
    pll.py swaps    the lock re-run after each block is swapped from behavioural to transistors.
    pll.py model    the sampled model fitted at the corner (model/bench.py): cold_start_us, bw_min_mhz,
                    bw_max_mhz, pm_min_deg, cal_fail_count.
    JAMPLL_MODE, where set, takes the place of the mode word (so that make can choose it through signoff sim).

It runs under signoff as a command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD,
SIGNOFF_CORNER set), or by `make loop`, `make loop-cost` and `make swaps`, which call signoff sim.
Every simulation that fails, and every figure that cannot be formed, ends the run with exit 1.
"""

import os
import re
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import measure  # noqa: E402
import numpy as np  # noqa: E402
from model.fit import RING_BYP_HOLD  # noqa: E402

F_TARGET_GHZ = 1.2
F_REF = 50e6
T_REF = 1 / F_REF
N_RATIO = 24
LEAD_NS = 2.0          # the reference comes this much early at the first compared edge
LEAD_TOL = 0.1e-9      # the run's own timing must put it within this of the lead it was given
IDLE_UNTIL = 1.0       # the reference and CLOSE wait past any run's end until the run's timing sets them
WINDOW = (0.45, None)  # control window: 0.45 V .. vdd - 0.45 V
T_RING_ON = 1e-9       # ring_en rises here, byp high since t = 0
# byp falls here, as in the fit's settled-curve run (model.fit.RING_BYP_HOLD). The ring's start kicks the
# band units' filtered gate by 1 to 2.3 mV, which byp's short through the ib diode clears with 0.33 to
# 0.6 us, and byp's falling edge steps it by about -0.5 mV (loop bench at ss_cold and ss_hot, extracted,
# 2026-12-22). The deck prints both.
T_BYP_RELEASE = RING_BYP_HOLD
GATE_STEP_MAX_MV = 1.0   # a larger step carried past byp's release fails the run (0.16 % of the ring's
                         # frequency a mV at ss_cold), as the start would not be settled
GATE_READ_AFTER = 10e-9  # the carried step is read this long after byp falls, once its switch has let go
T_DIV_RELEASE = T_BYP_RELEASE + 11e-9  # div_rstn rises here
LAST = 20              # cycles in the residual
# settled: every later window of LAST cycles has a peak-to-peak phase error within this share of the
# start, half the lock rows' 1 %, since the transistor loop's slow tail (the filter's R2-C2 doublet and
# its static phase error) keeps moving after the behavioural run and the model have reached 1 % (the
# first preset-start run, `signoff sim signoff/jampll.toml loop --corner tt`, schematic, 2026-12-20, run
# for 1.25 x its 1 % settling time, read 0.70 %)
SETTLE_SHARE = 0.005
# CPU seconds of one ngspice thread per simulated us of the whole transistor loop: the least of the five
# corners' loop_cpu_sec_per_us (1,098 at ss_cold to 1,290 at tt) in the fresh-clone CI run of fa3bca7
# (2026-12-24, eight benches side by side; 374 on 2026-12-22, make loop-cost at tt, idle machine). Alone,
# the deck's first 60 ns at tt took 1,075 CPU-s a us on 2026-12-24.
CPU_SEC_PER_US = 1098.0
# the specification's 30 minutes a corner, as one thread's CPU: the whole run is chosen where the fit and
# the whole deck's length at CPU_SEC_PER_US stay within this, the two-run form elsewhere, which is every
# corner at 1,098 CPU-s a us (2,600 to 3,500 CPU-s estimated). Its spur is read on a window that the loop's
# pull-in still moves (-62.25 dBc at tt against -81.38 on the settled whole run); make loop-whole runs
# the whole form
LOOP_CPU_MAX_S = 1800
# the two-run form's transistor loop: compared edges in lock, of which power_mw and spur_dbc read the last
# LAST (the first 11 let the start's few ps of pull-in settle: the spur's rectangular window reads a phase
# wander of 6 ps as -80 dBc at tt), then the reference stepped LEAD_NS early for STEP_CYCLES, over which
# the model is compared (the largest difference fell 2 to 4 cycles after the step at tt)
LOCK_CYCLES = LAST + 11
STEP_CYCLES = 12
# the two-run form's settling run lasts this many times the model's settling time (and the 22 cycles):
# the behavioural loop's tail runs a few cycles behind the model's, so at 1.25 times it had not met its own
# settling test at ss_cold and ff_hot, where its residual read 0.65 and 0.97 % (signoff sim, 2026-12-24).
# It runs beside the transistor run, which takes longer, so its length costs CPU but no wall time. At twice
# it (fresh-clone CI run of 74463bf) four corners met the test; ff_cold's last windows read 0.53 %, the
# behavioural divider's edges wandering by a few ps on their 50 ps steps.
SETTLE_RUN_FACTOR = 2.0
BLOCKS = ["pll_bias", "pll_pfd", "pll_cp", "pll_lf", "pll_ring", "pll_div", "pll_gate", "pll_buf"]
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


class BenchError(RuntimeError):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this through signoff (make loop, or signoff sim ... loop)")
    return value


# CPU seconds (user + system) of each finished ngspice run, by its log's path
CPU_S = {}


def run_child(args, cwd, out, seconds):
    """Run a child process to its end; returns (exit code, its own CPU seconds, user + system, from
    wait4), or None for the code when it ran past `seconds` and was killed."""
    proc = subprocess.Popen(args, cwd=cwd, stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    expired = threading.Event()

    def kill():
        expired.set()
        proc.kill()

    timer = threading.Timer(seconds, kill)
    timer.start()
    try:
        _, status, usage = os.wait4(proc.pid, 0)
    finally:
        timer.cancel()
    proc.returncode = os.waitstatus_to_exitcode(status)
    return (None if expired.is_set() else proc.returncode), usage.ru_utime + usage.ru_stime


def ngspice(deck, name, workdir, minutes=40):
    """Run one ngspice deck in batch mode in workdir; returns its log, and keeps its CPU in CPU_S. A
    failed run raises."""
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    log = workdir / f"{name}.log"
    with open(log, "w") as out:
        code, cpu = run_child(["ngspice", "-b", path.name], workdir, out, minutes * 60)
    if code is None:
        raise BenchError(f"{name}: ngspice ran past {minutes} minutes")
    CPU_S[str(log)] = cpu
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.search(r"\berror\b|fatal|aborted|singular matrix|timestep too small", line, re.I)
           and "no error" not in line.lower()]
    if code != 0 or bad:
        raise BenchError(f"{name}: ngspice failed (exit {code}); see {log}: {bad[:3]}")
    return text


def subckts(text):
    """{name: text of the .subckt ... .ends block} of a netlist."""
    blocks, name, lines = {}, None, []
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            name, lines = words[1].lower(), [line]
        elif name is not None:
            lines.append(line)
            if head == ".ends":
                blocks[name] = "\n".join(lines)
                name = None
    return blocks


BEH_PARAMS = {"beh_f0": F_TARGET_GHZ * 1e9, "beh_v0": 0.9, "beh_kv": 300e6, "beh_n": N_RATIO}
# the band's measured curve [(vctrl V, f GHz)] from the ring deck at the corner; where set, the behavioural
# ring follows it (piecewise linear, extended linearly beyond its ends) in place of the line of BEH_PARAMS
BEH_CURVE = []
BEH_LINE = "{beh_f0} + {beh_kv}*(v(vctrl,vss) - {beh_v0})"


def smooth_curve(curve, step=0.01):
    """The band's curve [(vctrl, f)] on a monotone cubic through its points, sampled every step (V): the
    behavioural ring's pwl then has no slope steps at the ring deck's points, 0.1 to 0.45 V apart, and
    crosses the target where the transistor loop's lock point lies (measure.lock_vctrl)."""
    from scipy.interpolate import PchipInterpolator

    points = sorted(curve)
    v = np.array([p[0] for p in points], float)
    f = np.array([p[1] for p in points], float)
    grid = np.unique(np.round(np.r_[np.arange(v[0], v[-1], step), v], 9))
    return list(zip(map(float, grid), map(float, PchipInterpolator(v, f)(grid))))


def netlist(behavioural):
    """The cells' netlist with the named blocks replaced by their behavioural models, whose ring is
    fitted by BEH_PARAMS (set from the ring deck at the corner)."""
    cells = subckts(Path(env("SIGNOFF_NETLIST")).read_text())
    missing = [b for b in BLOCKS if b not in cells and b not in behavioural]
    if missing:
        raise BenchError(f"the cells' netlist lacks {missing}")
    beh_text = (ROOT / "benches/behavioural/blocks.spice").read_text()
    beh = subckts(beh_text)
    params = ".param " + " ".join(f"{k}={v:.6e}" if k != "beh_n" else f"{k}={int(v)}" for k, v in BEH_PARAMS.items())
    kept = [text for name, text in cells.items() if name not in behavioural]
    swapped = [beh[name] for name in behavioural]
    if BEH_CURVE and "pll_ring" in behavioural:
        ring = beh["pll_ring"]
        if BEH_LINE not in ring:
            raise BenchError("the behavioural ring has no frequency line to replace by the measured curve")
        pwl = "pwl(v(vctrl,vss), " + ", ".join(f"{v:.4f}, {f * 1e9:.6e}" for v, f in smooth_curve(BEH_CURVE)) + ")"
        swapped[behavioural.index("pll_ring")] = ring.replace(BEH_LINE, pwl)
    globals_ = [line for line in beh_text.splitlines() if line.lower().startswith(".global")] if behavioural else []
    return "\n".join(globals_ + [params] + kept + swapped) + "\n"


def figure(log, name):
    """The number that a bench log prints as 'name = number'."""
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.M)
    if not match:
        raise BenchError(f"the log prints no '{name} = number'")
    try:
        return float(match.group(1))
    except ValueError:
        raise BenchError(f"'{name} = {match.group(1)}' is not a number") from None


def filter_nodes(cells_file):
    """Internal node of pll_lf that holds C2 (the only inner node that .ic must also set): the one that
    a '* c2-node: NAME' line names, else the first node of the element called c2 or xc2."""
    text = subckts(Path(cells_file).read_text()).get("pll_lf", "")
    match = re.search(r"^\*\s*c2-node:\s*(\S+)", text, re.M | re.I)
    if match:
        return match.group(1)
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in ("c2", "xc2"):
            return words[1]
    raise BenchError("pll_lf names no C2 node (no '* c2-node: NAME' line and no element c2 or xc2)")


def kit_cells(names, have=""):
    """The kit's standard-cell subcircuits named, from the kit's own netlist, leaving out any that the
    given netlist text already defines (signoff adds the kit cells that a block uses)."""
    path = Path(env("PDK_ROOT")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise BenchError(f"the kit's standard-cell netlist {path} is missing")
    kit = subckts(path.read_text())
    defined = subckts(have)
    missing = [name for name in names if name not in kit]
    if missing:
        raise BenchError(f"the kit's standard cells lack {missing}")
    return "\n".join(kit[name] for name in names if name not in defined) + "\n"


def gate_node(cells_file):
    """The ring's band-filter gate under xcore.xring: xbank.ngp in the schematic (pll_ring_bank is a
    subcircuit there), xbank_ngp in the extracted netlist (one flat subcircuit)."""
    blocks = subckts(Path(cells_file).read_text())
    ring = blocks.get("pll_ring", "")
    if re.search(r"(?<![\w.])xbank_ngp(?![\w.])", ring, re.I):
        return "xbank_ngp"
    if re.search(r"^xbank\s.*\bpll_ring_bank\b", ring, re.I | re.M) and re.search(r"\bngp\b", blocks.get("pll_ring_bank", "")):
        return "xbank.ngp"
    if "pll_ring" not in blocks:
        raise BenchError("the cells' netlist has no pll_ring")
    return None


# the controller's outputs, each driven through a kit buffer cell's output resistance
LEVELS = ["bias_en", "ring_en", "byp", "b0", "b1", "b2", "p0", "p1", "hold", "preset", "pfd_rst", "div_rstn", "gate_en"]
LEVEL_CELL = "sky130_fd_sc_hd__buf_2"


def timing_lines(lead, t_stop, t_max, released, step_at=None, free_div=None):
    """The deck's .control lines that time the reference from the run itself: the run stops at the
    divider's first rising edge after its release (div1) and puts the reference's first edge where the
    second will fall (the first after a full count), lead (s) before it, and CLOSE 3 ns before that, then
    resumes. The divider's period is N periods of ck read on clk_out over the 12 ns before div1, or, for
    the behavioural divider, which runs from t = 0 (free_div: its period estimated, s), the time from its
    edge before div1, since its 50 ps steps place single ck edges less well. With step_at, the
    reference's edges from that compared edge on come LEAD_NS earlier: a phase step. released: the level
    sources (v<name>, pwl) that CLOSE releases."""
    vdd = float(env("SIGNOFF_VDD"))
    vh = f"{vdd / 2:.6g}"
    pulse = f"100p 100p {T_REF / 2 - 100e-12:.6e} {T_REF:.6e}"
    lines = [
        f"stop when time > {T_DIV_RELEASE:.6e}",
        f"tran 1p {t_stop:.6e} 0 {t_max:.4e}",
        "delete all",
        f"stop when v(div) < {vh}",
        "resume",
        "delete all",
        f"stop when v(div) > {vh}",
        "resume",
        "delete all",
        f"meas tran div1 when v(div)={vh} rise=1 td={T_DIV_RELEASE:.6e}",
    ]
    if free_div is None:
        lines += [
            "let tfrom = div1 - 12e-9",
            f"meas tran cka when v(clk_out)={vh} rise=1 td=$&tfrom",
            f"meas tran ckb when v(clk_out)={vh} rise=9 td=$&tfrom",
            f"let tdiv = {N_RATIO}*(ckb - cka)/8",
        ]
    else:
        lines += [f"meas tran div0 when v(div)={vh} rise=1 td={T_DIV_RELEASE - 1.05 * free_div:.6e}",
                  "let tdiv = div1 - div0"]
    # start the reference's 100 ps rise half of it early, so that its crossing of vdd/2 leads by lead
    lines += [
        f"let tref = div1 + tdiv - {lead + 50e-12:.6e}",
        "let tclose = tref - 3e-9",
        "let tclose2 = tclose + 100e-12",
        "echo timing div1 $&div1 div_period $&tdiv ref1 $&tref",
    ]
    if step_at is None:
        lines.append(f"alter @vref[pulse] = [ 0 {vdd!r} $&tref {pulse} ]")
    else:
        lines += [f"let tstep = tref + {step_at * T_REF:.6e} - {LEAD_NS * 1e-9:.6e}",
                  f"alter @vref[pulse] = [ 0 {vdd!r} $&tref {pulse} {step_at} ]",
                  f"alter @vrefstep[pulse] = [ 0 {vdd!r} $&tstep {pulse} ]"]
    lines += [f"alter @v{name}[pwl] = [ 0 {vdd!r} $&tclose {vdd!r} $&tclose2 0 ]" for name in released]
    return lines + ["resume"]


def reference_lines(step_at=None):
    """The reference's sources (refsrc, before its 100 ohm), idle until timing_lines sets them: with
    step_at, vref gives that many edges and vrefstep, in series, the stepped ones."""
    pulse = f"pulse(0 {{vdd}} {IDLE_UNTIL:.1f} 100p 100p {T_REF / 2 - 100e-12:.6e} {T_REF:.6e}"
    if step_at is None:
        return [f"vref refsrc refstep {pulse})", "vrefstep refstep 0 0"]
    return [f"vref refsrc refstep {pulse} {step_at})", f"vrefstep refstep 0 {pulse})"]


def loop_deck(cells_file, band, vctrl_ic, lead, t_stop, t_max, raw, preset, step_at=None, free_div=None,
              save_all=False):
    """The whole loop deck: core, lane load, reference through 100 ohm, and the controller's levels,
    each from a kit buffer cell (sky130_fd_sc_hd__buf_2, on the controller's own supply vctl) whose
    input a source sets. The controller's CLOSE is modelled: hold, pfd_rst and (with preset) the pump's
    preset are high until 3 ns before the first compared reference edge, then released together; the
    run times that edge itself, lead (s) before the divider's second edge after its release
    (timing_lines). vctrl_ic is the filter's starting voltage (.ic); with preset the pump's own preset
    drives it from there until CLOSE. The ring starts as the controller starts it: byp high from t = 0,
    ring_en at T_RING_ON, byp falling at T_BYP_RELEASE, before the divider's release."""
    vdd = float(env("SIGNOFF_VDD"))
    bits = [(band >> i) & 1 for i in range(3)]
    c2 = filter_nodes(cells_file)
    close = f"pwl(0 {{vdd}} {IDLE_UNTIL:.1f} {{vdd}} {IDLE_UNTIL + 1e-9:.9f} 0)"

    gate = gate_node(cells_file)
    probes = f" v(xcore.xring.{gate}) v(xcore.ib_ring)" if gate else ""

    def released(t):
        return f"pwl(0 {{vdd}} {t:.6e} {{vdd}} {t + 100e-12:.6e} 0)"

    def rising(t):
        return f"pwl(0 0 {t:.3e} 0 {t + 100e-12:.3e} {{vdd}})"

    source = {"bias_en": "{vdd}", "ring_en": rising(T_RING_ON), "byp": released(T_BYP_RELEASE),
              **{f"b{i}": f"{vdd * bit}" for i, bit in enumerate(bits)},
              "p0": "0", "p1": "{vdd}", "hold": close, "pfd_rst": close,
              "preset": close if preset else "0", "div_rstn": rising(T_DIV_RELEASE), "gate_en": "{vdd}"}
    lines = [
        f"* jampll whole loop at {env('SIGNOFF_CORNER')}: band {band}, vctrl from {vctrl_ic:.4f} V"
        f"{' under the pump preset' if preset else ''}, N = {N_RATIO}",
        f".include {env('SIGNOFF_HEADER')}",
        f".include {cells_file}",
        f".include {ROOT / 'circuits/jampll_core.spice'}",
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vdd}",
        "vctl vctl 0 {vdd}",
        "* reference: real edges through a 100 ohm source impedance, timed by the run (timing_lines)",
        *reference_lines(step_at),
        "rref refsrc ref_clk 100",
        "xcore vdda vddd 0 ref_clk clk_out div bias_en ring_en byp b0 b1 b2 p0 p1 hold preset pfd_rst div_rstn"
        " gate_en vlo vhi jampll_core",
        "cload clk_out 0 100f",
        "* the controller's levels in this run (its logic is static here, but for CLOSE), each through a kit",
        "* buffer cell's output; the cells' supply vctl is the controller's and is not in power_mw",
    ]
    for name in LEVELS:
        lines.append(f"v{name} {name}_in 0 {source[name]}")
        lines.append(f"xl_{name} {name}_in 0 0 vctl vctl {name} {LEVEL_CELL}")
    at_close = ("hold", "pfd_rst") + (("preset",) if preset else ())
    lines += [
        f".ic v(xcore.vctrl)={vctrl_ic:.5f} v(xcore.vco)={vctrl_ic:.5f} v(xcore.xlf.{c2})={vctrl_ic:.5f}",
        ".options method=trap klu",
        ".control",
        "save all" if save_all else "save v(ref_clk) v(div) v(xcore.vctrl) v(clk_out) i(vdda) i(vddd)" + probes,
        *timing_lines(lead, t_stop, t_max, at_close, step_at, free_div),
        f"write {raw}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def write_cells(folder, behavioural):
    folder.mkdir(parents=True, exist_ok=True)
    cells_file = folder / "cells.spice"
    text = netlist(behavioural)
    cells_file.write_text(text + kit_cells([LEVEL_CELL], text))
    return cells_file


def t_max_for(behavioural):
    # 50 steps a cycle of the ring where a transistor block sees its clock; where nothing on
    # transistors does (behavioural ring, divider, gate and buffer), 50 ps, since only the detector's
    # pulses and the divided phase then need resolving
    fast = {"pll_ring", "pll_div", "pll_gate", "pll_buf"}
    return 50e-12 if fast <= set(behavioural) else 1 / (50 * F_TARGET_GHZ * 1e9)


def start_length(f_ring_hz):
    """The run's time up to its first compared edge for a ring at f_ring_hz: the divider's release, its
    first edge 5 ring cycles later, and N cycles to the second."""
    return T_DIV_RELEASE + (N_RATIO + 5) / f_ring_hz


def gate_step(wave, gate):
    """The band-filter gate's offsets from its value at t = 0, the operating point with the ring stopped,
    which the settled running ring shares (the gate follows the ib diode, whose current pll_bias sets):
    (what is left of the ring's start kick as byp falls, the step that the run carries once byp's
    switch has let go, GATE_READ_AFTER later), in V."""
    key = f"v(xcore.xring.{gate})"
    if key not in wave:
        raise BenchError(f"the pre-run saved no {key}")
    t = wave["time"]
    if t[-1] < T_BYP_RELEASE + GATE_READ_AFTER:
        raise BenchError("the pre-run ends before byp's release")
    before = float(np.interp(T_BYP_RELEASE, t, wave[key]) - wave[key][0])
    after = float(np.interp(T_BYP_RELEASE + GATE_READ_AFTER, t, wave[key]) - wave[key][0])
    return before, after


def read_timing(log):
    """The timing line that the run's own .control prints (timing_lines): {div1, div_period, ref1} in s."""
    match = re.search(r"^timing div1 (\S+) div_period (\S+) ref1 (\S+)\s*$", log, re.M)
    if not match:
        raise BenchError("the run printed no timing line (the divider's first edge was not read)")
    try:
        return dict(zip(("div1", "div_period", "ref1"), map(float, match.groups())))
    except ValueError:
        raise BenchError(f"unread timing line '{match.group(0)}'") from None


class Run:
    """One closed-loop run and what it measured. step_at: the compared edge at which the reference steps
    LEAD_NS early (0: the run's first compared edge)."""

    def __init__(self, name, behavioural, band, vctrl_ic, preset, t_ref1, t_stop, wave, times, errors, wall,
                 vctrl_close, cpu=0.0, gate_step=None, step_at=0):
        self.name, self.behavioural, self.band, self.vctrl_ic, self.preset = name, behavioural, band, vctrl_ic, preset
        self.t_ref1, self.t_stop, self.wave, self.times, self.errors = t_ref1, t_stop, wave, times, errors
        self.wall, self.vctrl_close, self.cpu, self.gate_step = wall, vctrl_close, cpu, gate_step
        self.step_at = step_at

    def save(self, folder):
        with open(folder / "phase_error.txt", "w") as out:
            out.write("# t_ref_s phase_error_s (div edge minus ref edge), generated by benches/pll.py\n")
            for t, e in zip(self.times, self.errors):
                out.write(f"{t:.6e} {e:.6e}\n")
        wave = self.wave
        grid = np.arange(wave["time"][0], wave["time"][-1], 1e-9)
        np.savetxt(folder / "vctrl.txt", np.c_[grid, np.interp(grid, wave["time"], wave["v(xcore.vctrl)"])],
                   header="t_s vctrl_v (the pump's output node), generated by benches/pll.py", fmt="%.6e")


def ring_freq(vctrl):
    """The ring's frequency (Hz) at vctrl on the band's measured curve (BEH_CURVE), else the target."""
    if not BEH_CURVE:
        return F_TARGET_GHZ * 1e9
    v, f = zip(*BEH_CURVE)
    return float(np.interp(vctrl, v, f)) * 1e9


def run_loop(workdir, behavioural, band, vctrl_ic, preset, t_stop_after, name, vdd, lead=LEAD_NS * 1e-9,
             step_at=None, minutes=90):
    """One closed-loop run from the given start, the reference lead (s) early at the second divider edge
    after the divider's release, timed by the run itself; with step_at, the reference steps LEAD_NS
    early at that compared edge. The run lasts about t_stop_after past its first compared edge (its
    length is set from the ring's curve before the run reads the edge)."""
    cells_file = write_cells(workdir, behavioural)
    t_max = t_max_for(behavioural)
    f_ring = ring_freq(vctrl_ic)
    t_stop = start_length(f_ring) - lead + t_stop_after
    free_div = N_RATIO / f_ring if "pll_div" in behavioural else None
    start = time.time()
    log = ngspice(loop_deck(cells_file, band, vctrl_ic, lead, t_stop, t_max, f"{name}.raw", preset, step_at,
                            free_div), name, workdir, minutes=minutes)
    wall = time.time() - start
    cpu = CPU_S[str(workdir / f"{name}.log")]
    timing = read_timing(log)
    wave = measure.read_raw(workdir / f"{name}.raw")
    step = None
    if "pll_ring" not in behavioural:
        gate = gate_node(cells_file)
        if gate is None:
            raise BenchError("the transistor ring has no band-filter gate (xbank.ngp or xbank_ngp) to probe")
        step = gate_step(wave, gate)
        if abs(step[1]) * 1e3 > GATE_STEP_MAX_MV:
            raise BenchError(f"run {name}: the band-filter gate is {step[0] * 1e3:+.3f} mV from its settled value "
                             f"as byp falls and {step[1] * 1e3:+.3f} mV once it has (limit {GATE_STEP_MAX_MV} mV): "
                             "the ring's start has not decayed")
    t_ref1 = timing["ref1"]
    if t_ref1 - 3e-9 <= timing["div1"]:
        raise BenchError(f"run {name}: CLOSE would fall at {(t_ref1 - 3e-9) * 1e9:.3f} ns, before the divider's first "
                         f"edge at {timing['div1'] * 1e9:.3f} ns, where the run set it")
    ref = measure.rising_edges(wave["time"], wave["v(ref_clk)"], vdd / 2)
    div = measure.rising_edges(wave["time"], wave["v(div)"], vdd / 2)
    if ref.size == 0 or abs(ref[0] - t_ref1 - 50e-12) > 0.2e-9:
        raise BenchError(f"run {name}: the reference's first edge is not where the run set it ({t_ref1 * 1e9:.3f} ns)")
    times, errors = measure.phase_errors(ref, div[div > t_ref1 - T_REF / 2], T_REF, wave["time"][-1])
    if abs(errors[0] - lead) > LEAD_TOL:
        raise BenchError(f"run {name}: the reference leads by {errors[0] * 1e9:.3f} ns at its first compared edge, "
                         f"not {lead * 1e9:.3f} ns")
    # read vctrl 0.5 ns before CLOSE, under the preset or hold: once CLOSE releases them, the pump node steps
    # by about 40 mV (tt) through R2 before the first compared edge, which C2 does not hold
    vctrl_close = float(np.interp(times[0] - 3.5e-9, wave["time"], wave["v(xcore.vctrl)"]))
    run = Run(name, behavioural, band, vctrl_ic, preset, times[0], wave["time"][-1], wave, times, errors, wall,
              vctrl_close, cpu, step, step_at or 0)
    run.save(workdir)
    return run


def lock_point(points, band, vdd):
    """vctrl and slope (GHz/V) at which the band gives F_TARGET_GHZ inside the control window."""
    curve = [p for p in points if p[0] == band]
    try:
        _, vctrl, slope = measure.pick_band(curve, F_TARGET_GHZ, WINDOW[0], vdd - 0.45)
    except measure.MeasureError:
        raise BenchError(f"band {band}, which the search picks, does not reach {F_TARGET_GHZ} GHz inside the window")
    return vctrl, slope


def choose(parts, curve, vdd):
    """The start: the band that the controller's search picks at the preset level vdd/2 (parts, from
    model.fit.loop_parts, which holds its counts), and the lock point and the frequency at vdd/2 on that
    band's curve [(vctrl, f_hz)], which the behavioural ring follows as well."""
    band = parts["band"]
    points = [(band, v, f / 1e9) for v, f in sorted(curve)]
    vctrl, slope = lock_point(points, band, vdd)
    f_mid = float(np.interp(vdd / 2, [v for _, v, _ in points], [f for _, _, f in points]))
    BEH_CURVE[:] = [(v, f) for _, v, f in points]
    print(f"ring: the search picks band {band} (pick counts {parts['picks']}); {f_mid:.4f} GHz at the preset "
          f"level {vdd / 2:.3f} V; {F_TARGET_GHZ} GHz at vctrl {vctrl:.4f} V, slope {slope * 1e3:.1f} MHz/V")
    print(f"band = {band}")
    print(f"start_freq_error_mhz = {(f_mid - F_TARGET_GHZ) * 1e3:.2f}")
    return band, vctrl, slope, f_mid


def read_pkg():
    """The controller's constants: model.pkg.read_pkg where the model is in the tree, else the same lines
    read here ('localparam int NAME = VALUE;')."""
    try:
        from model.pkg import read_pkg as model_read_pkg  # noqa: PLC0415
        return model_read_pkg()
    except ImportError:
        pass
    text = (ROOT / "rtl/jampll_pkg.sv").read_text()
    pkg = {m.group(1): int(m.group(2)) for m in re.finditer(r"localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;", text)}
    for name in ("SEARCH_COUNT_CYCLES", "PICK_COUNT_CYCLES"):
        if name not in pkg:
            raise BenchError(f"rtl/jampll_pkg.sv has no 'localparam int {name} = N;'")
    return pkg


def settle_run(workdir, band, start, preset, vdd, t_run, timed=True):
    """The settling run: behavioural ring (the band's measured curve from the ring deck at this corner),
    divider, gate and buffer; bias, detector, pump and filter on transistors. Returns the run and its
    settling time after the first compared edge. Where the run is timed (it sets another run's length),
    a run that never settles fails; where the model has set its length (timed=False), its residual is
    the figure and the row judges it, and the settling time may be None: the behavioural divider's
    edges wander by a few ps (its tanh edges on 50 ps steps), which can keep the half-bar criterion
    from holding while the residual stays under the row's 1 %."""
    run = run_loop(workdir, ["pll_ring", "pll_div", "pll_gate", "pll_buf"], band, start, preset, t_run,
                   "settle", vdd)
    settle = measure.settle_time(run.times, run.errors, share=SETTLE_SHARE)
    if settle is None:
        if timed:
            raise BenchError(f"the settling run ({workdir.name}) did not settle within {t_run * 1e6:.2f} us")
        return run, None
    return run, settle - run.t_ref1


def correction_span(run):
    """What check_count_and_sign reads the first correction over, in words."""
    if run.preset:
        return "the first compared cycle's pulse"
    return "the first 5 cycles" + (f" after the step at compared edge {run.step_at}" if run.step_at else "")


def check_count_and_sign(run, vdd):
    """The divider's count (clk_out edges in each divided period after the first compared edge) and
    the sign of the first correction after the run's phase step (its first compared edge, or step_at):
    vctrl must move the way that shrinks the step's error."""
    wave = run.wave
    div = measure.rising_edges(wave["time"], wave["v(div)"], vdd / 2)
    fast = measure.rising_edges(wave["time"], wave["v(clk_out)"], vdd / 2)
    # the divided periods after the first compared edge that end before the run's last clk_out edge
    # (the gate and buffer delay clk_out, so a last divider edge may fall after it)
    div = div[(div > run.t_ref1 - T_REF / 2) & (div <= fast[-1])]
    counts = measure.counts_per_period(div, fast)
    if counts.min() != N_RATIO or counts.max() != N_RATIO:
        raise BenchError(f"run {run.name}: the divider counted {counts.min()} .. {counts.max()}, not {N_RATIO}")
    k = run.step_at
    if run.times.size < k + 6:
        raise BenchError(f"run {run.name}: {run.times.size} compared edges, too few to read the correction after "
                         f"edge {k}")
    if run.preset:
        # a start with a frequency error as well: within a few cycles the frequency error may take over
        # and turn the phase error through zero (a fast ring with the reference early), which is right;
        # so the sign is that of the first compared cycle's own correction: vctrl from 1 ns before its
        # reference edge to 1 ns after the later of its two edges, which brackets that cycle's pump pulse
        t0, t1 = run.times[k] - 1e-9, run.times[k] + abs(run.errors[k]) + 1e-9
    else:
        t0, t1 = run.times[k], run.times[k + 5]
    dv = np.interp(t1, wave["time"], wave["v(xcore.vctrl)"]) - np.interp(t0, wave["time"], wave["v(xcore.vctrl)"])
    shrinks = run.preset or abs(run.errors[k + 5]) < abs(run.errors[k])  # a frequency step may first grow
    if np.sign(dv) != np.sign(run.errors[k]) or not shrinks:
        raise BenchError(f"run {run.name}: the first correction has the wrong sign (step {run.errors[k] * 1e9:.3f} ns, "
                         f"vctrl moved {dv * 1e3:.1f} mV over {correction_span(run)})")
    return counts.size, dv


def main(argv):
    mode = os.environ.get("JAMPLL_MODE") or (argv[1] if len(argv) > 1 else "")
    if mode not in ("loop", "whole", "cost", "swaps", "model"):
        print(__doc__)
        return 2
    vdd = float(env("SIGNOFF_VDD"))
    workdir = Path(env("SIGNOFF_DIR"))
    start = time.time()
    if mode == "model":
        sys.path.insert(0, str(ROOT))
        import model.bench
        code = model.bench.main(workdir)
        print(f"cpu_s = {measure.cpu_seconds():.0f}")
        return code
    sys.path.insert(0, str(ROOT))
    import model.fit as fit
    import model.loop as loop

    # fit what this run uses, in its own folder: the eight bands at vdd/2 and the controller's search on
    # them, and (loop) the pump at P = 6, the detector's transfer and the filter; then the band's curve
    t0 = time.time()
    cpu0 = measure.cpu_seconds()
    parts = fit.loop_parts(workdir / "fit", N_RATIO, read_pkg(), log=lambda *a, **k: print(*a, file=sys.stderr),
                           search_only=mode not in ("loop", "whole"))
    band = parts["band"]
    params, v_lock = None, None
    if mode != "cost":
        # the band's curve on the settled ring, which the loop runs on: read in one run after a start under
        # byp, each vctrl level held until the ring has settled, with the ring's lag behind each step
        curve, lags = fit.band_curve(workdir / "fit", band, vdd, parts["f_mid_hz"][band])
        bare = fit.part_params(parts, curve, "settled")
        band, v_lock, slope, f_mid = choose(parts, list(zip(*bare.ring[band])), vdd)
        lag = fit.lag_at(lags, v_lock)
        v_start, _ = measure.lock_vctrl(BEH_CURVE, F_TARGET_GHZ, WINDOW[0], vdd - 0.45)
        print(f"lock_vctrl_v = {v_start:.4f}  (band {band}'s settled curve on a monotone cubic, which the behavioural "
              f"ring follows and where the transistor loop starts in lock; straight segments cross at {v_lock:.4f} V)")
        print("ring: lag behind vctrl " + ", ".join(f"{tau * 1e9:.1f} ns at {v:.3f} V" for v, tau in lags))
        print(f"ring_lag_ns = {lag * 1e9:.2f}  (band {band}'s settled curve run, at the lock point {v_lock:.4f} V)")
        if mode in ("loop", "whole"):
            params = fit.part_params(parts, curve, "the band's settled curve, read in this run's fit", lag)
            for name, model_params in (("", params), ("_without_lag", bare)):
                fc, pm = loop.open_loop(model_params, N_RATIO, band)
                print(f"model_fc{name}_mhz = {fc / 1e6:.3f}")
                print(f"model_pm{name}_deg = {pm:.2f}  (the loop bench's model at N = {N_RATIO}, band {band})")
    print(f"model_fit_wall_s = {time.time() - t0:.0f}")
    print(f"model_fit_cpu_s = {measure.cpu_seconds() - cpu0:.0f}")
    v_preset = vdd / 2
    if mode == "cost":
        # the whole transistor deck from the preset start, its reference timed as the loop run times it,
        # for JAMPLL_COST_US after the first compared edge; the CPU counts every simulated us from t = 0
        us = float(os.environ.get("JAMPLL_COST_US", "0.2"))
        cells_file = write_cells(workdir / "cost", [])
        t_stop = start_length(F_TARGET_GHZ * 1e9) - LEAD_NS * 1e-9 + us * 1e-6
        t0 = time.time()
        ngspice(loop_deck(cells_file, band, v_preset, LEAD_NS * 1e-9, t_stop, t_max_for([]), "cost.raw", True),
                "cost", workdir / "cost")
        cpu = CPU_S[str(workdir / "cost" / "cost.log")]
        print(f"cost_run_us = {t_stop * 1e6:.4f}")
        print(f"cost_cpu_s = {cpu:.1f}")
        print(f"cost_wall_s = {time.time() - t0:.1f}")
        print(f"cpu_sec_per_us = {cpu / (t_stop * 1e6):.1f}")
        print(f"cpu_s = {measure.cpu_seconds():.0f}")
        return 0
    if mode == "swaps":
        _, settle = settle_run(workdir / "settle_step", band, v_lock, False, vdd, 2.5e-6)
        run_after = settle * 1.5 + (LAST + 2) * T_REF
        order = ["pll_bias", "pll_lf", "pll_cp", "pll_pfd", "pll_gate", "pll_buf", "pll_div", "pll_ring"]
        behavioural = list(order)
        for block in [None] + order:
            if block:
                behavioural.remove(block)
            run = run_loop(workdir / "swaps" / (block or "none"), behavioural, band, v_lock, False, run_after,
                           f"swap_{block or 'none'}", vdd)
            print(f"swap {block or 'none (all behavioural)'}: residual {measure.residual_pct(run.errors, LAST):.3f} % "
                  f"start {run.errors[0] * 1e9:.3f} ns wall {run.wall:.0f} s")
        return 0
    # ---- the preset start: the searched band, vctrl under the pump's preset, the reference 2 ns early.
    # Its run length: the model's settling time from that start, a quarter again, and the 20 cycles read
    # (and 2 of edge margin).
    fit_cpu = measure.cpu_seconds() - cpu0
    settle = None
    pre = np.asarray(loop.phase_step(params, N_RATIO, band, v_preset, LEAD_NS * 1e-9, 1000), float)
    t_settle = measure.settle_time(np.arange(pre.size) * T_REF, pre, share=SETTLE_SHARE)
    if t_settle is None:
        raise BenchError("the model does not settle within 1000 cycles from the preset start")
    print(f"settle_us = {t_settle * 1e6:.3f}  (model, preset start)")
    t_run = 1.25 * t_settle + (LAST + 2) * T_REF
    simulated = start_length(f_mid * 1e9) + t_run
    whole_s = fit_cpu + simulated * 1e6 * CPU_SEC_PER_US
    print(f"whole_run_us = {t_run * 1e6:.3f}  (the preset start's run length after the first compared edge)")
    print(f"whole_run_estimate_cpu_s = {whole_s:.0f}  (this fit's {fit_cpu:.0f} and {simulated * 1e6:.3f} us of the "
          f"transistor deck at {CPU_SEC_PER_US:g} CPU-s/us; the bound is {LOOP_CPU_MAX_S} CPU-s)")
    if whole_s <= LOOP_CPU_MAX_S or mode == "whole":
        # ---- one run: the whole transistor loop from the preset start
        run = run_loop(workdir / "loop", [], band, v_preset, True, t_run, "loop", vdd)
        form = "whole"
        residual_runs = [run]
        t1 = run.times[-1]
    else:
        # ---- two runs: the settling run from the preset start (behavioural ring and divider), and the
        # transistor loop alone, started in lock (band and vctrl of the lock point on a monotone cubic through
        # the curve, the reference on the divider's edge): LOCK_CYCLES in lock, then the reference stepped LEAD_NS early for STEP_CYCLES.
        # Neither run reads the other: the two run side by side, each single-threaded ngspice in its own
        # folder.
        t_loop = (LOCK_CYCLES + STEP_CYCLES) * T_REF
        t0 = time.time()
        with ThreadPoolExecutor(max_workers=2) as pool:
            t_settling = SETTLE_RUN_FACTOR * t_settle + (LAST + 2) * T_REF
            settling = pool.submit(settle_run, workdir / "settle", band, v_preset, True, vdd, t_settling, timed=False)
            looping = pool.submit(run_loop, workdir / "loop", [], band, v_start, False, t_loop, "loop", vdd,
                                  lead=0.0, step_at=LOCK_CYCLES)
        # a run that failed raises here, once both have ended
        run = looping.result()
        settle, t_beh = settling.result()
        print("note: run settle " + (f"settles to {SETTLE_SHARE * 100:g} % of its start in {t_beh * 1e6:.3f} us"
                                  if t_beh is not None else f"has 20-cycle windows above {SETTLE_SHARE * 100:g} % of its start to its end"))
        print(f"settle_wall_s = {settle.wall:.0f}  (side by side with run loop)")
        print(f"settle_cpu_s = {settle.cpu:.0f}  (run settle, ngspice's own user and system time)")
        print(f"two_run_wall_s = {time.time() - t0:.0f}")
        form = "two-run"
        residual_runs = [settle]
        if run.times.size != LOCK_CYCLES + STEP_CYCLES:
            raise BenchError(f"run loop compared {run.times.size} edges, not {LOCK_CYCLES + STEP_CYCLES}")
        # the last LAST cycles before the step, which ends 1 ns before the stepped edge's pulse
        t1 = run.times[LOCK_CYCLES] - 1e-9
        lock = run.errors[LOCK_CYCLES - LAST:LOCK_CYCLES]
        print(f"loop_lock_pp_ps = {(lock.max() - lock.min()) * 1e12:.2f}  (run loop, peak-to-peak phase error of "
              f"compared edges {LOCK_CYCLES - LAST} .. {LOCK_CYCLES - 1}, in lock before the step)")
        print(f"loop_lock_mean_ps = {lock.mean() * 1e12:.2f}  (run loop, the same edges: the static phase error)")
    if settle is not None:
        print(f"settle_run_us = {(settle.t_stop - settle.t_ref1) * 1e6:.3f}  (run settle)")
        print(f"settle_vctrl_start_v = {settle.vctrl_close:.4f}  (run settle, 0.5 ns before CLOSE)")
        print(f"settle_start_error_ns = {settle.errors[0] * 1e9:.4f}  (run settle)")
        print(f"residual_settle_pct = {measure.residual_pct(settle.errors, LAST):.4f}  (run settle)")
    cycles, dv = check_count_and_sign(run, vdd)
    t0 = t1 - LAST * T_REF
    wave = run.wave
    power = measure.mean_power(wave["time"], [(vdd, wave["i(vdda)"]), (vdd, wave["i(vddd)"])], t0, t1)
    spur = measure.spur_dbc(wave["time"], wave["v(clk_out)"], F_TARGET_GHZ * 1e9, F_REF, t0, t1)
    drift = measure.drift_per_us(wave["time"], wave["v(xcore.vctrl)"], t0, t1, T_REF)
    k = run.step_at
    print(f"note: the {form} form")
    if run.gate_step is not None:
        print(f"gate_kick_left_mv = {run.gate_step[0] * 1e3:.4f}  (run {run.name}: the band-filter gate as byp falls, "
              "against the stopped ring's operating point)")
        print(f"gate_step_at_release_mv = {run.gate_step[1] * 1e3:.4f}  (the same {GATE_READ_AFTER * 1e9:g} ns "
              "after, byp's switch let go: what the run carries)")
    print(f"loop_vctrl_start_v = {run.vctrl_close:.4f}  (run loop, 0.5 ns before CLOSE)")
    print(f"loop_start_error_ns = {run.errors[0] * 1e9:.4f}  (run loop, its own timing: the reference's lead at the "
          "first compared edge)")
    if k:
        print(f"loop_step_error_ns = {run.errors[k] * 1e9:.4f}  (run loop, at compared edge {k}, the reference "
              f"stepped {LEAD_NS:g} ns early)")
    print(f"loop_count = {N_RATIO} in each of {cycles} divided periods  (run loop)")
    print(f"loop_first_correction_mv = {dv * 1e3:.2f}  (run loop, vctrl over {correction_span(run)})")
    if form == "whole":
        print(f"residual_loop_pct = {measure.residual_pct(run.errors, LAST):.4f}  (run loop)")
    residual = max(measure.residual_pct(r.errors, LAST) for r in residual_runs)
    if form == "whole":
        print(f"residual_pct = {residual:.4f}  (run loop, from the preset start)")
    else:
        print(f"residual_pct = {residual:.4f}  (run settle, from the preset start: in the two-run form the lock rows "
              "take the settling run's residual, since run loop starts in lock)")
    window = "the last 20 cycles" if form == "whole" else "the 20 cycles in lock before the step"
    print(f"power_mw = {power * 1e3:.3f}  (run loop, {window})")
    print(f"spur_dbc = {spur:.2f}  (run loop, {window})")
    print(f"spur_vctrl_drift_mv_per_us = {drift * 1e3:.3f}  (run loop, vctrl's slope over the spur's 20 cycles)")
    print(f"run_us = {(run.t_stop - run.t_ref1) * 1e6:.3f}  (run loop, after the first compared edge)")
    print(f"loop_wall_s = {run.wall:.0f}")
    print(f"loop_cpu_s = {run.cpu:.0f}  (run loop, ngspice's own user and system time)")
    print(f"loop_cpu_sec_per_us = {run.cpu / (run.t_stop * 1e6):.1f}  (run loop's simulated time from t = 0)")
    vctrl_step = run.vctrl_close if not k else float(np.interp(run.times[k], wave["time"], wave["v(xcore.vctrl)"]))
    ref = np.asarray(loop.phase_step(params, N_RATIO, band, vctrl_step, float(run.errors[k]),
                                     run.errors.size - k), float)
    np.savetxt(workdir / "loop" / "model_step.txt", np.c_[run.times[k:], ref[: run.times.size - k]],
               header="t_ref_s phase_error_s of the model from the loop run's step, generated by benches/pll.py")
    print(f"step_error_pct = {measure.step_error_pct(ref, run.errors[k:]):.3f}  (model against run loop, "
          f"{run.errors.size - k} cycles from {'its start' if not k else f'the step at compared edge {k}'})")
    print(f"bench_wall_s = {time.time() - start:.0f}")
    print(f"cpu_s = {measure.cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BenchError, measure.MeasureError, RuntimeError) as error:
        print(f"pll.py: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
