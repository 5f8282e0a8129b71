"""Known-answer tests of the pump bench's measurement code (benches/pump_post.py)."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import pump_post as pp  # noqa: E402

VDD = 1.8


def flat_curves(up_err=None, dn_err=None, vdd=VDD):
    """Window sweeps with every current at its setting, except the (P, dir) given in up_err/dn_err, whose
    current is scaled by (1 + err) at the window's top end only (a known single-point error)."""
    v = np.round(np.arange(0.45, vdd - 0.45 + 1e-9, 0.01), 6)
    curves = {}
    for p in pp.RATIOS:
        iset = p * pp.UNIT_A
        iu = np.full_like(v, iset)
        idn = np.full_like(v, -iset)
        if up_err and up_err[0] == p:
            iu[-1] *= 1 + up_err[1]
        if dn_err and dn_err[0] == p:
            idn[-1] *= 1 + dn_err[1]
        curves[(p, "up")] = (v, iu)
        curves[(p, "dn")] = (v.copy(), idn)
    return curves


# ---------------- window error

def test_window_error_known_value_up():
    worst, p, per = pp.window_error(flat_curves(up_err=(5, 0.07)), VDD)
    assert worst == pytest.approx(7.0, abs=1e-9)
    assert p == 5
    assert per[(6, "dn")] == pytest.approx(0.0, abs=1e-9)


def test_window_error_dn_sign():
    # a DN current 8 % low in magnitude (-0.92 x setting) is an 8 % error, not 192 %
    worst, p, _ = pp.window_error(flat_curves(dn_err=(4, -0.08)), VDD)
    assert worst == pytest.approx(8.0, abs=1e-9)
    assert p == 4


def test_window_error_dn_with_wrong_sign_is_large():
    c = flat_curves()
    v, i = c[(6, "dn")]
    c[(6, "dn")] = (v, -i)          # a DN current that flows the wrong way
    worst, p, _ = pp.window_error(c, VDD)
    assert worst == pytest.approx(200.0, abs=1e-6)
    assert p == 6


def test_window_error_picks_worst_both_orders():
    a = flat_curves(up_err=(4, 0.03), dn_err=(6, 0.09))
    b = flat_curves(up_err=(4, 0.09), dn_err=(6, 0.03))
    wa, pa, _ = pp.window_error(a, VDD)
    wb, pb, _ = pp.window_error(b, VDD)
    assert (wa, pa) == (pytest.approx(9.0), 6)
    assert (wb, pb) == (pytest.approx(9.0), 4)


def test_window_error_ignores_points_outside_window():
    c = flat_curves()
    v, i = c[(5, "up")]
    v2 = np.concatenate(([0.30], v, [1.50]))
    i2 = np.concatenate(([0.0], i, [0.0]))        # off outside the window: not counted
    c[(5, "up")] = (v2, i2)
    c[(5, "dn")] = (v2.copy(), -i2)
    c[(5, "dn")][1][1:-1] = -i
    worst, _, _ = pp.window_error(c, VDD)
    assert worst == pytest.approx(0.0, abs=1e-9)


def test_window_error_sweep_short_of_window_fails():
    c = flat_curves()
    v, i = c[(6, "up")]
    c[(6, "up")] = (v[5:], i[5:])
    with pytest.raises(pp.DataError):
        pp.window_error(c, VDD)


def test_window_error_missing_sweep_fails():
    c = flat_curves()
    del c[(5, "dn")]
    with pytest.raises(pp.DataError):
        pp.window_error(c, VDD)


def test_updn_mismatch_known():
    c = flat_curves(up_err=(6, 0.04))
    assert pp.updn_mismatch(c) == pytest.approx(4.0, abs=1e-9)


def test_dummy_offset_known():
    v = np.linspace(0.45, 1.35, 91)
    vdm = v.copy()
    vdm[40] += 0.012
    vdm[10] -= 0.020
    assert pp.dummy_offset(v, vdm, VDD) == pytest.approx(20.0, abs=1e-9)


# ---------------- crossings, tristate

def test_crossing_interpolates_and_direction():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 1.0, 0.0, 1.0])
    assert pp.crossing(x, y, 0.5, rising=True) == pytest.approx(0.5)
    assert pp.crossing(x, y, 0.5, rising=False) == pytest.approx(1.5)
    assert pp.crossing(x, y, 0.5, rising=True, after=1.0) == pytest.approx(2.5)
    with pytest.raises(pp.DataError):
        pp.crossing(x, y, 2.0, rising=True)


def tristate_record(icp, sign, t_hold, t_off, tau_tail=0.0):
    t = np.arange(0, 16e-9, 2e-12)
    hold = np.where(t < t_hold, 0.0, VDD)
    # current steps from on to off at t_off (a ramp of 20 ps), sign = +1 UP, -1 DN
    i = np.interp(t, [0, t_off - 10e-12, t_off + 10e-12, 16e-9], [icp, icp, 0.0, 0.0]) * sign
    return t, hold, i


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_tristate_known_delay_both_signs(sign):
    icp = 240e-6
    t, hold, i = tristate_record(icp, sign, 10e-9 + 1e-12, 10.6e-9)
    ns = pp.tristate_time(t, hold, i, VDD, icp) * 1e9
    # hold crosses vdd/2 at 10.001 ns (step between samples -> interpolated at the sample before);
    # the current passes 1 % of icp at 10.6 ns + 10 ps x 0.98
    assert ns == pytest.approx(0.6 + 0.0098 - 0.001, abs=0.003)


def test_tristate_not_on_before_hold_fails():
    icp = 240e-6
    t, hold, i = tristate_record(icp, 1.0, 10e-9, 10.5e-9)
    with pytest.raises(pp.DataError):
        pp.tristate_time(t, hold, i * 0.0, VDD, icp)


def test_tristate_still_on_at_end_fails():
    icp = 240e-6
    t = np.arange(0, 16e-9, 2e-12)
    hold = np.where(t < 10e-9, 0.0, VDD)
    i = np.full_like(t, -icp)
    with pytest.raises(pp.DataError):
        pp.tristate_time(t, hold, i, VDD, icp)


def test_tristate_no_hold_edge_fails():
    icp = 240e-6
    t, hold, i = tristate_record(icp, 1.0, 10e-9, 10.5e-9)
    with pytest.raises(pp.DataError):
        pp.tristate_time(t, hold * 0.0, i, VDD, icp)


# ---------------- charge, pulses

def test_charge_of_known_pulse():
    t = np.arange(0, 6e-9, 5e-12)
    i = np.where((t >= 2e-9) & (t < 2.3e-9), 240e-6, 0.0)
    q = pp.charge(t, i, *pp.CHARGE_WINDOW_S)
    assert q == pytest.approx(240e-6 * 300e-12, rel=0.02)


def test_charge_record_too_short_fails():
    t = np.arange(0, 5e-9, 5e-12)
    with pytest.raises(pp.DataError):
        pp.charge(t, np.zeros_like(t), *pp.CHARGE_WINDOW_S)


def pulse_q(net_ps, gu=1.0, gd=1.0):
    q = {}
    for p in pp.RATIOS:
        icp = p * pp.UNIT_A
        qm = net_ps[p] * 1e-12 * icp
        q[(p, "m")] = qm
        q[(p, "u")] = qm + gu * icp * pp.PULSE_DT_S
        q[(p, "d")] = qm - gd * icp * pp.PULSE_DT_S
    return q


def test_pulse_figures_known_and_sign():
    f = pp.pulse_figures(pulse_q({4: 10.0, 5: -30.0, 6: 20.0}))
    assert f["net_charge_ps"] == pytest.approx(30.0)
    assert f["net_charge_p5_ps"] == pytest.approx(-30.0)
    assert f["net_charge_p6_fc"] == pytest.approx(20e-12 * 240e-6 * 1e15)
    assert f["gain_up_ratio_p4"] == pytest.approx(1.0)
    assert f["gain_dn_ratio_p6"] == pytest.approx(1.0)


def test_pulse_figures_worst_both_orders():
    a = pp.pulse_figures(pulse_q({4: 45.0, 5: 0.0, 6: -12.0}))
    b = pp.pulse_figures(pulse_q({4: -12.0, 5: 0.0, 6: 45.0}))
    assert a["net_charge_ps"] == pytest.approx(45.0)
    assert b["net_charge_ps"] == pytest.approx(45.0)


def test_pulse_gains_each_side():
    f = pp.pulse_figures(pulse_q({4: 0.0, 5: 0.0, 6: 0.0}, gu=1.1, gd=0.5))
    assert f["gain_up_ratio_p5"] == pytest.approx(1.1)
    assert f["gain_dn_ratio_p5"] == pytest.approx(0.5)
    assert f["gain_min_ratio"] == pytest.approx(0.5)
    assert f["gain_max_ratio"] == pytest.approx(1.1)


def test_pulse_missing_case_fails():
    q = pulse_q({4: 0.0, 5: 0.0, 6: 0.0})
    del q[(6, "u")]
    with pytest.raises(pp.DataError):
        pp.pulse_figures(q)


# ---------------- settling

def test_settle_time_known_exponential():
    t = np.arange(0, 3e-6, 1e-9)
    t0 = 10e-9
    tau = 200e-9
    y = np.where(t < t0, 0.0, 0.9 * (1 - np.exp(-(t - t0) / tau)))
    ts = pp.settle_time(t, y, 0.9, 0.01, t0)
    assert ts == pytest.approx(tau * np.log(0.9 / 0.01), rel=0.01)


def test_settle_never_settles_fails():
    t = np.arange(0, 1e-6, 1e-9)
    y = np.full_like(t, 0.5)
    with pytest.raises(pp.DataError):
        pp.settle_time(t, y, 0.9, 0.01, 0.0)


# ---------------- files

def test_load_columns_missing_and_garbled(tmp_path):
    with pytest.raises(pp.DataError):
        pp.load_columns(str(tmp_path / "none.dat"), 2)
    p = tmp_path / "bad.dat"
    p.write_text(" a b\n 1.0 2.0\n 1.0 x\n")
    with pytest.raises(pp.DataError):
        pp.load_columns(str(p), 2)
    p.write_text(" a b\n 1.0\n")
    with pytest.raises(pp.DataError):
        pp.load_columns(str(p), 2)
    p.write_text(" a b\n")
    with pytest.raises(pp.DataError):
        pp.load_columns(str(p), 2)
    p.write_text(" a b\n 1.0 nan\n")
    with pytest.raises(pp.DataError):
        pp.load_columns(str(p), 2)
    p.write_text(" a b\n 1.0 2.0\n 3.0 4.0\n")
    assert pp.load_columns(str(p), 2).tolist() == [[1.0, 2.0], [3.0, 4.0]]


def test_main_missing_file_fails(tmp_path):
    with pytest.raises(pp.DataError):
        pp.main(str(tmp_path), VDD)


# ---------------- preset release

CASES = os.path.join(os.path.dirname(__file__), "cases", "pump")


def release_record():
    return pp.load_columns(os.path.join(CASES, "preset_release.dat"), 6)


def test_preset_figures_known_case():
    # preset rises through vdd/2 at 10.05 ns and falls with hold at 3000.05 ns; vctrl reads 0.9004 V 1 ns
    # before the fall and 0.92 - 0.008 x 18.05/28 V 20 ns after it
    figs = pp.preset_figures(release_record(), VDD)
    assert figs["preset_release_step_mv"] == pytest.approx((0.92 - 0.008 * 18.05 / 28 - 0.9004) * 1e3, abs=1e-6)
    t_settle = 1e-6 + (0.05 - 0.01) / (0.05 - 0.005) * 1e-6
    assert figs["preset_settle_ns"] == pytest.approx((t_settle - 10.05e-9) * 1e9, abs=1e-6)
    t_c2 = 1e-6 + (0.1 - 0.01) / (0.1 - 0.007) * 1e-6
    assert figs["preset_c2_settle_ns"] == pytest.approx((t_c2 - 10.05e-9) * 1e9, abs=1e-6)
    assert figs["preset_drive_ma"] == pytest.approx(0.8, abs=1e-9)
    assert figs["preset_final_v"] == pytest.approx(0.9004, abs=1e-9)


def test_preset_release_step_sign():
    a = release_record()
    a[7:, 2] = 2 * 0.9004 - a[7:, 2]          # the same step, downwards
    figs = pp.preset_figures(a, VDD)
    assert figs["preset_release_step_mv"] == pytest.approx(-(0.92 - 0.008 * 18.05 / 28 - 0.9004) * 1e3, abs=1e-6)


def test_preset_figures_ignore_the_release():
    # vctrl ends 12 mV from vdd/2 after the release: the settling figures read only the record before it
    a = release_record()
    assert abs(a[-1, 2] - VDD / 2) > pp.PRESET_TOL_V
    with pytest.raises(pp.DataError):
        pp.settle_time(a[:, 0], a[:, 2], VDD / 2, pp.PRESET_TOL_V, 10.05e-9)
    assert pp.preset_figures(a, VDD)["preset_settle_ns"] < 2000


def test_preset_release_without_hold_fails():
    a = release_record()
    a[:, 5] = VDD                              # hold never falls
    with pytest.raises(pp.DataError):
        pp.preset_figures(a, VDD)


def test_preset_release_hold_apart_fails():
    a = release_record()
    a[7:9, 5] = VDD                            # hold falls about 16 ns after the preset
    with pytest.raises(pp.DataError):
        pp.preset_figures(a, VDD)


def test_preset_never_released_fails():
    a = release_record()
    a[7:, 1] = VDD
    with pytest.raises(pp.DataError):
        pp.preset_figures(a, VDD)


def test_preset_release_record_too_short_fails():
    a = release_record()[:-1]                  # ends 2 ns after the release
    with pytest.raises(pp.DataError):
        pp.preset_figures(a, VDD)
