#!/usr/bin/env python3
"""ringnoise: the noise of the ring's starving current at the ring's 1.2 GHz point, at one corner.

Run by signoff as a command bench (cells pll_bias and pll_ring; SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
SIGNOFF_VDD and SIGNOFF_CORNER set). Three ngspice runs, each in its own folder under $SIGNOFF_DIR:
  1. search  ring fed by pll_bias, every band at vctrl = vdd/2, then the picked band across the window:
             the band that the controller's search would pick for 1.2 GHz (frequency at vdd/2 nearest) and the
             vctrl at which it gives 1.2 GHz (straight lines between the points).
  2. point   the ring at that band and vctrl: frequency and the mean of its rail vtop.
  3. noise   pll_bias and the ring's band bank (pll_ring_bank, the block's own starving-current subcircuit)
             with vtop held at that mean by a source; .noise of the current in that source (a 1 ohm
             current-controlled voltage source reads it) from 1 kHz to 100 MHz.
Prints (noise of the starving current I relative to its DC value, S_I / I^2, in dB re 1/Hz):
  sii_10khz_db, sii_1mhz_db, i_starve_ua, f_point_ghz, and notes with the plain S_I / I^2 values.
Every failed simulation, missing line or unparsed number ends the run with exit 1.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
F_TARGET_GHZ = 1.2
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
NOISE_POINTS_HZ = (1e4, 1e6)


class NoiseBenchError(RuntimeError):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise NoiseBenchError(f"{name} is not set: run this through signoff (signoff sim ... ringnoise)")
    return value


def ngspice(deck, name, workdir, minutes=15):
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    (workdir / f"{name}.sp").write_text(deck)
    log = workdir / f"{name}.log"
    with open(log, "w") as out:
        try:
            code = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir, stdout=out, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=minutes * 60).returncode
        except subprocess.TimeoutExpired:
            raise NoiseBenchError(f"{name}: ngspice ran past {minutes} minutes") from None
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.search(r"\berror\b|fatal|aborted|singular matrix|timestep too small", line, re.I)
           and "no error" not in line.lower()]
    if code != 0 or bad:
        raise NoiseBenchError(f"{name}: ngspice failed (exit {code}); see {log}: {bad[:3]}")
    return text


def data_lines(text, tag, fields):
    """Values of 'TAG k1 v1 k2 v2 ...' lines, as a list of dicts of floats; the keys must be exactly fields."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != 1 + 2 * len(fields) or words[1::2] != list(fields):
            raise NoiseBenchError(f"unparsed {tag} line: {line.strip()!r}")
        try:
            rows.append(dict(zip(fields, (float(w) for w in words[2::2]))))
        except ValueError:
            raise NoiseBenchError(f"unparsed {tag} line: {line.strip()!r}") from None
    if not rows:
        raise NoiseBenchError(f"no '{tag}' line in the log")
    return rows


def pick_band(at_mid, target=F_TARGET_GHZ):
    """The band whose frequency at vdd/2 is nearest the target (ties to the lower band); at_mid: {band: f}."""
    if not at_mid:
        raise NoiseBenchError("no band measured at vdd/2")
    return min(sorted(at_mid), key=lambda b: abs(at_mid[b] - target))


def crossing(curve, target=F_TARGET_GHZ):
    """vctrl where a rising curve [(v, f)] reaches target, by straight lines between points; None if never."""
    pts = sorted(curve)
    for (v0, f0), (v1, f1) in zip(pts, pts[1:]):
        if f1 <= f0:
            raise NoiseBenchError(f"frequency does not rise from {v0} to {v1} V")
        if f0 <= target <= f1:
            return v0 + (target - f0) * (v1 - v0) / (f1 - f0)
    return None


def read_spectrum(path):
    """(freqs, values) of a two-column wrdata file."""
    freqs, vals = [], []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise NoiseBenchError(f"unparsed spectrum line in {path}: {line.strip()!r}")
        try:
            f, v = float(words[0]), float(words[1])
        except ValueError:
            raise NoiseBenchError(f"unparsed spectrum line in {path}: {line.strip()!r}") from None
        freqs.append(f)
        vals.append(v)
    if len(freqs) < 2:
        raise NoiseBenchError(f"{path} holds no spectrum")
    return freqs, vals


def relative_noise(freqs, onoise, i_dc, f):
    """S_I / I^2 (1/Hz) at frequency f from the output noise density onoise (A/sqrt(Hz) through the 1 ohm
    sense), by straight lines in log-log between the two points around f."""
    if i_dc == 0 or not math.isfinite(i_dc):
        raise NoiseBenchError(f"DC current {i_dc} A")
    for (f0, n0), (f1, n1) in zip(zip(freqs, onoise), list(zip(freqs, onoise))[1:]):
        if f0 <= f <= f1:
            if n0 <= 0 or n1 <= 0 or not (math.isfinite(n0) and math.isfinite(n1)):
                raise NoiseBenchError(f"noise density {n0}, {n1} at {f0}..{f1} Hz")
            if f1 == f0:
                n = n0
            else:
                t = (math.log(f) - math.log(f0)) / (math.log(f1) - math.log(f0))
                n = math.exp(math.log(n0) + t * (math.log(n1) - math.log(n0)))
            return (n / i_dc) ** 2
    raise NoiseBenchError(f"{f} Hz lies outside the spectrum ({freqs[0]} .. {freqs[-1]} Hz)")


COMMON = """vdda vdda 0 {{vdd}}
vb0 b0 0 {b0}
vb1 b1 0 {b1}
vb2 b2 0 {b2}
vbyp byp 0 0
vddb vddb 0 {{vdd}}
xbias vddb 0 vddb vddb ib vddb vddb pll_bias
"""

RING = """ven en 0 pulse(0 {{vdd}} 0.2n 60p 60p 1 2)
vvc vctrl 0 {vc}
xr vdda 0 en vctrl b0 b1 b2 ib ck ph1 ph2 byp pll_ring
cck ck 0 15f
cph1 ph1 0 5f
cph2 ph2 0 5f
.options method=trap
"""


def head(title):
    return "\n".join([f"* {title} at {env('SIGNOFF_CORNER')}", f".include {env('SIGNOFF_HEADER')}",
                      f".include {env('SIGNOFF_NETLIST')}", ""])


def bits(band, vdd):
    return {f"b{i}": ((band >> i) & 1) * vdd for i in range(3)}


def tran_deck(title, band, vctrls, vdd, settle_ns=8.0, stop_ns=26.0):
    """Ring at one band over a list of vctrl values: 'point' lines with f (5 periods of ck) and vtop's mean."""
    lines = [head(title), COMMON.format(**bits(band, vdd)), RING.format(vc=vctrls[0]), ".control", "set num_threads=1",
             "let vh = " + f"{vdd / 2:.6f}"]
    for vc in vctrls:
        lines += [f"alter vvc dc = {vc:.6f}", f"tran 7p {stop_ns}n 0 7p",
                  f"meas tran r1 when v(ck)=$&vh rise=1 td={settle_ns}n",
                  f"meas tran r6 when v(ck)=$&vh rise=6 td={settle_ns}n",
                  "meas tran vt avg v(xr.vtop) from=r1 to=r6",
                  "let fq = 5/(r6 - r1)/1e9",
                  f"echo point band {band} vctrl {vc:.6f} f_ghz $&fq vtop_v $&vt",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def noise_deck(band, vctrl, vtop, vdd):
    return "\n".join([head("ringnoise: starving current"), COMMON.format(**bits(band, vdd)),
                      f"vvc vctrl 0 dc {vctrl:.6f} ac 1",
                      "xbank vdda 0 vctrl b0 b1 b2 ib byp vtop pll_ring_bank",
                      f"vt vtop 0 dc {vtop:.6f}",
                      "* the held rail's current, read as a voltage through 1 ohm (noiseless)",
                      "hsense nout 0 vt 1",
                      ".control", "set num_threads=1", "op", "let idc = i(vt)", "echo dc i_a $&idc",
                      "noise v(nout) vvc dec 10 1k 100meg", "setplot noise1",
                      "wrdata spectrum.txt onoise_spectrum", ".endc", ".end", ""])


def main():
    work = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    # 1. search: every band at vdd/2, then the picked band across the window
    at_mid = {}
    for band in range(8):
        text = ngspice(tran_deck("ringnoise: search", band, [vdd / 2], vdd), f"mid{band}", work / "search")
        at_mid[band] = data_lines(text, "point", ["band", "vctrl", "f_ghz", "vtop_v"])[0]["f_ghz"]
    band = pick_band(at_mid)
    grid = [0.45, 0.55, 0.675, 0.9, 1.125, vdd - 0.55, vdd - 0.45]
    text = ngspice(tran_deck("ringnoise: band curve", band, grid, vdd), "curve", work / "search")
    curve = [(r["vctrl"], r["f_ghz"]) for r in data_lines(text, "point", ["band", "vctrl", "f_ghz", "vtop_v"])]
    vctrl = crossing(curve)
    if vctrl is None:
        raise NoiseBenchError(f"band {band} does not reach {F_TARGET_GHZ} GHz inside the window: {curve}")
    # 2. the point itself
    text = ngspice(tran_deck("ringnoise: point", band, [vctrl], vdd), "point", work / "point")
    point = data_lines(text, "point", ["band", "vctrl", "f_ghz", "vtop_v"])[0]
    # 3. noise of the bank's current with vtop held at its running mean
    text = ngspice(noise_deck(band, vctrl, point["vtop_v"], vdd), "noise", work / "noise")
    i_dc = data_lines(text, "dc", ["i_a"])[0]["i_a"]
    freqs, onoise = read_spectrum(work / "noise" / "spectrum.txt")
    sii = {f: relative_noise(freqs, onoise, i_dc, f) for f in NOISE_POINTS_HZ}
    print(f"note point band {band} vctrl {vctrl:.4f} V f {point['f_ghz']:.4f} GHz vtop {point['vtop_v']:.4f} V")
    print(f"note S_I/I^2 {sii[1e4]:.3e} /Hz at 10 kHz, {sii[1e6]:.3e} /Hz at 1 MHz (schematic, vtop held at its mean)")
    print(f"f_point_ghz = {point['f_ghz']:.5g}")
    print(f"i_starve_ua = {i_dc * 1e6:.5g}")
    print(f"sii_10khz_db = {10 * math.log10(sii[1e4]):.4g}")
    print(f"sii_1mhz_db = {10 * math.log10(sii[1e6]):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except NoiseBenchError as err:
        print(f"ringnoise.py: {err}", file=sys.stderr)
        sys.exit(1)
