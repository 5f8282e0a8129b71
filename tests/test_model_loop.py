"""Known-answer tests of the sampled model's equations (model/loop.py, model/params.py, model/pkg.py)."""
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from model import loop  # noqa: E402
from model.params import Params, ParamsError, T_REF  # noqa: E402
from model.pkg import PkgError, read_pkg  # noqa: E402
import model_cases as mc  # noqa: E402

PKG = read_pkg()


# ---- the package of constants
def test_pkg_reads_every_constant(tmp_path):
    src = Path(__file__).resolve().parent.parent / "rtl" / "jampll_pkg.sv"
    text = src.read_text()
    assert PKG["SEARCH_COUNT_CYCLES"] == 32 and PKG["PICK_COUNT_CYCLES"] == 64
    garbled = tmp_path / "garbled.sv"
    garbled.write_text(text.replace("localparam int SEARCH_COUNT_CYCLES  = 32;", "localparam int SEARCH_COUNT_CYCLES  = 3 2;"))
    with pytest.raises(PkgError):
        read_pkg(garbled)
    missing = tmp_path / "missing.sv"
    missing.write_text("\n".join(line for line in text.splitlines() if "PICK_COUNT_CYCLES" not in line))
    with pytest.raises(PkgError):
        read_pkg(missing)
    twice = tmp_path / "twice.sv"
    twice.write_text(text + "\n  localparam int LOCK_WINDOWS = 3;\n")
    with pytest.raises(PkgError):
        read_pkg(twice)
    with pytest.raises(PkgError):
        read_pkg(tmp_path / "nothing.sv")


# ---- parameters
def test_params_round_trip_and_bad_input():
    p = mc.params()
    q = Params.from_json(p.to_json())
    assert q.f_ring(3, 0.9) == pytest.approx(mc.F0 * mc.STEP ** 3)
    assert q.kvco(3, 0.9) == pytest.approx(mc.KVCO, rel=1e-6)
    assert q.vctrl_for(3, mc.F0 * mc.STEP ** 3 + 40e6) == pytest.approx(1.0, abs=1e-3)
    ring = dict(p.ring)
    del ring[7]
    with pytest.raises(ParamsError):
        mc.params(ring=ring)
    with pytest.raises(ParamsError):
        mc.params(c2=0.0)


def test_lock_gain_round_trips_and_old_records_still_load():
    p = mc.params(pfd_lock_gain={4: 1.4, 5: 1.5, 6: 1.6})
    q = Params.from_json(p.to_json())
    print(f"lock gain after the round trip: {q.pfd_lock_gain}")
    assert q.pfd_lock_gain == {4: 1.4, 5: 1.5, 6: 1.6}
    assert Params.from_json(q.to_json()).to_json() == q.to_json()
    # a record written before the field existed reads as no lock gain
    data = json.loads(mc.params().to_json())
    del data["pfd_lock_gain"]
    assert Params.from_json(json.dumps(data)).pfd_lock_gain == {}
    with pytest.raises(ParamsError):
        mc.params(pfd_lock_gain={7: 1.5})
    with pytest.raises(ParamsError):
        mc.params(pfd_lock_gain={6: 0.0})


# ---- the filter's exact exponential against its closed form
def test_filter_step_matches_closed_form():
    p = mc.params(c3=1e-18, r3=1.0)            # R3-C3 negligible: v1 is C1 || (R2 + C2) alone
    a, b = loop.filter_matrices(p)
    i, t = 100e-6, 7e-9
    e, f = loop.step_matrices(a, b, t)
    v1 = (f * i)[0]
    assert v1 == pytest.approx(mc.rc_closed_form(i, t, p.c1, p.c2, p.r2), rel=1e-6)
    # the pieces of the plant add up to the same: 20 ns of UP at 240 uA in 16 pieces
    e1, f1 = loop.step_matrices(a, b, T_REF / 16)
    x = np.zeros(3)
    for _ in range(16):
        x = e1 @ x + f1 * 240e-6
    assert x[0] == pytest.approx(mc.rc_closed_form(240e-6, T_REF, p.c1, p.c2, p.r2), rel=1e-6)
    # and not half or twice of it, nor of the other sign
    assert x[0] > 0 and abs(x[0] / mc.rc_closed_form(240e-6, T_REF, p.c1, p.c2, p.r2) - 1) < 0.01


def test_preset_pulls_to_vdd_half():
    p = mc.params(c3=1e-18, r3=1.0, c2=1e-18, r2=1.0, r_preset=1000.0)
    a, b = loop.filter_matrices(p, preset=True)
    e, f = loop.step_matrices(a, b, 5e-9)
    v = (f * (0.9 / 1000.0))[0]                  # from 0 V: one RC of C1 = 6 pF and 1 kohm is 6 ns
    assert v == pytest.approx(0.9 * (1 - math.exp(-5e-9 / (1000.0 * (6e-12 + 2e-18)))), rel=1e-4)


# ---- the sampled loop's gain against a case with an analytic crossover
def test_loop_gain_known_crossover():
    # C1, C3 tiny and C2 huge: L = Icp Kvco R2 / (N s) -> unity at Icp Kvco R2 / (2 pi N), margin
    # 90 deg less the sampler's half-period delay (360 fc T / 2 deg)
    p = mc.params(c1=1e-15, c2=1e-6, c3=1e-16, r3=10.0, r2=2.0e3)
    n = 24
    band = 6
    v, kvco, icp = loop.lock_point(p, n, band)
    fc_expect = icp * kvco * p.r2 / (2 * math.pi * n)
    fc, pm = loop.open_loop(p, n, band)
    assert fc == pytest.approx(fc_expect, rel=0.03)
    assert pm == pytest.approx(90 - 180 * fc * T_REF, abs=1.5)
    # twice the pump current: twice the bandwidth
    q = mc.params(c1=1e-15, c2=1e-6, c3=1e-16, r3=10.0, r2=4.0e3)
    assert loop.open_loop(q, n, band)[0] == pytest.approx(2 * fc, rel=0.03)


def test_lock_gain_scales_the_linearised_loop_only():
    # the same crossover case: a gain of 1.5 at P = 6 scales Icp by 1.5 and the unity-gain frequency with it
    base = dict(c1=1e-15, c2=1e-6, c3=1e-16, r3=10.0, r2=2.0e3, pfd_gain=1.1)
    p = mc.params(**base)
    q = mc.params(**base, pfd_lock_gain={6: 1.5})
    n, band = 24, 6
    v, _, icp = loop.lock_point(p, n, band)
    _, _, icp_lock = loop.lock_point(q, n, band)
    up, dn = p.icp(6, v)
    print(f"Icp {icp * 1e6:.1f} uA with the transfer's slope, {icp_lock * 1e6:.1f} uA at lock")
    assert icp == pytest.approx(0.5 * (up + dn) * 1.1, rel=1e-12)
    assert icp_lock == pytest.approx(0.5 * (up + dn) * 1.5, rel=1e-12)
    fc, _ = loop.open_loop(p, n, band)
    fc_lock, _ = loop.open_loop(q, n, band)
    assert fc_lock == pytest.approx(fc * 1.5 / 1.1, rel=0.03)
    # a ratio without a measured gain keeps the transfer's slope
    assert loop.lock_point(q, 16, 3)[2] == pytest.approx(loop.lock_point(p, 16, 3)[2], rel=1e-12)
    # the plant's pulses keep the transfer's slope
    ctrl = loop.idle(2, band)
    plant_p, plant_q = loop.Plant(p, n), loop.Plant(q, n)
    for plant in (plant_p, plant_q):
        plant.d = 1
    assert plant_q.source(ctrl, 0.9) == plant_p.source(ctrl, 0.9)
    assert plant_p.source(ctrl, 0.9)[0] == pytest.approx(1.1 * up, rel=1e-12)


def test_sampled_gain_meets_continuous_gain_at_low_frequency():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
    import filter as lf
    p = mc.params()
    v, kvco, icp = loop.lock_point(p, 24, 3)
    f = np.array([20e3, 100e3])
    ls = loop.loop_gain(p, 24, 3, f)
    lc = lf.open_loop(f, icp, kvco, 24, p.c1, p.c2, p.r2, p.c3, p.r3)
    assert np.allclose(np.abs(ls), np.abs(lc), rtol=0.01)
    assert np.allclose(np.angle(ls), np.angle(lc), atol=math.radians(1.5))


# ---- the closed loop
def test_phase_step_sign_and_settling():
    p = mc.params()
    band = 6
    f = 24 * 50e6
    v0 = p.vctrl_for(band, f)
    for err0 in (2e-9, -2e-9):
        e = loop.phase_step(p, 24, band, v0, err0, 60)
        assert e[0] == pytest.approx(err0, abs=5e-12)
        assert abs(e[1]) < abs(e[0])               # the first correction has the right sign
        assert abs(e[-1]) < 0.05 * abs(err0)       # settled within 60 cycles (fc ~ 2 MHz)
    # ring 2 ns early (err0 < 0) is the mirror image of late, to first order
    up = loop.phase_step(p, 24, band, v0, 1e-9, 20)
    dn = loop.phase_step(p, 24, band, v0, -1e-9, 20)
    assert np.allclose(up, -dn, atol=0.05e-9)


def test_plant_counts_n_ring_cycles_per_divider_edge():
    p = mc.params()
    plant = loop.Plant(p, n=20)
    plant.t_bias = -1.0
    plant.set_state(0.9)
    ctrl = loop.idle(1, 2)
    ctrl.update(hold=1, pfd_rst=1)
    edges = sum(len(plant.cycle(ctrl)["div_edges"]) for _ in range(100))
    expect = 100 * T_REF * mc.F0 * mc.STEP ** 2 / 20
    assert abs(edges - expect) <= 1
    # above the divider's top it counts at half the rate (R3: reads slow)
    slow = loop.Plant(mc.params(f_div_max_hz=0.5e9), n=20)
    slow.t_bias = -1.0
    slow.set_state(0.9)
    edges = sum(len(slow.cycle(ctrl)["div_edges"]) for _ in range(100))
    assert abs(edges - expect / 2) <= 1


def test_detector_holds_beyond_two_pi():
    # ring 30 % slow at hold-free, pfd running: UP must stay on (net charge positive every cycle)
    p = mc.params()
    plant = loop.Plant(p, n=24, factor=0.7)
    plant.t_bias = -1.0
    plant.set_state(0.9)
    ctrl = loop.idle(2, 3)
    v = [plant.cycle(ctrl)["vctrl"] for _ in range(60)]
    assert np.all(np.diff(v) > 0)


def test_cold_start_parts_and_pick():
    p = mc.params()
    for n in (16, 20, 24):
        r = loop.cold_start(p, PKG, n)
        assert not r["cal_fail"]
        # the pick is the band whose count at vdd/2 is nearest the target
        counts = {b: 64 * mc.F0 * mc.STEP ** b / (n * 50e6) for b in range(8)}
        assert r["band"] == min(counts, key=lambda b: abs(counts[b] - 64))
        c = r["cycles"]
        assert c["enable"] == loop.ENABLE_CYCLES
        assert c["bias"] == PKG["BIAS_WAIT_CYCLES"]
        assert c["search"] == 3 * (PKG["SEARCH_SETTLE_CYCLES"] + PKG["SEARCH_COUNT_CYCLES"])
        assert c["pick"] == 2 * (PKG["SEARCH_SETTLE_CYCLES"] + PKG["PICK_COUNT_CYCLES"])
        assert c["close"] == loop.CLOSE_WAIT_CYCLES + PKG["CLOSE_RESTART_CYCLES"]
        assert c["lock"] == PKG["LOCK_WINDOWS"] * PKG["LOCK_WINDOW_CYCLES"]
        assert c["acquire"] % PKG["LOCK_WINDOW_CYCLES"] == 0 and c["restart"] == 0
        assert c["output"] == pytest.approx(2.5, abs=0.05)
        assert r["total_cycles"] == pytest.approx(sum(c.values()))
        assert r["total_us"] == pytest.approx(sum(r[f"{k}_us"] for k in loop.PARTS))
        assert r["bias_us"] == pytest.approx(PKG["BIAS_WAIT_CYCLES"] * 0.02)
        assert abs(r["final_err_ns"]) < 0.2
        line = loop.breakdown(r)
        assert line.startswith(f"{r['total_cycles']:.2f} reference cycles") and "250 BIAS" in line


def on_frequency(n, band):
    """The synthetic ring moved so that the band gives exactly N x 50 MHz at vdd/2."""
    f0 = n * 50e6 / mc.STEP ** band
    ring = {b: (v, [f * f0 / mc.F0 for f in f]) for b, (v, f) in ((b, mc.band_curve(b)) for b in range(8))}
    return mc.params(ring=ring)


def test_cold_start_windows_as_the_controller_counts_them():
    # Band 3 exactly on 1.2 GHz at vdd/2, bands 1.12 apart, edges counted as lockdet gives them to the
    # sequencer (the count it reads at a rising edge holds the divider's edges up to 1.5 cycles before).
    #   CTRL write to BIAS  4 (first sample up to a cycle after the write, then two flops)
    #   BIAS                BIAS_WAIT_CYCLES = 250
    #   SEARCH              3 x (SEARCH_SETTLE_CYCLES 5 + SEARCH_COUNT_CYCLES 32) = 111: band 4 counts
    #                       35.8 (bit cleared), band 2 28.6 (kept), band 3 exactly 32 (cleared): band 2
    #   PICK                2 x (5 + PICK_COUNT_CYCLES 64) = 138: band 2 counts 57, band 3 64: band 3
    #   CLOSE               2 (the timer leaves zero) + CLOSE_RESTART_CYCLES 2 = 4
    #   ACQUIRE             the divider restarts on the entry edge E and gives its edges at E+1, E+2, ...
    #                       window 1 reads from E - 1.5 to E + 30.5: 30 edges, off by 2 > LOCK_TOL_COUNTS 1
    #                       windows 2 and 3 read 32 each: LOCK_WINDOWS = 2 good in a row at E + 96
    #   lock pin            lock_req at E + 96, then the third falling div edge: E + 98.5
    # total 4 + 250 + 111 + 138 + 4 + 32 + 64 + 2.5 = 605.5 cycles, 12.11 us
    assert (PKG["BIAS_WAIT_CYCLES"], PKG["SEARCH_SETTLE_CYCLES"], PKG["SEARCH_COUNT_CYCLES"], PKG["PICK_COUNT_CYCLES"],
            PKG["CLOSE_RESTART_CYCLES"], PKG["LOCK_WINDOW_CYCLES"], PKG["LOCK_WINDOWS"], PKG["LOCK_TOL_COUNTS"],
            PKG["SAR_FIRST_BAND"]) == (250, 5, 32, 64, 2, 32, 2, 1, 4), "the package moved: redo the sums above"
    r = loop.cold_start(on_frequency(24, 3), PKG, 24)
    assert not r["cal_fail"] and r["band"] == 3
    assert r["pick_counts"] == {2: 57, 3: 64}
    assert {k: v for k, v in r["cycles"].items() if k != "output"} == {
        "enable": 4, "bias": 250, "search": 111, "pick": 138, "close": 4, "acquire": 32, "restart": 0, "lock": 64}
    assert r["cycles"]["output"] == pytest.approx(2.5, abs=1e-6)
    assert r["total_cycles"] == pytest.approx(605.5, abs=1e-6)
    assert r["total_us"] == pytest.approx(12.11, abs=1e-6)
    # the lag matters: counted without it, window 1 would read 31 and lock would come a window earlier
    lagless = loop.LOCKDET_LAG_CYCLES
    try:
        loop.LOCKDET_LAG_CYCLES = 0.0
        r0 = loop.cold_start(on_frequency(24, 3), PKG, 24)
    finally:
        loop.LOCKDET_LAG_CYCLES = lagless
    assert r0["cycles"]["acquire"] == 0


def test_cold_start_that_cannot_succeed_fails():
    p = mc.params()
    r = loop.cold_start(p, PKG, 24, factor=0.3)    # every band far too slow
    assert r["cal_fail"]


def test_eigen_step_matches_the_matrix_exponential():
    p = mc.params()
    for preset in (False, True):
        a, b = loop.filter_matrices(p, preset)
        ex = loop.Exponential(a, b)
        x = np.array([0.3, 0.8, 1.1])
        for h in (1e-12, 1.25e-9, 7e-9, 3e-6):
            e, f = loop.step_matrices(a, b, h)
            assert np.allclose(ex.step(x, 2e-4, h), e @ x + f * 2e-4, rtol=1e-9, atol=1e-12)


def test_bench_reach_and_worst_pick():
    from model import bench
    p = mc.params()
    r = bench.reaches(p, PKG)
    # linear bands: f = f0 + K (v - 0.9); up reach 64 - 64 f0 / (f0 + 0.4 K), down 64 f0 / (f0 - 0.4 K) - 64
    f0 = mc.F0 * mc.STEP ** 2
    assert r[2][0] == pytest.approx(64 - 64 * f0 / (f0 + 0.4 * mc.KVCO), rel=1e-6)
    assert r[2][1] == pytest.approx(64 * f0 / (f0 - 0.4 * mc.KVCO) - 64, rel=1e-6)
    assert bench.check_reach_max(p, PKG) == pytest.approx(max(r[0][1], r[0][0]))
    assert bench.check_reach(p, PKG) == pytest.approx(min(r[7]))
    assert bench.reachable(p, 24, 1.0) and not bench.reachable(p, 24, 0.3)
    # the worst ratio is the longest cold start, and a CAL_FAIL outranks any time, in either order
    a = {16: {"cal_fail": False, "total_us": 9.0}, 20: {"cal_fail": False, "total_us": 8.0}}
    assert bench.worst_ratio(a) == 16 and bench.worst_ratio(dict(reversed(list(a.items())))) == 16
    b = {16: {"cal_fail": False, "total_us": 9.0}, 24: {"cal_fail": True, "total_us": 7.0}}
    assert bench.worst_ratio(b) == 24 and bench.worst_ratio(dict(reversed(list(b.items())))) == 24


def test_check_tolerance_scales_with_the_ratio_as_the_controller_forms_it():
    # CHECK_TOL_COUNTS is the N = 16 figure; x 16/N in integer arithmetic (jampll_seq: TOL * 4 / P)
    pkg = {"CHECK_TOL_COUNTS": 21}
    assert [loop.check_tol(pkg, n) for n in (16, 20, 24)] == [21, 16, 14]
    assert loop.check_tol({"CHECK_TOL_COUNTS": 12}, 24) == 8


# ---- the pump beyond its window
def test_pump_current_tapers_to_zero_at_the_rails():
    p = mc.params()
    low, high = p.window()
    assert (low, high) == pytest.approx((0.45, 1.35))
    full = 6 * mc.ICP_UNIT
    # inside the window, and each source beyond the window end away from its rail: the measured current
    for v in (0.1, low, 0.9, high):
        assert p.icp(6, v)[0] == pytest.approx(full)
    for v in (low, 0.9, high, 1.7):
        assert p.icp(6, v)[1] == pytest.approx(full)
    # up falls linearly to zero at vdd, down to zero at 0 V, and neither changes sign beyond the rail
    assert p.icp(6, (high + 1.8) / 2)[0] == pytest.approx(full / 2)
    assert p.icp(6, 1.8)[0] == 0.0 and p.icp(6, 2.5)[0] == 0.0
    assert p.icp(6, low / 4)[1] == pytest.approx(full / 4)
    assert p.icp(6, 0.0)[1] == 0.0 and p.icp(6, -0.3)[1] == 0.0


def test_vctrl_stays_within_the_rails():
    # a ring far too slow holds UP on, one far too fast holds DN on: vctrl runs to a rail and stops there
    for factor, rail in ((0.3, 1.8), (3.0, 0.0)):
        plant = loop.Plant(mc.params(), n=24, factor=factor)
        plant.t_bias = -1.0
        plant.set_state(0.9)
        ctrl = loop.idle(2, 3)
        v = np.array([plant.cycle(ctrl)["vctrl"] for _ in range(400)])
        assert np.all(v >= 0.0) and np.all(v <= 1.8)
        assert abs(v[-1] - rail) < 0.02
        # the current that is left at the end: under 5 % of the window's
        up, dn = plant.p.icp(6, v[-1])
        assert (up if rail else dn) < 0.05 * 6 * mc.ICP_UNIT


def test_bad_pump_window_is_refused():
    with pytest.raises(ParamsError):
        mc.params(icp_vctrl_v=[0.0] + [0.45 + 0.05 * k for k in range(18)])
    grid = [0.45 + 0.05 * k for k in range(19)]
    grid[3] = grid[2]
    with pytest.raises(ParamsError):
        mc.params(icp_vctrl_v=grid)


# ---- the loop's sign
def test_falling_curve_is_refused():
    ring = {b: mc.band_curve(b) for b in range(8)}
    v, f = ring[6]
    ring[6] = (v, list(reversed(f)))               # Kvco -400 MHz/V
    with pytest.raises(ParamsError, match="falls"):
        mc.params(ring=ring)
    # one falling step is enough
    v, f = mc.band_curve(6)
    f = list(f)
    f[5] = f[4] - 1e6
    ring[6] = (v, f)
    with pytest.raises(ParamsError, match="falls"):
        mc.params(ring=ring)


def test_kvco_not_positive_at_the_lock_point_is_refused():
    # band 6 flat at 1.2 GHz from 0 V to the window: Kvco 0 where it reaches the target
    ring = {b: mc.band_curve(b) for b in range(8)}
    v = ring[6][0]
    ring[6] = (v, [1.2e9, 1.2e9, 1.2e9, 1.25e9, 1.3e9, 1.35e9, 1.4e9, 1.45e9, 1.5e9])
    p = mc.params(ring=ring)
    assert p.vctrl_for(6, 1.2e9) == 0.0 and p.kvco(6, 0.0) == 0.0
    with pytest.raises(loop.ModelError, match="Kvco"):
        loop.lock_point(p, 24, 6)
    with pytest.raises(loop.ModelError, match="Kvco"):
        loop.open_loop(p, 24, 6)


def test_margin_above_180_deg_is_refused(monkeypatch):
    # the loop gain's sign flipped (a Kvco of -333 MHz/V slipped past the lock point's check): the
    # crossing keeps its frequency, and its phase reads about 235 deg, which must not pass as a margin
    p = mc.params()
    fc, pm = loop.open_loop(p, 24, 3)
    assert 0 < pm < 90
    real = loop.lock_point

    def flipped(params, n, band):
        v, kvco, icp = real(params, n, band)
        return v, -kvco, icp
    monkeypatch.setattr(loop, "lock_point", flipped)
    flipped_pm = 180 + math.degrees(np.angle(loop.loop_gain(p, 24, 3, fc)[0]))
    assert flipped_pm == pytest.approx(pm + 180, abs=1e-6)
    with pytest.raises(loop.ModelError, match="wrong sign"):
        loop.open_loop(p, 24, 3)
