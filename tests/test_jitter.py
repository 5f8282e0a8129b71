"""Tests of the jitter bench's measurement code (benches/jitter.py): known answers, both orders where a
largest is picked, and missing or garbled inputs."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import jitter  # noqa: E402

F = np.logspace(4, 8, 41)


# ---------------------------------------------------------------- integration
def test_flat_density_gives_closed_form_rms():
    s = 1e-12 * np.ones_like(F)
    want = math.sqrt(1e-12 * (25e6 - 1e4)) / (2 * math.pi * 1.2e9)
    assert jitter.integrate_rms_s(F, s) == pytest.approx(want, rel=1e-9)
    # twice the density is sqrt(2) the rms, not 2
    assert jitter.integrate_rms_s(F, 2 * s) == pytest.approx(want * math.sqrt(2), rel=1e-9)


def test_one_over_f2_density_integrates_exactly():
    a = 1e2
    s = a / F ** 2
    want = math.sqrt(a * (1 / 1e4 - 1 / 25e6)) / (2 * math.pi * 1.2e9)
    assert jitter.integrate_rms_s(F, s) == pytest.approx(want, rel=1e-9)


def test_band_limits_are_used():
    s = np.where(F < 1e6, 1e-10, 0.0)
    narrow = jitter.integrate_rms_s(F, s, f_lo=1e4, f_hi=1e5)
    assert narrow == pytest.approx(math.sqrt(1e-10 * 9e4) / (2 * math.pi * 1.2e9), rel=1e-9)


def test_integration_refuses_bad_input():
    s = np.ones_like(F)
    with pytest.raises(jitter.JitterError, match="outside"):
        jitter.integrate_rms_s(F[5:], s[5:])            # grid starts above 10 kHz
    with pytest.raises(jitter.JitterError, match="negative"):
        jitter.integrate_rms_s(F, -s)
    bad = s.copy()
    bad[3] = np.nan
    with pytest.raises(jitter.JitterError, match="non-finite"):
        jitter.integrate_rms_s(F, bad)
    with pytest.raises(jitter.JitterError, match="equal"):
        jitter.integrate_rms_s(F, s[:-1])
    with pytest.raises(jitter.JitterError, match="rising"):
        jitter.integrate_rms_s(F[::-1], s)


# ---------------------------------------------------------------- ISF from kicks
T = 1 / 1.2e9


def synthetic_kicks(steps_s, settle_edges=3, spacing=7):
    """Reference edges k*T; kick i at (i*spacing + 10 + 0.25 + i/len) periods; after it, every later
    edge moves by steps_s[i] (edges earlier for a negative step)."""
    n = len(steps_s)
    kicks = np.array([(10 + i * spacing + 0.25 + i / n) * T for i in range(n)])
    ref = np.arange(0, 10 + n * spacing + 8) * T
    run = ref.copy()
    for t, step in zip(kicks, steps_s):
        run[ref > t + 0.5 * T] += step
    return ref, run, kicks


def test_kick_shifts_known_answer_and_sign():
    steps = [1e-13, -2e-13, 0.0, 5e-14]
    ref, run, kicks = synthetic_kicks(steps)
    dphi, spread = jitter.kick_phase_shifts(ref, run, kicks, T)
    # an edge that comes later (positive step) is a phase lag (negative shift)
    assert np.allclose(dphi, [-2 * math.pi * s / T for s in steps], atol=1e-12)
    assert spread == pytest.approx(0.0, abs=1e-12)


def test_kick_shifts_refuse_bad_runs():
    ref, run, kicks = synthetic_kicks([1e-13, 1e-13])
    with pytest.raises(jitter.JitterError, match="edges"):
        jitter.kick_phase_shifts(ref, run[:-1], kicks, T)
    with pytest.raises(jitter.JitterError, match="not rising"):
        jitter.kick_phase_shifts(ref, run, kicks[::-1], T)
    with pytest.raises(jitter.JitterError, match="missing"):
        jitter.kick_phase_shifts(ref, run, np.array([]), T)
    far = run.copy()
    far[-1] += T / 2
    with pytest.raises(jitter.JitterError, match="quarter"):
        jitter.kick_phase_shifts(ref, far, kicks, T)
    # a kick with no edge in its reading window (the next kick comes too soon)
    with pytest.raises(jitter.JitterError, match="no ck edge"):
        jitter.kick_phase_shifts(ref, run, np.array([kicks[0], kicks[0] + 1.5 * T]), T)


def test_kick_phases():
    ref = np.arange(0, 20) * T
    assert np.allclose(jitter.kick_phases(ref, [3.25 * T, 7.75 * T]), [math.pi / 2, 1.5 * math.pi])
    with pytest.raises(jitter.JitterError, match="outside"):
        jitter.kick_phases(ref, [25 * T])


def test_run_sensitivity_reads_phase_in_the_runs_own_cycle_and_divides_by_signed_charge():
    steps = [-1e-13, 1e-13, -2e-13]                      # edges: earlier, later, earlier
    ref, run, kicks = synthetic_kicks(steps)
    signs = np.array([1.0, -1.0, 1.0])
    theta, h, _ = jitter.run_sensitivity(ref, run, kicks, signs, 2e-16, T)
    dphi = np.array([2 * math.pi * 1e-13 / T, -2 * math.pi * 1e-13 / T, 2 * math.pi * 2e-13 / T])
    assert np.allclose(h, dphi / (signs * 2e-16))
    # the second kick's phase is read from the run's own edges, which the first kick moved 1e-13 s earlier
    assert theta[1] == pytest.approx(2 * math.pi * (kicks[1] - (ref[17] - 1e-13)) / T, rel=1e-9)
    assert theta[1] != pytest.approx(2 * math.pi * (kicks[1] - ref[17]) / T, rel=1e-6)
    with pytest.raises(jitter.JitterError, match="signs"):
        jitter.run_sensitivity(ref, run, kicks, np.array([1.0, 0.5, 1.0]), 2e-16, T)
    with pytest.raises(jitter.JitterError, match="signs"):
        jitter.run_sensitivity(ref, run, kicks, signs[:2], 2e-16, T)


def test_node_isf_odd_part_and_linearity():
    th = 2 * math.pi * np.arange(8) / 8
    true = 1e13 * (0.3 + np.cos(th))
    even = 2e12 * np.ones(8)                                # a quadratic term: +q and -q both see it
    plus = (th, true + even)
    minus = (th + 0.01, true - even)                         # read at slightly other phases
    h, nl = jitter.node_isf(th, plus, minus, (th, true + 2 * even))
    assert np.allclose(h, true, rtol=0.02, atol=2e11)
    assert nl == pytest.approx(100 * 2e12 / np.max(np.abs(true)), rel=0.05)
    with pytest.raises(jitter.JitterError, match="no edge"):
        jitter.node_isf(th, (th, 0 * th), (th, 0 * th), (th, 0 * th))


def test_unkicked_edges_at_zero_charge():
    ref = np.arange(0, 40) * T
    odd, even = 3e-13 * np.sin(np.arange(40)), 4e-15 * np.cos(np.arange(40))   # per unit of charge q, q^2
    run = {s: ref + s * odd + s * s * even for s in (1.0, -1.0, 2.0)}
    got = jitter.unkicked_edges(run[1.0], run[-1.0], run[2.0])
    assert np.allclose(got, ref, rtol=0, atol=1e-21)
    # the runs' odd part against these edges is the runs' own
    assert np.allclose((run[1.0] - got) - (run[-1.0] - got), 2 * odd, rtol=0, atol=1e-21)
    with pytest.raises(jitter.JitterError, match="edges"):
        jitter.unkicked_edges(run[1.0], run[-1.0][:-1], run[2.0])
    with pytest.raises(jitter.JitterError, match="four"):
        jitter.unkicked_edges(ref[:3], ref[:3], ref[:3])


def test_node_isf_on_unkicked_edges_reads_the_quadratic():
    steps = np.full(4, -1e-13)                           # edge step of each kick at +q (one h at every phase)
    quad = np.full(4, 3e-15)                             # its quadratic part: later at every sign
    runs = {}
    for s in (1.0, -1.0, 2.0):
        ref, runs[s], kicks = synthetic_kicks(s * steps + s * s * quad)
    ref_read = jitter.unkicked_edges(runs[1.0], runs[-1.0], runs[2.0])
    signs = np.ones(4)
    per_run = [jitter.run_sensitivity(ref_read, runs[s], kicks, signs, s * 1e-16, T)[:2] for s in (1.0, -1.0, 2.0)]
    theta = jitter.kick_phases(ref_read, kicks)
    h, nl = jitter.node_isf(theta, *per_run)
    want = -2 * math.pi * steps / T / 1e-16
    assert np.allclose(h, want, rtol=1e-6)
    assert nl == pytest.approx(100 * np.max(2 * math.pi * quad / T / 1e-16) / np.max(np.abs(want)), rel=1e-6)


def test_pfd_span_deck_cuts_the_transfer_and_refuses_a_changed_deck(monkeypatch):
    body = jitter.pfd_span_deck()
    assert "let ph = vector(23)" in body and "while ii < 19" in body and "while ii < 23" in body
    assert "let ph[ii] = (ii - 9) * 0.1" in body and "let ph[22] = -20e-12 / 20e-9" in body
    assert "let ph[31]" not in body and "while ii < 35" not in body
    assert "* ---------- frequency offsets" not in body          # the fit's deck: transfer runs only
    import model.fit as fit
    changed = fit.deck_body(fit.ROOT / "benches/pfd.sp").replace("while ii < 31", "while ii < 33")
    monkeypatch.setattr(fit, "deck_body", lambda path: changed)
    with pytest.raises(jitter.BenchError, match="no longer holds"):
        jitter.pfd_span_deck()


def test_pfd_span_points():
    tref = 20e-9
    err = [p * tref for p in np.r_[np.arange(-9, 10) * 0.1, [5e-4, -5e-4]]]
    jitter.pfd_span_points(err, tref)
    with pytest.raises(jitter.BenchError, match="not"):
        jitter.pfd_span_points(err[1:], tref)
    with pytest.raises(jitter.BenchError, match="whole period"):
        jitter.pfd_span_points(err + [tref], tref)


def test_gamma_stats_of_a_known_isf():
    theta = np.linspace(0, 2 * math.pi, 48, endpoint=False)
    g = 0.1 + 0.8 * np.cos(theta)
    rms, dc = jitter.gamma_stats(theta[::-1], g[::-1])   # any order of the kick phases
    assert dc == pytest.approx(0.1, abs=2e-3)
    assert rms == pytest.approx(math.sqrt(0.1 ** 2 + 0.8 ** 2 / 2), rel=5e-3)


# ---------------------------------------------------------------- cyclostationary weighting
def test_device_psd_constant_isf_and_noise():
    j = 8
    h = {"x0": np.full(j, 2e13)}
    st = {"x0": np.full((j, F.size), 4e-24)}
    sf = {"x0": np.zeros((j, F.size))}
    s = jitter.device_phase_psd(F, h, st, sf, {"x0": 1.0})
    assert np.allclose(s, (2e13) ** 2 * 4e-24 / (2 * math.pi * F) ** 2)


def test_device_psd_flicker_needs_dc_of_isf():
    j = 24
    theta = 2 * math.pi * np.arange(j) / j
    h = {"x0": 1e13 * np.cos(theta)}            # no dc: flicker does not convert
    fl = np.tile(1e-20 / F, (j, 1))
    s = jitter.device_phase_psd(F, h, {"x0": fl}, {"x0": fl}, {"x0": 1.0})
    assert np.max(s) < 1e-12 * np.max(1e26 * 1e-20 / F / (2 * math.pi * F) ** 2)
    # white noise of the same level folds through the whole rms (1/2 of the square of the amplitude)
    w = np.full((j, F.size), 1e-24)
    s = jitter.device_phase_psd(F, h, {"x0": w}, {"x0": 0 * w}, {"x0": 1.0})
    assert np.allclose(s, 0.5 * 1e26 * 1e-24 / (2 * math.pi * F) ** 2)


def test_device_psd_two_held_ends_cancel_when_equal():
    j = 4
    h = {"x0": np.full(j, 3e13), "vtop": np.full(j, 3e13)}
    st = {m: np.full((j, F.size), 1e-24) for m in h}
    sf = {m: np.zeros((j, F.size)) for m in h}
    s = jitter.device_phase_psd(F, h, st, sf, {"x0": 1.0, "vtop": -1.0})
    assert np.max(s) == pytest.approx(0.0, abs=1e-30)
    s = jitter.device_phase_psd(F, h, st, sf, {"x0": 1.0, "vtop": 1.0})
    assert np.allclose(s, (6e13) ** 2 * 1e-24 / (2 * math.pi * F) ** 2)
    with pytest.raises(jitter.JitterError, match="match"):
        jitter.device_phase_psd(F, h, {m: v[:, :-1] for m, v in st.items()}, sf, {"x0": 1.0, "vtop": -1.0})


def test_shaping_with_known_gain():
    s = np.ones(3)
    g = np.array([1.0, 3.0, 1j])
    assert np.allclose(jitter.shaped(s, g, "vco"), [1 / 4, 1 / 16, 1 / 2])
    assert np.allclose(jitter.shaped(s, g, "ref"), [1 / 4, 9 / 16, 1 / 2])
    with pytest.raises(jitter.JitterError):
        jitter.shaped(s, g[:2], "vco")
    with pytest.raises(jitter.JitterError):
        jitter.shaped(s, g, "loop")


def test_white_edge_psd_integrates_back_to_sigma():
    sigma = 0.3e-12
    s = jitter.white_edge_psd(sigma, 50e6)
    assert math.sqrt(s * 25e6) == pytest.approx(2 * math.pi * 50e6 * sigma, rel=1e-12)
    # the same edge jitter on a flat density to f/2, read as time jitter, is sigma
    f = np.logspace(0, math.log10(25e6), 50)
    assert jitter.integrate_rms_s(f, np.full(f.size, s), f0=50e6, f_lo=1, f_hi=25e6) == pytest.approx(sigma, rel=1e-6)
    assert jitter.edge_sigma_s(27, 4) == pytest.approx(2 * jitter.edge_sigma_s(27, 1), rel=1e-12)


def test_pump_average():
    st, sf = np.array([3.0, 3.0]), np.array([2.0, 0.0])
    assert np.allclose(jitter.pump_average(st, sf, 0.1, True), [0.01 * 2 + 0.1 * 1, 0.1 * 3])
    assert np.allclose(jitter.pump_average(st, sf, 0.1, False), [2.7, 2.7])
    with pytest.raises(jitter.JitterError):
        jitter.pump_average(st, sf, 1.5, True)


def test_shares_and_dominant_in_both_orders():
    a = {"ring": 3e-12, "bias": 4e-12}
    b = {"bias": 4e-12, "ring": 3e-12}
    for d in (a, b):
        shares, total = jitter.shares_pct(d)
        assert total == pytest.approx(5e-12)
        assert shares["ring"] == pytest.approx(36.0) and shares["bias"] == pytest.approx(64.0)
        assert jitter.dominant(d) == "bias"
    assert jitter.dominant({"ring": 5e-12, "bias": 4e-12}) == "ring"
    assert jitter.dominant({"bias": 4e-12, "ring": 5e-12}) == "ring"
    with pytest.raises(jitter.JitterError):
        jitter.shares_pct({})
    with pytest.raises(jitter.JitterError):
        jitter.shares_pct({"ring": 0.0})


# ---------------------------------------------------------------- noise files and netlists
def test_noise_contributions_reads_devices_and_flicker():
    f = np.array([1e4, 1e5])
    vec = {"frequency": f, "onoise_spectrum": np.array([3.0, 2.0]), "inoise_spectrum": np.ones(2),
           "onoise.m.xr.xp0.msky130_fd_pr__pfet_01v8_lvt": np.array([2.0, 1.0]),
           "onoise.m.xr.xp0.msky130_fd_pr__pfet_01v8_lvt.1overf": np.array([1.5, 0.5]),
           "onoise.m.xr.xp0.msky130_fd_pr__pfet_01v8_lvt.id": np.array([1.3, 0.9]),
           "onoise_r.xlf.xr2.x0.r1": np.array([1.0, 1.0]),
           "onoise_r.xlf.xr2.x0.r1_thermal": np.array([1.0, 1.0]),
           "onoise_r.xlf.xr2.x0.r1_1overf": np.array([0.0, 0.0])}
    fo, c = jitter.noise_contributions(vec)
    assert np.allclose(fo, f)
    assert sorted(c) == ["m.xr.xp0.msky130_fd_pr__pfet_01v8_lvt", "r.xlf.xr2.x0.r1"]
    st, sf = c["m.xr.xp0.msky130_fd_pr__pfet_01v8_lvt"]
    assert np.allclose(st, [4.0, 1.0]) and np.allclose(sf, [2.25, 0.25])   # densities are squared
    with pytest.raises(jitter.JitterError, match="frequency"):
        jitter.noise_contributions({k: v for k, v in vec.items() if k != "frequency"})
    with pytest.raises(jitter.JitterError, match="noise1"):
        jitter.noise_contributions({"frequency": f, "v(a)": f})
    with pytest.raises(jitter.JitterError, match="no device"):
        jitter.noise_contributions({"frequency": f, "onoise_spectrum": f})


RING = """.subckt pll_ring vdda vss en vctrl b0 b1 b2 ib ck ph1 ph2 byp
xmst0 vtop vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.7 $ starver
xmps vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=13.5 l=0.7
xp0 x0 x2 vtop vtop sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xn0 x0 x2 s0 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.3
xne0 s0 en vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
xra0p a0 x0 vtop vtop sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xrb0n b0o a0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15
xrf nd ngf vss sky130_fd_pr__res_high_po_0p35 l=450
x1 x1 x0 vtop vtop sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
x2 x2 x1 vtop vtop sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
.ends pll_ring
"""


def ring_of(text):
    import pll
    return jitter.Ring(pll.subckts(text))


def test_classify_and_signs():
    ring = ring_of(RING)
    assert ring.elements["xp0"].nodes == ("x0", "x2", "vtop", "vtop")
    assert ring.elements["xmst0"].model == "sky130_fd_pr__pfet_01v8_lvt" and ring.elements["xrf"].kind == "res"
    name = "m.xr.{}.msky130_fd_pr__pfet_01v8_lvt"
    assert jitter.classify(name.format("xp0"), ring) == "ring"
    assert jitter.classify(name.format("xne0"), ring) == "ring"      # series switch below a stage
    assert jitter.classify(name.format("xra0p"), ring) == "ring"     # restorer input on a ring node
    assert jitter.classify(name.format("x1"), ring) == "ring"        # an instance named like a ring node
    assert jitter.classify(name.format("xmst0"), ring) == "starve"
    assert jitter.classify(name.format("xrb0n"), ring) == "starve"   # restorer's second stage: no held node
    assert jitter.classify("r.xr.xrf.x0.r1", ring) == "starve"
    assert jitter.classify("m.xbias.xm1.msky130_fd_pr__nfet_01v8", ring) == "bias"
    assert jitter.classify("rb0", ring) == "bench"
    with pytest.raises(jitter.JitterError):
        jitter.classify("m.xcp.xm1.msky130_fd_pr__nfet_01v8", ring)
    with pytest.raises(jitter.JitterError):
        jitter.classify(name.format("xgone"), ring)
    with pytest.raises(jitter.JitterError, match="garbled"):
        jitter.classify("m.xr..msky130_fd_pr__nfet_01v8", ring)
    assert jitter.regroup("starve", ["x0"]) == "ring"
    assert jitter.regroup("starve", ["vtop"]) == "starve" and jitter.regroup("starve", ["x0", "vtop"]) == "starve"
    assert jitter.regroup("bias", ["x0"]) == "bias"
    assert jitter.held_signs(name.format("xp0"), ring, ["x0", "vtop"]) == {"x0": 1.0, "vtop": -1.0}
    # drain and source written in the other order (as an extraction may): the rail end still gets -1
    swapped = ring_of(RING.replace("xp0 x0 x2 vtop vtop", "xp0 vtop x2 x0 vtop"))
    assert jitter.held_signs(name.format("xp0"), swapped, ["x0", "vtop"]) == {"x0": 1.0, "vtop": -1.0}
    # two held ends, neither the rail: the source end gets -1, in both orders
    assert jitter.held_signs(name.format("xn0"), ring, ["x0", "s0"]) == {"x0": 1.0, "s0": -1.0}
    flipped = ring_of(RING.replace("xn0 x0 x2 s0 vss", "xn0 s0 x2 x0 vss"))
    assert jitter.held_signs(name.format("xn0"), flipped, ["x0", "s0"]) == {"x0": -1.0, "s0": 1.0}
    assert jitter.held_signs(name.format("xn0"), ring, ["x0"]) == {"x0": 1.0}
    assert jitter.held_signs(name.format("xmst0"), ring, ["vtop"]) == {"vtop": 1.0}
    assert jitter.held_signs("m.xbias.xm1.msky130_fd_pr__nfet_01v8", ring, ["vtop"]) == {"vtop": 1.0}


def test_ring_probe_adds_ports_and_refuses_unknown_nodes():
    text = jitter.ring_probe(RING, ("x0", "x1", "x2", "vtop"))
    first = text.splitlines()[0].split()
    assert first[:2] == [".subckt", "pll_ring_probe"] and first[-4:] == ["x0", "x1", "x2", "vtop"]
    assert text.rstrip().endswith(".ends pll_ring_probe")
    assert "xmst0 vtop vbp" in text
    with pytest.raises(jitter.BenchError, match="no node x3"):
        jitter.ring_probe(RING, ("x0", "x3"))
    with pytest.raises(jitter.BenchError, match="port already"):
        jitter.ring_probe(RING, ("x0", "vctrl"))
    with pytest.raises(jitter.BenchError, match="no pll_ring"):
        jitter.ring_probe(RING.replace("pll_ring", "pll_other"), ("x0",))
    # a net that only an instance's NAME spells (X0 of an extraction) is not a node
    renamed = RING.replace(" x0 ", " n7 ").replace("xp0 ", "x0 ")
    with pytest.raises(jitter.BenchError, match="no node x0"):
        jitter.ring_probe(renamed, ("x0",))


def test_kick_schedule_steps_each_node_through_the_cycle():
    times, nodes, signs = jitter.kick_schedule(T, 15e-9)
    per = jitter.KICKS_PER_NODE
    assert len(times) == 4 * per and nodes[:4] == ["x0", "x1", "x2", "vtop"]
    assert list(signs[:9]) == [1, 1, 1, 1, -1, -1, -1, -1, 1]
    assert "1.5e-08 1" not in jitter.kick_pwl(times[:1], [-1.0]) and " -1 " in jitter.kick_pwl(times[:1], [-1.0])
    ref = 15e-9 - 0.3 * T + np.arange(0, 600) * T          # a ck edge just before the first kick
    ph = jitter.kick_phases(ref, times[0::4]) / (2 * math.pi)
    steps = np.diff(ph) % 1
    assert np.allclose(steps, 1 / per, atol=1e-9)


def test_plot_refuses_missing_or_garbled_spectra(tmp_path):
    with pytest.raises(jitter.JitterError, match="missing"):
        jitter.plot(tmp_path, tmp_path / "out.png", "x")
    (tmp_path / "spectra.txt").write_text("# f_hz ring total open_vco\n1e4 1 2\n")
    with pytest.raises(jitter.JitterError, match="columns"):
        jitter.plot(tmp_path, tmp_path / "out.png", "x")
    (tmp_path / "spectra.txt").write_text("# f_hz ring total open_vco\n1e4 1 2 3\n1e5 1 2 3\n")
    jitter.plot(tmp_path, tmp_path / "out.png", "x")
    assert (tmp_path / "out.png").stat().st_size > 1000


BANK = """.subckt pll_ring_bank vdda vss vctrl b0 ib vrail
xmka vrail ngp ska vdda sky130_fd_pr__pfet_01v8 w=6 l=2 m=20
xrk ska vdda vss sky130_fd_pr__res_high_po_0p35 l=10
xsu0 vrail b0 d0 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15
xmu0 d0 ngp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2
.ends pll_ring_bank
.subckt pll_ring vdda vss en vctrl b0 b1 b2 ib ck ph1 ph2 byp
xbank vdda vss vctrl b0 ib vtop pll_ring_bank $ starving current
xp0 x0 x2 vtop vtop sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xn0 x0 x2 s0 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.3
x1 x1 x0 vtop vtop sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
x2 x2 x1 vtop vtop sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
.ends pll_ring
"""


def test_starvers_flat_and_nested():
    assert ring_of(RING).starvers() == [("xmst0", "sky130_fd_pr__pfet_01v8_lvt")]   # not the stages' or restorer's
    nested = ring_of(BANK)
    assert sorted(nested.starvers()) == [("xbank.xmka", "sky130_fd_pr__pfet_01v8"),
                                         ("xbank.xsu0", "sky130_fd_pr__pfet_01v8")]
    # the bank's inner nets are named as an extraction names them; its port vrail is the ring's vtop
    assert nested.elements["xbank.xmu0"].nodes == ("xbank_d0", "xbank_ngp", "vdda", "vdda")
    assert nested.elements["xbank.xmka"].nodes[0] == "vtop"
    assert jitter.classify("m.xr.xbank.xmka.msky130_fd_pr__pfet_01v8", nested) == "starve"
    assert jitter.classify("r.xr.xbank.xrk.x0.r1", nested) == "starve"            # longest path that is a device
    with pytest.raises(jitter.JitterError):
        jitter.classify("m.xr.xbank.msky130_fd_pr__pfet_01v8", nested)          # the bank itself is no device
    import pll
    with pytest.raises(jitter.JitterError):
        jitter.Ring(pll.subckts(BANK), top="pll_nothing")


def test_plot_refuses_a_garbled_line(tmp_path):
    (tmp_path / "spectra.txt").write_text("# f_hz ring total open_vco\n1e4 1 2 3\n1e5 1 x 3\n")
    with pytest.raises(jitter.JitterError, match="unparsed"):
        jitter.plot(tmp_path, tmp_path / "out.png", "x")
    (tmp_path / "spectra.txt").write_text("# f_hz ring total open_vco\n1e4 1 2 3\n")
    with pytest.raises(jitter.JitterError, match="two rows"):
        jitter.plot(tmp_path, tmp_path / "out.png", "x")


# ---------------------------------------------------------------- the sources at the output
def spectra_inputs(f):
    zeros = np.zeros_like(f)
    return {"ring": zeros, "starve": zeros, "bias": zeros}, zeros, zeros


def test_output_spectra_pump_referred_through_icp_and_n():
    f = np.array([1e4, 1e6, 1e8])
    gain = np.array([1e6, 1.0 + 0j, 1e-6])           # G/(1+G) ~ 1, 1/2, ~ 0
    ring, _, zeros = spectra_inputs(f)
    s_cp = np.full(f.size, 1e-22)                    # A^2/Hz
    out = jitter.output_spectra(f, gain, ring, s_cp, 200e-6, zeros, 300e6, 0.0, 0.0, n=24)
    want = (2 * math.pi / 200e-6) ** 2 * 1e-22 * 24 ** 2
    assert out["pump"][0] == pytest.approx(want, rel=1e-5)
    assert out["pump"][1] == pytest.approx(want / 4, rel=1e-9)
    assert out["pump"][2] < 1e-9 * want
    # half the current (twice the referred noise) and the other ratio: not the same answer
    assert jitter.output_spectra(f, gain, ring, s_cp, 100e-6, zeros, 300e6, 0, 0, n=24)["pump"][1] == \
        pytest.approx(4 * want / 4, rel=1e-9)
    assert jitter.output_spectra(f, gain, ring, s_cp, 200e-6, zeros, 300e6, 0, 0, n=16)["pump"][1] == \
        pytest.approx(want / 4 * (16 / 24) ** 2, rel=1e-9)
    for g in ("ring", "starve", "bias", "filter", "edges"):
        assert np.all(out[g] == 0)


def test_output_spectra_filter_through_kvco_and_vco_shaping():
    f = np.array([1e4, 1e6, 1e8])
    gain = np.array([1e6, 1.0 + 0j, 1e-6])           # 1/(1+G) ~ 0, 1/2, ~ 1
    ring, _, zeros = spectra_inputs(f)
    s_v = np.full(f.size, 1e-16)                      # V^2/Hz
    out = jitter.output_spectra(f, gain, ring, zeros, 200e-6, s_v, 300e6, 0.0, 0.0)
    assert out["filter"][2] == pytest.approx((300e6) ** 2 * 1e-16 / 1e16, rel=1e-5)
    assert out["filter"][1] == pytest.approx((300e6) ** 2 * 1e-16 / 1e12 / 4, rel=1e-9)
    assert out["filter"][0] < 1e-10 * (300e6) ** 2 * 1e-16 / 1e8
    ring2 = dict(ring, starve=np.full(f.size, 8.0))
    out = jitter.output_spectra(f, gain, ring2, zeros, 200e-6, zeros, 300e6, 0.0, 0.0)
    assert out["starve"][1] == pytest.approx(2.0) and out["ring"][1] == 0


def test_output_spectra_edges():
    f = np.array([1e4, 1e6])
    gain = np.array([1e9, 1e9])                       # in band: G/(1+G) = 1
    ring, _, zeros = spectra_inputs(f)
    out = jitter.output_spectra(f, gain, ring, zeros, 1e-4, zeros, 1e8, 0.2e-12, 0.1e-12, n=24)
    want = 24 ** 2 * jitter.white_edge_psd(0.2e-12, 50e6) + jitter.white_edge_psd(0.1e-12, 1.2e9)
    assert np.allclose(out["edges"], want, rtol=1e-8)


def test_output_spectra_refuses_missing_or_garbled_input():
    f = np.array([1e4, 1e6])
    gain = np.array([2.0, 1.0])
    ring, _, zeros = spectra_inputs(f)
    with pytest.raises(jitter.JitterError, match="starve"):
        jitter.output_spectra(f, gain, {"ring": zeros, "bias": zeros}, zeros, 1e-4, zeros, 1e8, 0, 0)
    with pytest.raises(jitter.JitterError, match="pump"):
        jitter.output_spectra(f, gain, ring, zeros[:1], 1e-4, zeros, 1e8, 0, 0)
    with pytest.raises(jitter.JitterError, match="filter"):
        jitter.output_spectra(f, gain, ring, zeros, 1e-4, np.array([0.0, np.nan]), 1e8, 0, 0)
    with pytest.raises(jitter.JitterError, match="positive"):
        jitter.output_spectra(f, gain, ring, zeros, 0.0, zeros, 1e8, 0, 0)


def test_totals_known_answer_and_refusals():
    s1 = 1e-12 * np.ones_like(F)
    out = {g: np.zeros_like(F) for g in jitter.GROUPS}
    out["ring"], out["pump"] = s1, 3 * s1
    rms, shares, total_psd, total = jitter.totals(F, out)
    one = math.sqrt(1e-12 * (25e6 - 1e4)) / (2 * math.pi * 1.2e9)
    assert total == pytest.approx(2 * one, rel=1e-9)            # 1 + 3 = 4 times the variance
    assert shares["ring"] == pytest.approx(25.0) and shares["pump"] == pytest.approx(75.0)
    assert rms["pump"] == pytest.approx(math.sqrt(3) * one, rel=1e-9)
    assert np.allclose(total_psd, 4 * s1)
    with pytest.raises(jitter.JitterError, match="no output spectrum"):
        jitter.totals(F, {g: v for g, v in out.items() if g != "filter"})
    bad = dict(out, edges=np.full(F.size, np.nan))
    with pytest.raises(jitter.JitterError):
        jitter.totals(F, bad)


def test_secant_step_known_answer_and_refusals():
    # f = 1.0 GHz + 0.5 GHz/V x (v - 0.9): 1.2 GHz at 1.3 V
    f = lambda v: 1.0e9 + 0.5e9 * (v - 0.9)  # noqa: E731
    assert jitter.secant_step(0.9, f(0.9), 0.95, f(0.95), 1.2e9, v_max_step=0.5) == pytest.approx(1.3)
    assert jitter.secant_step(0.95, f(0.95), 0.9, f(0.9), 0.98e9) == pytest.approx(0.86)
    with pytest.raises(jitter.BenchError, match="does not rise"):
        jitter.secant_step(0.9, f(0.95), 0.95, f(0.9), 1.2e9)
    with pytest.raises(jitter.BenchError, match="would step"):
        jitter.secant_step(0.9, f(0.9), 0.95, f(0.95), 1.2e9)


def test_gate_step_at_release_and_its_limit():
    t = np.linspace(0, 40e-9, 4001)
    gate = 0.13 + 1.2e-3 * (t > 0.3e-9)
    step = jitter.gate_step({"time": t, "v(xr.xbank_ngp)": gate}, "xbank_ngp")
    assert step == pytest.approx(1.2e-3, rel=1e-6)
    assert jitter.gate_step({"time": t, "v(xr.xbank_ngp)": 0.26 - gate}, "xbank_ngp") == pytest.approx(-1.2e-3)
    with pytest.raises(jitter.BenchError, match="limit"):
        jitter.gate_step({"time": t, "v(xr.xbank_ngp)": 0.13 + 4e-3 * (t > 0.3e-9)}, "xbank_ngp")
    with pytest.raises(jitter.BenchError, match="saved no"):
        jitter.gate_step({"time": t, "v(xr.xbank_ngp)": gate}, "xbank.ngp")


def test_ring_lines_start_under_byp_and_klu_only_in_transients(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    tran = "\n".join(jitter.ring_lines("cells.spice", 1.8, 6, 0.9, True))
    noise = "\n".join(jitter.ring_lines("cells.spice", 1.8, 6, 0.9, False))
    assert "vbyp byps 0 pwl(0 0 0.2n 0 0.26n 1.8 6.0000e-09 1.8 6.0600e-09 0)" in tran
    assert ".options method=trap klu" in tran
    assert "vbyp byps 0 0" in noise and "klu" not in noise
