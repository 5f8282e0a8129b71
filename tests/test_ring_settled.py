"""Known-answer tests of the settled ring's figures (benches/ring_settled.py)."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ring_post  # noqa: E402
import ring_settled as rs  # noqa: E402

VDD = 1.8
GRID = [0.0, 0.45, 0.55, 0.675, 0.9, 1.125, VDD - 0.55, VDD - 0.45, VDD]


def ring_log(gate=lambda b, v: 0.25, f0=0.5, step=0.2, kv=0.4):
    """A ring deck log of straight bands f = f0 + step*b + kv*(v - 0.45) GHz; gate(b, v) is the read step in mV."""
    lines = [f"ringbench vdd {VDD}"]
    for b in range(8):
        for v in GRID:
            f = f0 + step * b + kv * (v - 0.45)
            rise = [8.1e-9 + k / (f * 1e9) for k in range(6)]
            fall = [r + 0.5 / (f * 1e9) for r in rise]
            lines.append(f"curve band {b} vctrl {v:g} f_ghz {5 / (rise[-1] - rise[0]) / 1e9:.6f}")
            lines.append(f"edges band {b} vctrl {v:g} rise " + " ".join(f"{t:.6e}" for t in rise) + " fall "
                         + " ".join(f"{t:.6e}" for t in fall) + " power_mw 1 vtop_v 0.9")
            lines.append(f"gate band {b} vctrl {v:g} hold_ns 6 before_v 0.263 release_v 0.2635 "
                         f"read_v {0.263 + gate(b, v) * 1e-3:.7f}")
    return "\n".join(lines) + "\n"


def chosen(text):
    vdd, points = ring_post.parse(text)
    return rs.points_to_check(vdd, points, ring_post.figures(vdd, points)), points


def test_max_step_follows_the_ring_deck():
    assert rs.max_step_s(1.2) == pytest.approx(1 / (75 * 1.2e9), rel=1e-9)
    assert rs.max_step_s(0.3) == pytest.approx(20e-12)
    assert rs.max_step_s(2.5) == pytest.approx(7e-12)
    with pytest.raises(rs.SettledError):
        rs.max_step_s(0.0)


def test_points_lock_high_and_largest_step():
    # bands f = 0.5 + 0.2 b + 0.4 (v - 0.45): at vdd/2 band 3 is nearest 1.2 GHz (1.28), crossing at 0.7 V
    points, parsed = chosen(ring_log(gate=lambda b, v: 1.7 if (b, v) == (2, 0.55) else 0.25))
    assert [p[0] for p in points] == ["lock", "high", "step"]
    label, band, vctrl, f = points[0]
    assert band == 3 and vctrl == pytest.approx(0.7, abs=2e-5) and f == pytest.approx(1.2, rel=1e-5)
    assert points[1][1:3] == (7, pytest.approx(VDD - 0.45))
    assert points[1][3] == pytest.approx(0.5 + 1.4 + 0.36, rel=1e-5)
    assert points[2][1:3] == (2, pytest.approx(0.55)) and points[2][3] == pytest.approx(0.94, rel=1e-5)
    assert rs.gate_before_v(parsed, 3, 0.7) == pytest.approx(0.263)


def test_step_point_at_the_high_point_runs_once():
    points, _ = chosen(ring_log(gate=lambda b, v: -2.0 if (b, v) == (7, VDD - 0.45) else 0.25))
    assert [p[0] for p in points] == ["lock", "high+step"]


def test_no_lock_point_fails():
    with pytest.raises(rs.SettledError, match="lock"):
        chosen(ring_log(f0=0.3, step=0.05))


def sampled(f_ghz, phase=0.0, n=20000, dt=5e-12, t0=11.96e-6, sign=1.0):
    time = [t0 + k * dt for k in range(n)]
    wave = [0.9 + sign * 0.9 * math.sin(2 * math.pi * f_ghz * 1e9 * (t - t0) + phase) for t in time]
    return time, wave


def test_window_frequency_known():
    time, wave = sampled(1.25)
    assert rs.window_frequency_ghz(time, wave, 0.9) == pytest.approx(1.25, rel=1e-5)
    time, wave = sampled(0.8, phase=1.0)
    assert rs.window_frequency_ghz(time, wave, 0.9) == pytest.approx(0.8, rel=1e-5)


def test_crossings_are_rising_edges_only():
    # sin from its mean: rising crossings at whole periods; the inverted wave's fall half a period later
    time, wave = sampled(1.0, n=4000)
    up = rs.rising_crossings(time, wave, 0.9)
    assert up[0] == pytest.approx(11.961e-6, abs=1e-13)
    time, inverted = sampled(1.0, n=4000, sign=-1.0)
    assert rs.rising_crossings(time, inverted, 0.9)[0] == pytest.approx(11.9605e-6, abs=1e-13)


def test_window_frequency_bad_inputs_fail():
    time, wave = sampled(1.0, n=300)
    with pytest.raises(rs.SettledError, match="crossings"):
        rs.window_frequency_ghz(time, wave, 0.9)
    time, wave = sampled(1.0)
    with pytest.raises(rs.SettledError, match="order"):
        rs.window_frequency_ghz(time[::-1], wave[::-1], 0.9)


def test_mean_and_difference():
    time = [0.0, 1e-9, 2e-9]
    assert rs.mean(time, [0.2, 0.4, 0.6]) == pytest.approx(0.4)
    assert rs.mean(time, [0.0, 1.0, 0.0]) == pytest.approx(0.5)
    assert rs.diff_pct(1.2, 1.206) == pytest.approx(0.5)
    assert rs.diff_pct(1.206, 1.2) == pytest.approx(-100 * 0.006 / 1.206)


def test_probe_names():
    deck = "save v(xr.xbank.ngp)\n"
    flat = ".subckt pll_ring vdda vss en\nX1 a xbank_ngp vss res\n.ends\n"
    hier = ".subckt pll_ring vdda vss en\nxbank vdda vss vctrl pll_ring_bank\n.ends\n"
    assert rs.probe_names(deck, flat) == "save v(xr.xbank_ngp)\n"
    assert rs.probe_names(deck, hier) == deck
    with pytest.raises(rs.SettledError):
        rs.probe_names(deck, ".subckt pll_ring a b\nX1 a b res\n.ends\n")
    with pytest.raises(rs.SettledError):
        rs.probe_names(deck, ".subckt pll_bias a b\n.ends\n")


def test_read_window(tmp_path):
    path = tmp_path / "settled.txt"
    path.write_text(" time v(ck) v(xr.xbank_ngp) v(xr.vtop)\n 1e-9 0.1 0.26 0.9\n 2e-9 1.7 0.26 0.91\n")
    time, ck, gate, vtop = rs.read_window(path)
    assert time == [1e-9, 2e-9] and ck == [0.1, 1.7] and vtop == [0.9, 0.91]
    for bad in ("t\n 1e-9 0.1 0.26\n 2e-9 0.2 0.26\n", "t\n 1e-9 0.1 x 0.9\n 2e-9 0.2 0.2 0.9\n",
                "t\n 1e-9 0.1 nan 0.9\n 2e-9 0.2 0.2 0.9\n", "t\n 1e-9 0.1 0.2 0.9\n", ""):
        path.write_text(bad)
        with pytest.raises(rs.SettledError):
            rs.read_window(path)
    with pytest.raises(rs.SettledError, match="missing"):
        rs.read_window(tmp_path / "none.txt")


def corner_log(diffs=(0.1, -0.2, 0.3), labels=("lock", "high", "step")):
    lines = ["ring deck: f_high_ghz 1.6"]
    for label, diff in zip(labels, diffs):
        settled = 1.2
        deck = settled * (1 + diff / 100)
        lines.append(rs.settled_line(label, 5, 0.825, deck, settled, 0.05, 1.05))
    return "\n".join(lines) + "\ndiff_max_pct = 0.3\n"


def test_summary_passes_and_misses(tmp_path):
    (tmp_path / "tt.log").write_text(corner_log())
    (tmp_path / "ss_hot.log").write_text(corner_log(diffs=(0.1, 0.45), labels=("lock", "high+step")))
    lines, ok = rs.summary(tmp_path, ["tt", "ss_hot"])
    assert ok and len(lines) == 2 + 3 + 2
    assert "| ss_hot | high+step | 5 | 0.8250 | 1.2054 | 1.2000 | +0.450 |" in lines[-1]
    # a point over 0.5 % fails the summary, whichever corner and sign it is in
    for name, diffs in (("tt", (0.1, -0.6, 0.0)), ("ss_hot", (0.7, 0.1, 0.1))):
        other = "ss_hot" if name == "tt" else "tt"
        (tmp_path / f"{name}.log").write_text(corner_log(diffs=diffs))
        (tmp_path / f"{other}.log").write_text(corner_log())
        lines, ok = rs.summary(tmp_path, ["tt", "ss_hot"])
        assert not ok and any("(over 0.5)" in line for line in lines)


def test_summary_bad_logs_fail(tmp_path):
    with pytest.raises(rs.SettledError, match="missing"):
        rs.summary(tmp_path, ["tt"])
    cases = [corner_log(labels=("lock", "high")),                       # the step point is missing
             corner_log().replace("deck_ghz", "deck_ghx", 1),           # garbled
             corner_log().replace("diff_pct 0.1000", "diff_pct 0.9000"),  # figure disagrees with its frequencies
             corner_log().replace("gate_mv 0.050", "gate_mv nan", 1),
             corner_log(labels=("lock", "high", "high")),
             "ring deck: nothing ran\n"]
    for text in cases:
        (tmp_path / "tt.log").write_text(text)
        with pytest.raises(rs.SettledError):
            rs.summary(tmp_path, ["tt"])


def test_main_summary_exit_codes(tmp_path, capsys, monkeypatch):
    (tmp_path / "tt.log").write_text(corner_log())
    assert rs.main(["ring_settled.py", "summary", str(tmp_path), "tt"]) == 0
    assert "| tt | lock |" in capsys.readouterr().out
    (tmp_path / "tt.log").write_text(corner_log(diffs=(0.1, 0.2, 0.51)))
    assert rs.main(["ring_settled.py", "summary", str(tmp_path), "tt"]) == 1
    assert rs.main(["ring_settled.py", "summary", str(tmp_path), "ff_hot"]) == 1
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert rs.main(["ring_settled.py", "run"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
