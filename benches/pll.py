#!/usr/bin/env python3
"""jampll loop bench: the whole loop in ngspice at one corner.

    pll.py loop     ring deck at the corner -> band and vctrl for 1.2 GHz -> settling run with the
                    behavioural ring and divider fitted to that deck (the specification's settling
                    model) -> the whole transistor deck, started with the reference 2 ns early.
                    Prints residual_pct, power_mw and spur_dbc (both over the last 20 reference
                    cycles, the settled part), the run's length and wall time.
    pll.py cost     the same deck for JAMPLL_COST_US (default 0.2) us of the whole loop: sec_per_us.
    pll.py swaps    the lock re-run after each block is swapped from behavioural to transistors.
    pll.py settle   the ring deck and the settling run only (the first of the two-run form).
    pll.py div      the ring deck, then the divider's deck at eight frequencies from the ring's lowest
                    (band 0, vctrl 0) to 1.15 x its highest (band 7, vdd): count_errors, f_max_ghz.
    pll.py model    the sampled model fitted at the corner (model/bench.py): cold_start_us, bw_min_mhz,
                    bw_max_mhz, pm_min_deg, cal_fail_count.
    JAMPLL_MODE, where set, takes the place of the mode word (so that make can choose it through signoff sim).

It runs under signoff as a command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD,
SIGNOFF_CORNER set), or by `make loop`, `make loop-cost` and `make swaps`, which call signoff sim.
Every simulation that fails, and every figure that cannot be formed, ends the run with exit 1.
"""

import math
import os
import re
import subprocess
import sys
import time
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


def divider_range(workdir):
    """The div command bench: the ring deck at the corner gives band 0 at vctrl 0 (f_bot) and band 7 at
    vdd (f_top); the divider's own deck then counts at eight input frequencies from f_bot to 1.15 x f_top."""
    log = ring_log(workdir / "ring")
    f_bot, f_top = figure(log, "f_bot_ghz"), figure(log, "f_top_ghz")
    # eight points from f_bot to 1.15 f_top, rounded outward to 10 MHz (round numbers also keep the
    # deck's source breakpoints apart)
    lo, hi = math.floor(f_bot * 100) / 100, math.ceil(1.15 * f_top * 100) / 100
    points = [round(lo + (hi - lo) * k / 7, 2) for k in range(8)]
    points[-1] = hi
    body = deck_body(ROOT / "benches/div.sp")
    block = re.search(r"let flist = vector\(8\)\n(?:let flist\[\d\] = \S+\n){8}", body)
    if not block:
        raise BenchError("benches/div.sp has no block of eight 'let flist[k] = ...' lines to set")
    lines = "let flist = vector(8)\n" + "".join(f"let flist[{k}] = {f * 1e9:.6e}\n" for k, f in enumerate(points))
    body = body.replace(block.group(0), lines)
    cells_file = workdir / "div" / "cells.spice"
    cells_file.parent.mkdir(parents=True, exist_ok=True)
    cells_file.write_text(netlist([]))
    deck = "\n".join([f"* divider over the ring's range at {env('SIGNOFF_CORNER')}",
                      f".include {env('SIGNOFF_HEADER')}", f".include {cells_file}", body])
    log = ngspice(deck, "div", workdir / "div", minutes=30)
    print(f"f_bot_ghz = {f_bot}")
    print(f"f_top_ghz = {f_top}")
    print(f"f_tested_top_ghz = {points[-1]:.4f}")
    print(f"count_errors = {figure(log, 'count_errors'):g}")
    print(f"f_max_ghz = {figure(log, 'f_max_ghz'):g}")
    return 0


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


def loop_deck(cells_file, choice, t_ref1, t_stop, t_max, raw, save_all=False):
    """The whole loop deck: core, lane load, controller levels as sources, reference through 100 ohm."""
    vdd = float(env("SIGNOFF_VDD"))
    band, vctrl = choice
    bits = [(band >> i) & 1 for i in range(3)]
    t_close = t_ref1 - 3e-9 if t_ref1 else 1.0
    c2 = filter_nodes(cells_file)
    lines = [
        f"* jampll whole loop at {env('SIGNOFF_CORNER')}: band {band}, vctrl {vctrl:.4f} V, N = {N_RATIO}",
        f".include {env('SIGNOFF_HEADER')}",
        f".include {cells_file}",
        f".include {ROOT / 'circuits/jampll_core.spice'}",
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vdd}",
        "* reference: real edges through a 100 ohm source impedance; its first rising edge at t_ref1",
        f"vref refsrc 0 pulse(0 {{vdd}} {t_ref1:.6e} 100p 100p {T_REF / 2 - 100e-12:.6e} {T_REF:.6e})" if t_ref1
        else "vref refsrc 0 0",
        "rref refsrc ref_clk 100",
        "xcore vdda vddd 0 ref_clk clk_out div bias_en ring_en byp b0 b1 b2 p0 p1 hold preset pfd_rst div_rstn"
        " gate_en vlo vhi jampll_core",
        "cload clk_out 0 100f",
        "* the controller's levels in this run (its logic is static here): CLOSE releases hold and pfd_rst",
        "vbias_en bias_en 0 {vdd}",
        f"vring_en ring_en 0 pwl(0 0 {T_RING_ON:.3e} 0 {T_RING_ON + 100e-12:.3e} {{vdd}})",
        "vbyp byp 0 0",
        *[f"vb{i} b{i} 0 {vdd * bit}" for i, bit in enumerate(bits)],
        "vp0 p0 0 0",
        "vp1 p1 0 {vdd}",
        f"vhold hold 0 pwl(0 {{vdd}} {t_close:.6e} {{vdd}} {t_close + 100e-12:.6e} 0)",
        f"vpfdrst pfd_rst 0 pwl(0 {{vdd}} {t_close:.6e} {{vdd}} {t_close + 100e-12:.6e} 0)",
        "vpreset preset 0 0",
        f"vdivrst div_rstn 0 pwl(0 0 {T_DIV_RELEASE:.3e} 0 {T_DIV_RELEASE + 100e-12:.3e} {{vdd}})",
        "vgate gate_en 0 {vdd}",
        f".ic v(xcore.vctrl)={vctrl:.5f} v(xcore.vco)={vctrl:.5f} v(xcore.xlf.{c2})={vctrl:.5f}",
        ".options method=trap",
        ".control",
        "save all" if save_all else "save v(ref_clk) v(div) v(xcore.vctrl) v(clk_out) i(vdda) i(vddd)",
        f"tran 1p {t_stop:.6e} 0 {t_max:.4e}",
        f"write {raw}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def first_div_edge(workdir, cells_file, choice, t_max, vdd):
    """Open-loop pre-run (hold and pfd_rst high) up to two divider periods after the release: the time
    of the second divider edge after the release, the first that follows a full count of N."""
    t_stop = T_DIV_RELEASE + 2.2 * N_RATIO / (F_TARGET_GHZ * 1e9)
    ngspice(loop_deck(cells_file, choice, None, t_stop, t_max, "pre.raw"), "pre", workdir)
    wave = measure.read_raw(workdir / "pre.raw")
    edges = measure.rising_edges(wave["time"], wave["v(div)"], vdd / 2)
    edges = edges[edges > T_DIV_RELEASE]
    if edges.size < 2:
        raise BenchError(f"the divider gave {edges.size} rising edges after its release in the pre-run, not 2")
    return float(edges[1])


def run_loop(workdir, behavioural, choice, t_stop_after, name, vdd):
    """One closed-loop run; returns (times, errors, wave, t_ref1, wall seconds)."""
    workdir.mkdir(parents=True, exist_ok=True)
    cells_file = workdir / "cells.spice"
    cells_file.write_text(netlist(behavioural))
    # 50 steps a cycle of the ring where a transistor block sees its clock; where nothing on
    # transistors does (behavioural ring, divider, gate and buffer), 50 ps, since only the detector's
    # pulses and the divided phase then need resolving
    fast = {"pll_ring", "pll_div", "pll_gate", "pll_buf"}
    t_max = 50e-12 if fast <= set(behavioural) else 1 / (50 * F_TARGET_GHZ * 1e9)
    # the first compared div edge is the second one after release (a full count), the ref 2 ns ahead
    t_ref1 = first_div_edge(workdir, cells_file, choice, t_max, vdd) - LEAD_NS * 1e-9
    t_stop = t_ref1 + t_stop_after
    start = time.time()
    ngspice(loop_deck(cells_file, choice, t_ref1, t_stop, t_max, f"{name}.raw"), name, workdir, minutes=90)
    wall = time.time() - start
    wave = measure.read_raw(workdir / f"{name}.raw")
    ref = measure.rising_edges(wave["time"], wave["v(ref_clk)"], vdd / 2)
    div = measure.rising_edges(wave["time"], wave["v(div)"], vdd / 2)
    times, errors = measure.phase_errors(ref, div[div > t_ref1 - T_REF / 2], T_REF)
    return times, errors, wave, t_ref1, wall


def choose(workdir, vdd):
    points = ring_curve(workdir / "ring")
    band, vctrl, slope = measure.pick_band(points, F_TARGET_GHZ, WINDOW[0], vdd - 0.45)
    BEH_PARAMS.update(beh_f0=F_TARGET_GHZ * 1e9, beh_v0=vctrl, beh_kv=slope * 1e9)
    print(f"ring: band {band} gives {F_TARGET_GHZ} GHz at vctrl {vctrl:.4f} V, slope {slope * 1e3:.1f} MHz/V")
    return band, vctrl, slope


def settling_model(workdir, band, vctrl, slope, vdd):
    """The specification's settling run: behavioural ring, divider, gate and buffer fitted to the
    ring deck at this corner; bias, detector, pump and filter on transistors."""
    times, errors, wave, t_ref1, wall = run_loop(workdir / "settle", ["pll_ring", "pll_div", "pll_gate", "pll_buf"],
                                                 (band, vctrl), 2.5e-6, "settle", vdd)
    # settled when every later 20-cycle window stays within the residual's limit (1 % of the start)
    settle = measure.settle_time(times, errors, share=0.01)
    if settle is None:
        raise BenchError("the settling model did not settle within 2.5 us")
    return settle - t_ref1, times, errors


def main(argv):
    mode = os.environ.get("JAMPLL_MODE") or (argv[1] if len(argv) > 1 else "")
    if mode not in ("loop", "cost", "swaps", "settle", "div", "model"):
        print(__doc__)
        return 2
    vdd = float(env("SIGNOFF_VDD"))
    workdir = Path(env("SIGNOFF_DIR"))
    start = time.time()
    if mode == "div":
        return divider_range(workdir)
    if mode == "model":
        sys.path.insert(0, str(ROOT))
        import model.bench
        return model.bench.main(workdir)
    band, vctrl, slope = choose(workdir, vdd)
    if mode == "cost":
        us = float(os.environ.get("JAMPLL_COST_US", "0.2"))
        cells_file = workdir / "cost" / "cells.spice"
        cells_file.parent.mkdir(parents=True, exist_ok=True)
        cells_file.write_text(netlist([]))
        t_max = 1 / (50 * F_TARGET_GHZ * 1e9)
        t0 = time.time()
        ngspice(loop_deck(cells_file, (band, vctrl), 20e-9, us * 1e-6, t_max, "cost.raw"), "cost", workdir / "cost")
        seconds = time.time() - t0
        print(f"cost_run_us = {us}")
        print(f"sec_per_us = {seconds / us:.1f}")
        return 0
    settle, _, _ = settling_model(workdir, band, vctrl, slope, vdd)
    print(f"settle_model_us = {settle * 1e6:.3f}")
    if mode == "settle":
        return 0
    # the transistor loop runs half as long again as the model took to settle, then the 20 cycles read
    run_after = settle * 1.5 + (LAST + 2) * T_REF
    if mode == "swaps":
        order = ["pll_bias", "pll_lf", "pll_cp", "pll_pfd", "pll_gate", "pll_buf", "pll_div", "pll_ring"]
        behavioural = list(order)
        for block in [None] + order:
            if block:
                behavioural.remove(block)
            times, errors, _, _, wall = run_loop(workdir / "swaps", behavioural, (band, vctrl), run_after,
                                                 f"swap_{block or 'none'}", vdd)
            print(f"swap {block or 'none (all behavioural)'}: residual {measure.residual_pct(errors, LAST):.3f} % "
                  f"start {errors[0] * 1e9:.3f} ns wall {wall:.0f} s")
        return 0
    times, errors, wave, t_ref1, wall = run_loop(workdir / "loop", [], (band, vctrl), run_after, "loop", vdd)
    t1 = times[-1]
    t0 = t1 - LAST * T_REF
    power = measure.mean_power(wave["time"], [(vdd, wave["i(vdda)"]), (vdd, wave["i(vddd)"])], t0, t1)
    spur = measure.spur_dbc(wave["time"], wave["v(clk_out)"], F_TARGET_GHZ * 1e9, F_REF, t0, t1)
    with open(workdir / "phase_error.txt", "w") as out:
        out.write("# t_ref_s phase_error_s (div edge minus ref edge), generated by benches/pll.py\n")
        for t, e in zip(times, errors):
            out.write(f"{t:.6e} {e:.6e}\n")
    grid = np.arange(wave["time"][0], wave["time"][-1], 1e-9)
    np.savetxt(workdir / "vctrl.txt", np.c_[grid, np.interp(grid, wave["time"], wave["v(xcore.vctrl)"])],
               header="t_s vctrl_v (the pump's output node), generated by benches/pll.py", fmt="%.6e")
    print(f"band = {band}")
    print(f"vctrl_start_v = {vctrl:.4f}")
    print(f"start_error_ns = {errors[0] * 1e9:.4f}")
    print(f"residual_pct = {measure.residual_pct(errors, LAST):.4f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"run_us = {(wave['time'][-1]) * 1e6:.3f}")
    print(f"loop_wall_s = {wall:.0f}")
    print(f"bench_wall_s = {time.time() - start:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BenchError, measure.MeasureError) as error:
        print(f"pll.py: {error}", file=sys.stderr)
        sys.exit(1)
