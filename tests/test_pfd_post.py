"""Tests of the pfd bench's measurement code (benches/pfd_post.py): signals of known answer, both
orders where a worst is picked, and missing or garbled inputs, which must fail."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import pfd_post  # noqa: E402

T = 20e-9
VDD = 1.8
EDGE = 20e-12   # rise and fall of the synthetic pulses


def pulses(starts, widths, tstop, level=VDD):
    """Piecewise-linear pulse train: high (level) from each start for its width, EDGE-wide ramps.

    Returns (t, v) sampled at the corners only, as a simulator's own time points would be."""
    pts = [(0.0, 0.0)]
    for s, w in sorted(zip(starts, widths)):
        if w <= 0:
            continue
        # a pulse whose 50 % width is w: ramps centred on s and s + w
        pts += [(s - EDGE / 2, 0.0), (s + EDGE / 2, level), (s + w - EDGE / 2, level), (s + w + EDGE / 2, 0.0)]
    t_all = np.array([p[0] for p in pts] + [max(tstop, pts[-1][0]) + 1e-9])
    v_all = np.array([p[1] for p in pts] + [0.0])
    keep = t_all < tstop
    t = np.concatenate([t_all[keep], [tstop]])
    v = np.concatenate([v_all[keep], [np.interp(tstop, t_all, v_all)]])
    return t, v


def on_grid(t_a, v_a, t_b, v_b):
    """Both waveforms on one shared time axis (the union of their points)."""
    t = np.union1d(t_a, t_b)
    return t, np.interp(t, t_a, v_a), np.interp(t, t_b, v_b)


def run(kind="offset", x=0.0, tref=T, tdiv=T, tr=2e-9, td=3e-9, tstop=None, vdd=VDD, file="r0"):
    if tstop is None:
        tstop = tr + 6 * tref
    return {"file": file, "kind": kind, "x": x, "tref": tref, "tdiv": tdiv, "tr": tr, "td": td,
            "tstop": tstop, "vdd": vdd}


def ideal_static(r, reset=200e-12):
    """Ideal tri-state detector at a static phase td - tr (|phase| < tref): UP from the ref edge to
    the div edge plus the reset, DN for the reset (or the mirror when div leads)."""
    phase = r["td"] - r["tr"]
    k = np.arange(0, int(r["tstop"] / r["tref"]) + 2)
    ref = r["tr"] + k * r["tref"]
    div = r["td"] + k * r["tdiv"]
    if phase >= 0:
        t_u, v_u = pulses(ref, np.full(k.size, phase + reset), r["tstop"])
        t_d, v_d = pulses(div, np.full(k.size, reset), r["tstop"])
    else:
        t_u, v_u = pulses(ref, np.full(k.size, reset), r["tstop"])
        t_d, v_d = pulses(div, np.full(k.size, -phase + reset), r["tstop"])
    keep_u, keep_d = t_u <= r["tstop"], t_d <= r["tstop"]
    return on_grid(t_u[keep_u], v_u[keep_u], t_d[keep_d], v_d[keep_d])


# ---------------------------------------------------------------- integrals and windows

def test_integral_known_area():
    t = np.array([0.0, 1e-9, 3e-9, 4e-9])
    v = np.array([0.0, 1.0, 1.0, 0.0])     # trapezoid, area 3 ns
    assert pfd_post.integral(t, v, 0.0, 4e-9) == pytest.approx(3e-9, rel=1e-12)
    assert pfd_post.integral(t, v, 0.5e-9, 1e-9) == pytest.approx(0.5e-9 * 0.75, rel=1e-9)


def test_time_above_known_width():
    t, v = pulses([5e-9], [2e-9], 20e-9)
    assert pfd_post.time_above(t, v, VDD / 2, 0.0, 20e-9) == pytest.approx(2e-9, abs=1e-15)
    assert pfd_post.time_above(t, v, VDD / 2, 0.0, 6e-9) == pytest.approx(1e-9, abs=1e-15)


def test_windows_start_half_ns_before_each_ref_edge():
    r = run(tr=2e-9, tstop=2e-9 + 3 * T)
    wins = pfd_post.cycle_windows(r)
    assert [k for k, _, _ in wins] == [0, 1, 2]
    assert wins[0][1] == pytest.approx(1.5e-9)
    assert wins[1][1] == pytest.approx(1.5e-9 + T)
    assert all(b - a == pytest.approx(T) for _, a, b in wins)


# ---------------------------------------------------------------- sign of each cycle

def test_net_known_value_and_sign():
    r = run(kind="static", tr=2e-9, td=5e-9)          # div 3 ns late: UP 3 ns + reset, DN reset
    t, up, dn = ideal_static(r)
    rows = pfd_post.cycle_nets(r, t, up, dn)
    assert len(rows) == 6
    for err, net in rows:
        assert err == pytest.approx(3e-9)
        assert net == pytest.approx(3e-9, abs=1e-14)   # not 6 ns, not -3 ns
    assert pfd_post.judge(rows) == (6, 0, pytest.approx(3e-9, abs=1e-14))


def test_net_sign_when_div_leads():
    r = run(kind="static", tr=6e-9, td=2e-9)          # div 4 ns early
    t, up, dn = ideal_static(r)
    rows = pfd_post.cycle_nets(r, t, up, dn)
    assert all(err == pytest.approx(-4e-9) for err, _ in rows)
    assert all(net == pytest.approx(-4e-9, abs=1e-14) for _, net in rows)
    n, wrong, worst = pfd_post.judge(rows)
    assert wrong == 0 and worst == pytest.approx(4e-9, abs=1e-14)


def wrong_cycle_wave(r, bad):
    """UP on for 5 ns in every cycle, except cycles in bad, where DN is on for 300 ps instead."""
    k = np.arange(0, int(r["tstop"] / r["tref"]) + 1)
    ref = r["tr"] + k * r["tref"]
    up_w = np.array([0.0 if i in bad else 5e-9 for i in k])
    dn_w = np.array([300e-12 if i in bad else 0.0 for i in k])
    t_u, v_u = pulses(ref, up_w, r["tstop"])
    t_d, v_d = pulses(ref - 300e-12, dn_w, r["tstop"])
    return on_grid(t_u, v_u, t_d, v_d)


@pytest.mark.parametrize("bad", [{1}, {4}, {1, 3}])
def test_wrong_cycles_counted_in_any_position(bad):
    r = run(tr=2e-9, td=3e-9, tdiv=T * 1.01)          # div slow: error positive and growing
    t, up, dn = wrong_cycle_wave(r, bad)
    n, wrong, worst = pfd_post.judge(pfd_post.cycle_nets(r, t, up, dn))
    assert n == 6
    assert wrong == len(bad)
    assert worst == pytest.approx(-300e-12, abs=1e-14)


def test_worst_picked_in_both_orders():
    rows_a = [(1e-9, 2e-9), (1e-9, -100e-12), (1e-9, -400e-12), (1e-9, 1e-9)]
    rows_b = rows_a[::-1]
    for rows in (rows_a, rows_b):
        assert pfd_post.judge(rows) == (4, 2, pytest.approx(-400e-12))
    # negative errors: the sign is taken from the error, so +400 ps of net is the worst there
    neg = [(-1e-9, -2e-9), (-1e-9, 400e-12), (-1e-9, 100e-12)]
    for rows in (neg, neg[::-1]):
        assert pfd_post.judge(rows) == (3, 2, pytest.approx(-400e-12))


def test_zero_net_is_wrong_and_tie_is_not_counted():
    assert pfd_post.judge([(1e-9, 0.0), (1e-9, 1e-12)])[1] == 1
    r = run(kind="static", tr=2e-9, td=2e-9)          # exact tie in every cycle
    t = np.array([0.0, r["tstop"]])
    flat = np.zeros(2)
    assert pfd_post.cycle_nets(r, t, flat, flat) == []
    with pytest.raises(pfd_post.BenchError):
        pfd_post.judge([])


# ---------------------------------------------------------------- transfer, reset, dead zone, gain

def test_transfer_point_and_reset_widths():
    r = run(kind="transfer", tr=2e-9, td=2e-9 + 1.5e-9, tstop=2e-9 + 4 * T)
    t, up, dn = ideal_static(r, reset=230e-12)
    phase, net = pfd_post.transfer_point(r, t, up, dn)
    assert phase == pytest.approx(1.5e-9)
    assert net == pytest.approx(1.5e-9, abs=1e-14)
    w_up, w_dn = pfd_post.reset_widths(r, t, up, dn)
    assert w_up == pytest.approx(1.5e-9 + 230e-12, abs=1e-14)
    assert w_dn == pytest.approx(230e-12, abs=1e-14)


def test_transfer_run_too_short_fails():
    r = run(kind="transfer", tr=2e-9, td=2e-9, tstop=2e-9 + 3 * T)
    t, up, dn = ideal_static(r)
    with pytest.raises(pfd_post.BenchError):
        pfd_post.transfer_point(r, t, up, dn)


def test_dead_ps_known_answers():
    good = {10e-12: 9e-12, -10e-12: -9e-12, 20e-12: 19e-12, -20e-12: -19e-12}
    assert pfd_post.dead_ps(good) == 0
    only20 = dict(good)
    only20[-10e-12] = -2e-12                             # -10 ps gives too little
    assert pfd_post.dead_ps(only20) == 10
    only20b = dict(good)
    only20b[10e-12] = 2e-12                              # the other side
    assert pfd_post.dead_ps(only20b) == 10
    none = dict(only20)
    none[20e-12] = 0.0
    assert pfd_post.dead_ps(none) == 40
    missing = dict(good)
    del missing[-20e-12]
    with pytest.raises(pfd_post.BenchError):
        pfd_post.dead_ps(missing)


def gain_points(slope_pos=1.0, slope_neg=1.0, offset=5e-12):
    pts = {}
    for k in range(-15, 16):
        p = k * T / 10
        pts[p] = offset + (slope_pos if p > 0 else slope_neg) * p
    return pts


def test_gain_err_known_and_both_sides():
    assert pfd_post.gain_err_pct(gain_points(), T) == pytest.approx(0.0, abs=1e-9)
    assert pfd_post.gain_err_pct(gain_points(slope_pos=1.03), T) == pytest.approx(3.0)
    assert pfd_post.gain_err_pct(gain_points(slope_neg=0.96), T) == pytest.approx(4.0)
    assert pfd_post.gain_err_pct(gain_points(slope_pos=0.5), T) == pytest.approx(50.0)   # factor 2
    pts = gain_points()
    del pts[min(pts, key=lambda p: abs(p - 0.8 * T))]
    with pytest.raises(pfd_post.BenchError):
        pfd_post.gain_err_pct(pts, T)


# ---------------------------------------------------------------- whole folder

def write_run(folder, r, t, up, dn):
    np.savetxt(folder / r["file"], np.column_stack([t, up, t, dn]))
    fields = " ".join(f"{k} {r[k]:.6g}" for k in pfd_post.FIELDS)
    return f"run {r['file']} {r['kind']} {fields}"


def make_folder(folder, bad_static=False):
    lines = ["pfd_runs 1"]
    n = 0
    # an offset run with an ideal detector in its linear range (div 1 % slow, from 1 ns)
    r = run(kind="offset", x=-0.01, tdiv=T / 0.99, tr=2e-9, td=3e-9, tstop=2e-9 + 5 * T, file=f"f{n}")
    k = np.arange(6)
    ref, div = r["tr"] + k * T, r["td"] + k * r["tdiv"]
    t_u, v_u = pulses(ref, div - ref + 200e-12, r["tstop"])
    t_d, v_d = pulses(div, np.full(6, 200e-12), r["tstop"])
    keep_u, keep_d = t_u <= r["tstop"], t_d <= r["tstop"]
    lines.append(write_run(folder, r, *on_grid(t_u[keep_u], v_u[keep_u], t_d[keep_d], v_d[keep_d])))
    n += 1
    # a static run (div 3 ns late); optionally with one wrong cycle
    r = run(kind="static", tr=2e-9, td=5e-9, file=f"f{n}")
    if bad_static:
        lines.append(write_run(folder, r, *wrong_cycle_wave(r, {2})))
    else:
        lines.append(write_run(folder, r, *ideal_static(r)))
    n += 1
    phases = [(i - 15) * 0.1 * T for i in range(31)] + [10e-12, -10e-12, 20e-12, -20e-12]
    for p in phases:
        if abs(p) >= T - 1e-15:
            continue                                  # the ideal helper covers |phase| < T only
        tr, td = (2e-9, 2e-9 + p) if p >= 0 else (2e-9 - p, 2e-9)
        r = run(kind="transfer", tr=tr, td=td, tstop=tr + 4 * T, file=f"f{n}")
        lines.append(write_run(folder, r, *ideal_static(r, reset=210e-12)))
        n += 1
    lines.append(f"end {n}")
    (folder / "pfd_runs.txt").write_text("\n".join(lines) + "\n")


def figures(lines):
    out = {}
    for line in lines:
        if " = " in line:
            name, value = line.split(" = ")
            out[name] = float(value)
    return out


def test_analyse_ideal_detector(tmp_path):
    make_folder(tmp_path)
    lines = pfd_post.analyse(tmp_path)
    fig = figures(lines)
    assert fig["wrong_sign_cycles"] == 0
    assert fig["reset_up_ps"] == pytest.approx(210, abs=0.2)
    assert fig["reset_dn_ps"] == pytest.approx(210, abs=0.2)
    assert fig["reset_ps"] == pytest.approx(210, abs=0.2)
    assert fig["dead_ps"] == 0
    assert fig["gain_err_pct"] == pytest.approx(0, abs=0.01)
    transfer = [ln for ln in lines if ln.startswith("transfer ")]
    assert "transfer dphi_ns 6.0000 net_ps 6000.00" in transfer
    assert "transfer dphi_ns -4.0000 net_ps -4000.00" in transfer
    phase, net = pfd_post.read_transfer(tmp_path)
    assert np.all(np.diff(phase) > 0)
    assert np.allclose(net, phase * 1000, atol=0.02)


def test_analyse_counts_a_wrong_static_cycle(tmp_path):
    make_folder(tmp_path, bad_static=True)
    fig = figures(pfd_post.analyse(tmp_path))
    assert fig["wrong_static_cycles"] == 1
    assert fig["wrong_offset_cycles"] == 0
    assert fig["wrong_sign_cycles"] == 1


# ---------------------------------------------------------------- missing or garbled input

def corrupt(folder, how):
    man = folder / "pfd_runs.txt"
    text = man.read_text()
    if how == "no_manifest":
        man.unlink()
    elif how == "no_end":
        man.write_text("\n".join(ln for ln in text.splitlines() if not ln.startswith("end")) + "\n")
    elif how == "count":
        man.write_text(text.replace("end ", "end 9"))
    elif how == "garbled_line":
        man.write_text(text.replace(" tdiv ", " tdvi ", 1))
    elif how == "not_number":
        man.write_text(text.replace(" vdd 1.8", " vdd abc", 1))
    elif how == "kind":
        man.write_text(text.replace(" static ", " statik ", 1))
    elif how == "no_static":
        lines = [ln for ln in text.splitlines() if " static " not in ln and not ln.startswith("end")]
        man.write_text("\n".join(lines + [f"end {len(lines) - 1}"]) + "\n")
    elif how == "no_header":
        man.write_text(text.replace("pfd_runs 1\n", ""))
    elif how == "missing_wave":
        (folder / "f1").unlink()
    elif how == "short_wave":
        data = np.loadtxt(folder / "f1")
        np.savetxt(folder / "f1", data[: data.shape[0] // 2])
    elif how == "nan_wave":
        data = np.loadtxt(folder / "f1")
        data[5, 1] = np.nan
        np.savetxt(folder / "f1", data)
    elif how == "columns":
        data = np.loadtxt(folder / "f1")
        np.savetxt(folder / "f1", data[:, :3])
    elif how == "text_wave":
        (folder / "f1").write_text("0 0 0 0\nnot numbers here\n")
    elif how == "no_zero_phase":
        lines = text.splitlines()
        zero = [ln for ln in lines if " transfer " in ln and ln.split()[10] == ln.split()[12]]
        assert len(zero) == 1
        lines = [ln for ln in lines if ln != zero[0] and not ln.startswith("end")]
        man.write_text("\n".join(lines + [f"end {len(lines) - 1}"]) + "\n")
    else:
        raise AssertionError(how)


CORRUPTIONS = ["no_manifest", "no_end", "count", "garbled_line", "not_number", "kind", "no_static",
               "no_header", "missing_wave", "short_wave", "nan_wave", "columns", "text_wave",
               "no_zero_phase"]


@pytest.mark.parametrize("how", CORRUPTIONS)
def test_bad_input_fails(tmp_path, how):
    make_folder(tmp_path)
    corrupt(tmp_path, how)
    with pytest.raises(pfd_post.BenchError):
        pfd_post.analyse(tmp_path)


def test_script_exits_nonzero_and_prints_no_figure(tmp_path):
    make_folder(tmp_path)
    corrupt(tmp_path, "short_wave")
    res = subprocess.run([sys.executable, str(ROOT / "benches" / "pfd_post.py"), str(tmp_path)],
                         capture_output=True, text=True)
    assert res.returncode != 0
    assert "=" not in res.stdout


def test_script_prints_the_row_figure(tmp_path):
    make_folder(tmp_path)
    res = subprocess.run([sys.executable, str(ROOT / "benches" / "pfd_post.py"), str(tmp_path)],
                         capture_output=True, text=True)
    assert res.returncode == 0
    assert "wrong_sign_cycles = 0" in res.stdout.splitlines()


def test_static_line_settled_leaves_out_the_first_cycle(tmp_path):
    make_folder(tmp_path, bad_static=True)          # static run: one DN cycle (k = 2) among 5 ns UP cycles
    line = [ln for ln in pfd_post.analyse(tmp_path) if ln.startswith("static ")]
    assert line == ["static dly_ns 3.000 cycles 6 wrong 1 worst_ps -300.0 settled_ps -300.0"]
    make_folder(tmp_path)                           # ideal: every cycle 3 ns
    line = [ln for ln in pfd_post.analyse(tmp_path) if ln.startswith("static ")]
    assert line == ["static dly_ns 3.000 cycles 6 wrong 0 worst_ps 3000.0 settled_ps 3000.0"]
    r = run(kind="static", tr=2e-9, td=5e-9)
    t, up, dn = wrong_cycle_wave(r, {0})            # only the first cycle is wrong
    rows = pfd_post.cycle_nets(r, t, up, dn)
    assert pfd_post.judge(rows)[2] == pytest.approx(-300e-12, abs=1e-14)
    assert pfd_post.judge(rows[1:])[2] == pytest.approx(5e-9, abs=1e-14)


def test_transfer_runs_alone_for_the_model_fit(tmp_path):
    """The model's fit runs the transfer runs only: the bench's analysis refuses such a folder, the
    fit's (need=("transfer",)) reads the same transfer lines from it."""
    make_folder(tmp_path)
    full = [ln for ln in pfd_post.analyse(tmp_path) if ln.startswith("transfer ")]
    man = tmp_path / "pfd_runs.txt"
    kept = [ln for ln in man.read_text().splitlines() if not ln.startswith(("run f0 ", "run f1 ", "end"))]
    man.write_text("\n".join(kept + [f"end {len(kept) - 1}"]) + "\n")
    with pytest.raises(pfd_post.BenchError, match="no offset run"):
        pfd_post.analyse(tmp_path)
    alone = pfd_post.analyse(tmp_path, need=("transfer",))
    assert [ln for ln in alone if ln.startswith("transfer ")] == full
    assert figures(alone)["reset_ps"] == pytest.approx(210, abs=0.2)
    man.write_text("pfd_runs 1\nend 0\n")
    with pytest.raises(pfd_post.BenchError, match="no transfer run"):
        pfd_post.analyse(tmp_path, need=("transfer",))
