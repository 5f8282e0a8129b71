#!/usr/bin/env python3
"""jampll loop bench: the whole loop in ngspice at one corner.

    pll.py loop     ring deck at the corner -> the controller's band search on its curve at the preset
                    level vdd/2 (counts and windows from rtl/jampll_pkg.sv) -> the settling run from the
                    silicon's start after CLOSE: that band, vctrl under the pump's own preset until CLOSE,
                    the reference 2 ns early; behavioural ring (the band's measured curve), divider, gate
                    and buffer, the rest on transistors, the controller's levels through kit buffer cells.
                    Where the whole transistor loop would take no more than 30 minutes for that run's
                    length (SEC_PER_US, make loop-cost), it runs as one whole run from the same start;
                    else the specification's two-run form: the transistor loop alone, started in lock
                    (the band's lock point) with the reference stepped 2 ns early, which shows the right
                    count (N clk_out edges in every divided period) and a correction of the right sign,
                    and gives power_mw and spur_dbc (last 20 cycles) and, against the sampled model's
                    phase_step from the same start, step_error_pct. Every figure names its run.
    pll.py cost     the whole transistor deck from the preset start for JAMPLL_COST_US (default 0.2) us:
                    sec_per_us.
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
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import numpy as np  # noqa: E402

F_TARGET_GHZ = 1.2
F_REF = 50e6
T_REF = 1 / F_REF
N_RATIO = 24
LEAD_NS = 2.0          # the reference comes this much early at the first compared edge
WINDOW = (0.45, None)  # control window: 0.45 V .. vdd - 0.45 V
T_RING_ON = 1e-9       # ring_en rises here
T_DIV_RELEASE = 12e-9  # div_rstn rises here (the ring has settled its swing by then)
LAST = 20              # cycles in the residual
# settled: every later window of LAST cycles has a peak-to-peak phase error within this share of the
# start, half the lock rows' 1 %, since the transistor loop's slow tail (the filter's R2-C2 doublet and
# its static phase error) keeps moving after the behavioural run and the model have reached 1 % (the
# first preset-start run, `signoff sim signoff/jampll.toml loop --corner tt`, schematic, 2026-12-20, run
# for 1.25 x its 1 % settling time, read 0.70 %)
SETTLE_SHARE = 0.005
T_SETTLE_MAX = 4e-6    # the settling run's length after the first compared edge where the model is not there
# seconds of one ngspice thread per simulated us of the whole transistor loop at tt, with eight runs
# sharing the machine's eight cores as in CI (make loop-cost, schematic, 2026-12-20: 1054.5 s/us then;
# the same target from the preset start gave 547.6 s/us with about four runs sharing it). The whole run
# is chosen where its length times this stays within 30 minutes.
SEC_PER_US = 1054.5
BLOCKS = ["pll_bias", "pll_pfd", "pll_cp", "pll_lf", "pll_ring", "pll_div", "pll_gate", "pll_buf"]
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


class BenchError(RuntimeError):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this through signoff (make loop, or signoff sim ... loop)")
    return value


def ngspice(deck, name, workdir, minutes=40):
    """Run one ngspice deck in batch mode in workdir; returns its log. A failed run raises."""
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    log = workdir / f"{name}.log"
    with open(log, "w") as out:
        try:
            code = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, stdout=out, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=minutes * 60).returncode
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: ngspice ran past {minutes} minutes") from None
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
        pwl = "pwl(v(vctrl,vss), " + ", ".join(f"{v:.4f}, {f * 1e9:.6e}" for v, f in BEH_CURVE) + ")"
        swapped[behavioural.index("pll_ring")] = ring.replace(BEH_LINE, pwl)
    globals_ = [line for line in beh_text.splitlines() if line.lower().startswith(".global")] if behavioural else []
    return "\n".join(globals_ + [params] + kept + swapped) + "\n"


def deck_body(path):
    """A bench deck without its title line and without includes of cells (signoff gives those)."""
    lines = Path(path).read_text().splitlines()[1:]
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def ring_log(workdir):
    """Run the ring bench at the corner and return its log."""
    deck = "\n".join([f"* ring bench for the loop at {env('SIGNOFF_CORNER')}",
                      f".include {env('SIGNOFF_HEADER')}", f".include {workdir / 'cells.spice'}",
                      deck_body(ROOT / "benches/ring.sp")])
    (workdir / "cells.spice").parent.mkdir(parents=True, exist_ok=True)
    (workdir / "cells.spice").write_text(netlist([]))
    return ngspice(deck, "ring", workdir, minutes=20)


def ring_curve(workdir):
    """The ring bench's curve points at the corner."""
    return measure.parse_curve(ring_log(workdir))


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


# the controller's outputs, each driven through a kit buffer cell's output resistance
LEVELS = ["bias_en", "ring_en", "byp", "b0", "b1", "b2", "p0", "p1", "hold", "preset", "pfd_rst", "div_rstn", "gate_en"]
LEVEL_CELL = "sky130_fd_sc_hd__buf_2"


def loop_deck(cells_file, band, vctrl_ic, t_ref1, t_stop, t_max, raw, preset, save_all=False):
    """The whole loop deck: core, lane load, reference through 100 ohm, and the controller's levels,
    each from a kit buffer cell (sky130_fd_sc_hd__buf_2, on the controller's own supply vctl) whose
    input a source sets. The controller's CLOSE is modelled: hold, pfd_rst and (with preset) the pump's
    preset are high until 3 ns before the first compared reference edge, then released together.
    vctrl_ic is the filter's starting voltage (.ic); with preset the pump's own preset drives it from
    there until CLOSE."""
    vdd = float(env("SIGNOFF_VDD"))
    bits = [(band >> i) & 1 for i in range(3)]
    t_close = t_ref1 - 3e-9 if t_ref1 else 1.0
    c2 = filter_nodes(cells_file)

    def released(t):  # high, falling at t
        return f"pwl(0 {{vdd}} {t:.6e} {{vdd}} {t + 100e-12:.6e} 0)"

    def rising(t):
        return f"pwl(0 0 {t:.3e} 0 {t + 100e-12:.3e} {{vdd}})"

    source = {"bias_en": "{vdd}", "ring_en": rising(T_RING_ON), "byp": "0",
              **{f"b{i}": f"{vdd * bit}" for i, bit in enumerate(bits)},
              "p0": "0", "p1": "{vdd}", "hold": released(t_close), "pfd_rst": released(t_close),
              "preset": released(t_close) if preset else "0", "div_rstn": rising(T_DIV_RELEASE), "gate_en": "{vdd}"}
    lines = [
        f"* jampll whole loop at {env('SIGNOFF_CORNER')}: band {band}, vctrl from {vctrl_ic:.4f} V"
        f"{' under the pump preset' if preset else ''}, N = {N_RATIO}",
        f".include {env('SIGNOFF_HEADER')}",
        f".include {cells_file}",
        f".include {ROOT / 'circuits/jampll_core.spice'}",
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vdd}",
        "vctl vctl 0 {vdd}",
        "* reference: real edges through a 100 ohm source impedance; its first rising edge at t_ref1",
        f"vref refsrc 0 pulse(0 {{vdd}} {t_ref1:.6e} 100p 100p {T_REF / 2 - 100e-12:.6e} {T_REF:.6e})" if t_ref1
        else "vref refsrc 0 0",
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
    lines += [
        f".ic v(xcore.vctrl)={vctrl_ic:.5f} v(xcore.vco)={vctrl_ic:.5f} v(xcore.xlf.{c2})={vctrl_ic:.5f}",
        ".options method=trap",
        ".control",
        "save all" if save_all else "save v(ref_clk) v(div) v(xcore.vctrl) v(clk_out) i(vdda) i(vddd)",
        f"tran 1p {t_stop:.6e} 0 {t_max:.4e}",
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


def first_div_edge(workdir, cells_file, band, vctrl_ic, preset, t_max, vdd):
    """Open-loop pre-run (hold and pfd_rst high, and the preset where the run has it) up to two divider
    periods after the release: the time of the second divider edge after the release, the first that
    follows a full count of N, and vctrl there."""
    t_stop = T_DIV_RELEASE + 2.6 * N_RATIO / (F_TARGET_GHZ * 1e9)
    ngspice(loop_deck(cells_file, band, vctrl_ic, None, t_stop, t_max, "pre.raw", preset), "pre", workdir)
    wave = measure.read_raw(workdir / "pre.raw")
    edges = measure.rising_edges(wave["time"], wave["v(div)"], vdd / 2)
    edges = edges[edges > T_DIV_RELEASE]
    if edges.size < 2:
        raise BenchError(f"the divider gave {edges.size} rising edges after its release in the pre-run, not 2")
    return float(edges[1]), float(np.interp(edges[1], wave["time"], wave["v(xcore.vctrl)"]))


class Run:
    """One closed-loop run and what it measured."""

    def __init__(self, name, behavioural, band, vctrl_ic, preset, t_ref1, t_stop, wave, times, errors, wall,
                 vctrl_close):
        self.name, self.behavioural, self.band, self.vctrl_ic, self.preset = name, behavioural, band, vctrl_ic, preset
        self.t_ref1, self.t_stop, self.wave, self.times, self.errors = t_ref1, t_stop, wave, times, errors
        self.wall, self.vctrl_close = wall, vctrl_close

    def save(self, folder):
        with open(folder / "phase_error.txt", "w") as out:
            out.write("# t_ref_s phase_error_s (div edge minus ref edge), generated by benches/pll.py\n")
            for t, e in zip(self.times, self.errors):
                out.write(f"{t:.6e} {e:.6e}\n")
        wave = self.wave
        grid = np.arange(wave["time"][0], wave["time"][-1], 1e-9)
        np.savetxt(folder / "vctrl.txt", np.c_[grid, np.interp(grid, wave["time"], wave["v(xcore.vctrl)"])],
                   header="t_s vctrl_v (the pump's output node), generated by benches/pll.py", fmt="%.6e")


def run_loop(workdir, behavioural, band, vctrl_ic, preset, t_stop_after, name, vdd, minutes=90):
    """One closed-loop run from the given start, the reference LEAD_NS early at the second divider
    edge after the divider's release."""
    cells_file = write_cells(workdir, behavioural)
    t_max = t_max_for(behavioural)
    t_div2, vctrl_close = first_div_edge(workdir, cells_file, band, vctrl_ic, preset, t_max, vdd)
    t_ref1 = t_div2 - LEAD_NS * 1e-9
    t_stop = t_ref1 + t_stop_after
    start = time.time()
    ngspice(loop_deck(cells_file, band, vctrl_ic, t_ref1, t_stop, t_max, f"{name}.raw", preset), name, workdir,
            minutes=minutes)
    wall = time.time() - start
    wave = measure.read_raw(workdir / f"{name}.raw")
    ref = measure.rising_edges(wave["time"], wave["v(ref_clk)"], vdd / 2)
    div = measure.rising_edges(wave["time"], wave["v(div)"], vdd / 2)
    times, errors = measure.phase_errors(ref, div[div > t_ref1 - T_REF / 2], T_REF, wave["time"][-1])
    run = Run(name, behavioural, band, vctrl_ic, preset, t_ref1, t_stop, wave, times, errors, wall, vctrl_close)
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


def choose(workdir, vdd, model_band=None, ring_text=None):
    """The ring deck at the corner, the controller's search on its curve at the preset level vdd/2 (the
    search's counts and windows from the controller's package), the lock point in the band found.
    Where the model's cold start (the same search on the plant fitted at this corner) gives a band,
    that band is the start's, and the search here is its cross-check. ring_text: the log of this
    bench's own ring deck where it has already run it (the model's fit, in this same run folder), so
    that the deck does not run twice."""
    points = measure.parse_curve(ring_text) if ring_text is not None else ring_curve(workdir / "ring")
    pkg = read_pkg()
    v_mid = vdd / 2
    band, picks = measure.search_band(points, N_RATIO, F_REF, v_mid, pkg["SEARCH_COUNT_CYCLES"],
                                      pkg["PICK_COUNT_CYCLES"])
    if model_band is not None and model_band != band:
        print(f"note: the search on the ring deck's curve picks band {band}, the model's cold start band "
              f"{model_band}; the start takes the model's")
        band = model_band
    vctrl, slope = lock_point(points, band, vdd)
    curve = sorted((v, f) for b, v, f in points if b == band)
    f_mid = float(np.interp(v_mid, [v for v, _ in curve], [f for _, f in curve]))
    BEH_CURVE[:] = curve
    print(f"ring: the search picks band {band} (counts over {pkg['PICK_COUNT_CYCLES']} cycles: {picks}); "
          f"{f_mid:.4f} GHz at the preset level {v_mid:.3f} V; {F_TARGET_GHZ} GHz at vctrl {vctrl:.4f} V, "
          f"slope {slope * 1e3:.1f} MHz/V")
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


def load_model():
    """(model.fit, model.loop), or None where the model is not in the tree yet."""
    try:
        sys.path.insert(0, str(ROOT))
        import model.fit as fit  # noqa: PLC0415
        import model.loop as loop  # noqa: PLC0415
    except ImportError as error:
        print(f"pll.py: the sampled model is not in the tree ({error}): no step_error_pct, and run lengths "
              "come from the behavioural settling run", file=sys.stderr)
        return None
    return fit, loop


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
    return "the first compared cycle's pulse" if run.preset else "the first 5 cycles"


def check_count_and_sign(run, vdd):
    """The divider's count (clk_out edges in each divided period after the first compared edge) and
    the sign of the first correction: vctrl must move the way that shrinks the starting error."""
    wave = run.wave
    div = measure.rising_edges(wave["time"], wave["v(div)"], vdd / 2)
    fast = measure.rising_edges(wave["time"], wave["v(clk_out)"], vdd / 2)
    # the divided periods after the first compared edge that end before the run's last clk_out edge
    # (the gate and buffer delay clk_out, so a last divider edge may fall after it)
    div = div[(div > run.t_ref1 - T_REF / 2) & (div <= fast[-1])]
    counts = measure.counts_per_period(div, fast)
    if counts.min() != N_RATIO or counts.max() != N_RATIO:
        raise BenchError(f"run {run.name}: the divider counted {counts.min()} .. {counts.max()}, not {N_RATIO}")
    if run.preset:
        # a start with a frequency error as well: within a few cycles the frequency error may take over
        # and turn the phase error through zero (a fast ring with the reference early), which is right;
        # so the sign is that of the first compared cycle's own correction: vctrl from 1 ns before its
        # reference edge to 1 ns after the later of its two edges, which brackets that cycle's pump pulse
        t0, t1 = run.times[0] - 1e-9, run.times[0] + abs(run.errors[0]) + 1e-9
    else:
        t0, t1 = run.times[0], run.times[min(5, run.times.size - 1)]
    dv = np.interp(t1, wave["time"], wave["v(xcore.vctrl)"]) - np.interp(t0, wave["time"], wave["v(xcore.vctrl)"])
    shrinks = run.preset or abs(run.errors[5]) < abs(run.errors[0])  # a frequency step may first grow
    if np.sign(dv) != np.sign(run.errors[0]) or not shrinks:
        raise BenchError(f"run {run.name}: the first correction has the wrong sign (start {run.errors[0] * 1e9:.3f} ns, "
                         f"vctrl moved {dv * 1e3:.1f} mV over {correction_span(run)})")
    return counts.size, dv


def main(argv):
    mode = os.environ.get("JAMPLL_MODE") or (argv[1] if len(argv) > 1 else "")
    if mode not in ("loop", "cost", "swaps", "model"):
        print(__doc__)
        return 2
    vdd = float(env("SIGNOFF_VDD"))
    workdir = Path(env("SIGNOFF_DIR"))
    start = time.time()
    if mode == "model":
        sys.path.insert(0, str(ROOT))
        import model.bench
        return model.bench.main(workdir)
    model, params, model_band = (load_model() if mode == "loop" else None), None, None
    if model:
        fit, loop = model
        t0 = time.time()
        pkg = read_pkg()
        # the loop starts after CLOSE, on a settled ring: its fit leaves out the start-up decks, which the
        # model bench runs for the cold start
        params = fit.fit_corner(workdir / "fit", pkg, log=lambda *a, **k: print(*a, file=sys.stderr),
                                startup=False)
        print(f"model_fit_wall_s = {time.time() - t0:.0f}")
        cold = loop.cold_start(params, pkg, N_RATIO)
        if cold["cal_fail"]:
            raise BenchError(f"the model's cold start ends in CAL_FAIL at N = {N_RATIO} (pick counts {cold.get('pick_counts')})")
        model_band = cold["band"]
        print(f"model: the cold start's search picks band {model_band} (pick counts {cold.get('pick_counts')})")
    # the fit has run the ring deck in this bench's own folder: its curve serves the start as well
    fit_ring = workdir / "fit" / "ring" / "ring.log"
    band, v_lock, slope, f_mid = choose(workdir, vdd, model_band,
                                        fit_ring.read_text() if model and fit_ring.exists() else None)
    v_preset = vdd / 2
    if mode == "cost":
        us = float(os.environ.get("JAMPLL_COST_US", "0.2"))
        cells_file = write_cells(workdir / "cost", [])
        t0 = time.time()
        ngspice(loop_deck(cells_file, band, v_preset, 20e-9, us * 1e-6, t_max_for([]), "cost.raw", True),
                "cost", workdir / "cost")
        seconds = time.time() - t0
        print(f"cost_run_us = {us}")
        print(f"sec_per_us = {seconds / us:.1f}")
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
    # Its run length: the settling time from that start (the model's, else the behavioural settling
    # run's), a quarter again, and the 20 cycles read (and 2 of edge margin).
    settle = None
    if model:
        pre = np.asarray(loop.phase_step(params, N_RATIO, band, v_preset, LEAD_NS * 1e-9, 1000), float)
        t_settle = measure.settle_time(np.arange(pre.size) * T_REF, pre, share=SETTLE_SHARE)
        if t_settle is None:
            raise BenchError("the model does not settle within 1000 cycles from the preset start")
        print(f"settle_us = {t_settle * 1e6:.3f}  (model, preset start)")
    else:
        t0 = time.time()
        settle, t_settle = settle_run(workdir / "settle", band, v_preset, True, vdd, T_SETTLE_MAX)
        print(f"settle_us = {t_settle * 1e6:.3f}  (run settle: behavioural ring and divider, preset start)")
        print(f"settle_wall_s = {time.time() - t0:.0f}")
    t_run = 1.25 * t_settle + (LAST + 2) * T_REF
    whole_s = t_run * 1e6 * SEC_PER_US
    print(f"whole_run_us = {t_run * 1e6:.3f}  (the preset start's run length)")
    print(f"whole_run_estimate_s = {whole_s:.0f}  ({SEC_PER_US} s/us, make loop-cost)")
    if whole_s <= 1800:
        # ---- one run: the whole transistor loop from the preset start
        run = run_loop(workdir / "loop", [], band, v_preset, True, t_run, "loop", vdd)
        form = "whole"
        residual_runs = [run]
    else:
        # ---- two runs: the settling run from the preset start (behavioural ring and divider), and the
        # transistor loop alone, started in lock (band and vctrl of the lock point), the reference
        # stepped 2 ns early, for its settling time (the model's, else a behavioural run's) a quarter
        # again and the 20 cycles read. Neither run reads the other: where the model sets the loop
        # run's length, the two run side by side, each single-threaded ngspice in its own folder.
        if model:
            step_model = np.asarray(loop.phase_step(params, N_RATIO, band, v_lock, LEAD_NS * 1e-9, 1000), float)
            step_settle = measure.settle_time(np.arange(step_model.size) * T_REF, step_model, share=SETTLE_SHARE)
            if step_settle is None:
                raise BenchError("the model does not settle within 1000 cycles from the phase step")
            print(f"step_settle_us = {step_settle * 1e6:.3f}  (model, phase step in lock)")
        else:
            _, step_settle = settle_run(workdir / "settle_step", band, v_lock, False, vdd, 2.5e-6)
            print(f"step_settle_us = {step_settle * 1e6:.3f}  (run settle_step: behavioural ring and divider, in lock)")
        t_loop = 1.25 * step_settle + (LAST + 2) * T_REF
        t0 = time.time()
        with ThreadPoolExecutor(max_workers=2) as pool:
            settling = (pool.submit(settle_run, workdir / "settle", band, v_preset, True, vdd, t_run, timed=False)
                        if settle is None else None)
            looping = pool.submit(run_loop, workdir / "loop", [], band, v_lock, False, t_loop, "loop", vdd)
        # a run that failed raises here, once both have ended
        run = looping.result()
        if settling is not None:
            settle, t_beh = settling.result()
            print("note: run settle " + (f"settles to {SETTLE_SHARE * 100:g} % of its start in {t_beh * 1e6:.3f} us"
                                      if t_beh is not None else f"has 20-cycle windows above {SETTLE_SHARE * 100:g} % of its start to its end"))
            print(f"settle_wall_s = {settle.wall:.0f}  (side by side with run loop)")
        print(f"two_run_wall_s = {time.time() - t0:.0f}")
        form = "two-run"
        residual_runs = [settle, run]
    if settle is not None:
        print(f"settle_run_us = {(settle.t_stop - settle.t_ref1) * 1e6:.3f}  (run settle)")
        print(f"settle_vctrl_start_v = {settle.vctrl_close:.4f}  (run settle, at its pre-run's first compared edge)")
        print(f"settle_start_error_ns = {settle.errors[0] * 1e9:.4f}  (run settle)")
        print(f"residual_settle_pct = {measure.residual_pct(settle.errors, LAST):.4f}  (run settle)")
    cycles, dv = check_count_and_sign(run, vdd)
    t1 = run.times[-1]
    t0 = t1 - LAST * T_REF
    wave = run.wave
    power = measure.mean_power(wave["time"], [(vdd, wave["i(vdda)"]), (vdd, wave["i(vddd)"])], t0, t1)
    spur = measure.spur_dbc(wave["time"], wave["v(clk_out)"], F_TARGET_GHZ * 1e9, F_REF, t0, t1)
    res_loop = measure.residual_pct(run.errors, LAST)
    print(f"note: the {form} form")
    print(f"loop_vctrl_start_v = {run.vctrl_close:.4f}  (run loop)")
    print(f"loop_start_error_ns = {run.errors[0] * 1e9:.4f}  (run loop)")
    print(f"loop_count = {N_RATIO} in each of {cycles} divided periods  (run loop)")
    print(f"loop_first_correction_mv = {dv * 1e3:.2f}  (run loop, vctrl over {correction_span(run)})")
    print(f"residual_loop_pct = {res_loop:.4f}  (run loop)")
    residual = max(measure.residual_pct(r.errors, LAST) for r in residual_runs)
    print(f"residual_pct = {residual:.4f}  (the larger of runs {' and '.join(r.name for r in residual_runs)})")
    print(f"power_mw = {power * 1e3:.3f}  (run loop, last 20 cycles)")
    print(f"spur_dbc = {spur:.2f}  (run loop, last 20 cycles)")
    print(f"run_us = {(run.t_stop - run.t_ref1) * 1e6:.3f}  (run loop, after the first compared edge)")
    print(f"loop_wall_s = {run.wall:.0f}")
    if model:
        ref = np.asarray(loop.phase_step(params, N_RATIO, band, run.vctrl_close, float(run.errors[0]),
                                         run.errors.size), float)
        np.savetxt(workdir / "loop" / "model_step.txt", np.c_[run.times, ref[: run.times.size]],
                   header="t_ref_s phase_error_s of the model from the loop run's start, generated by benches/pll.py")
        print(f"step_error_pct = {measure.step_error_pct(ref, run.errors):.3f}  (model against run loop)")
    print(f"bench_wall_s = {time.time() - start:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BenchError, measure.MeasureError) as error:
        print(f"pll.py: {error}", file=sys.stderr)
        sys.exit(1)
