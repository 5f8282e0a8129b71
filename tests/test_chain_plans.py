"""Tests of the gate and div benches' run plans (benches/gate.py, benches/divrange.py): the live sweep's
burst vectors, the stop part's controller edges, the probe's frequency and the counting windows."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import divrange  # noqa: E402
import gate  # noqa: E402
from chain import BenchError  # noqa: E402

VDD = 1.8
PER = 1 / 1.2e9


def test_burst_vectors_known_lines():
    lines = gate.burst_vectors([("fall", -26e-12), ("rise", 4e-12)], PER, VDD)
    assert lines[0] == ".control" and lines[-1] == ".endc"
    assert "let nburst = 2" in lines
    assert "let phase = vector(2)" in lines
    assert "let phase[0] = -2.600000e-11" in lines
    assert "let onrise[0] = 0" in lines and "let onrise[1] = 1" in lines
    assert f"let period = {PER:.6e}" in lines


def test_burst_vectors_without_bursts():
    lines = gate.burst_vectors([], PER, VDD)
    assert "let nburst = 0" in lines
    assert not any(line.startswith("let phase[") for line in lines)


def test_burst_vectors_unknown_edge_fails():
    with pytest.raises(BenchError):
        gate.burst_vectors([("middle", 0.0)], PER, VDD)


def test_stop_plan_cases_and_order():
    t0 = 500e-9
    plan = gate.stop_plan(t0, PER)
    assert len(plan["c_windows"]) == 10
    assert len(plan["r5_windows"]) == 19
    for key in ("ring", "gate", "grst"):
        times = [t for t, _ in plan[key]]
        assert times == sorted(times)
        assert min(np.diff(times)) > gate.EDGE
    ring_drops = [t for t, level in plan["ring"] if level == 0]
    assert len(ring_drops) == 30 and min(ring_drops) > t0
    assert plan["gate"][0] == (t0, 1)
    assert plan["steady"] == (t0 + 6 * PER, t0 + 16 * PER)
    assert plan["start"] == t0 < plan["c_end"] < plan["end"]
    # R5's ring_en drops: 20 phases, k/20 of a period apart after the restart before each
    drops = sorted((t - t0) % PER for t in ring_drops[10:])
    assert len(drops) == 20


def test_planned_phases_keep_their_spans():
    fine = gate.np_range(*gate.FINE)
    assert fine[0] == pytest.approx(-26e-12) and fine[-1] == pytest.approx(60e-12)
    assert max(np.diff(fine)) <= gate.FINE[2] + 1e-15
    rise = gate.np_range(*gate.RISE_FINE)
    assert rise[0] == pytest.approx(-28e-12) and rise[-1] == pytest.approx(28e-12)


def test_fill_phases_fill_only_wide_gaps():
    got = np.array([0.0, 1.0, 3.1, 4.0, 6.5, 7.0]) * 1e-12
    fill = gate.fill_phases(got, 0.0, 7.0e-12, 2.0e-12, 1.2e-12)
    assert np.allclose(np.array(fill) * 1e12, [2.05, 4.0 + 2.5 / 3, 4.0 + 5.0 / 3])
    merged = np.sort(np.concatenate([got, fill]))
    assert max(np.diff(merged)) <= 1.2e-12 + 1e-18


def test_fill_phases_count_the_span_ends():
    fill = gate.fill_phases([3.0e-12], 0.0, 4.0e-12, 2.0e-12, 1.2e-12)
    assert np.allclose(np.array(fill) * 1e12, [1.0, 2.0])


def clock(f_ghz, t_end, t0=0.2e-9, dt=2e-12, ramp=30e-12):
    t = np.arange(0, t_end, dt)
    per = 1e-9 / f_ghz
    phase = ((t - t0) % per) / per
    v = np.where(phase < 0.5, VDD, 0.0)
    return {"time": t, "v(ck)": np.convolve(v, np.ones(int(ramp / dt)) / int(ramp / dt), mode="same")}


@pytest.mark.parametrize("f_ghz", [0.3, 1.2, 2.5])
def test_probe_reads_known_frequency(f_ghz):
    wave = clock(f_ghz, divrange.T_READ + 6 / f_ghz * 1e-9)
    assert divrange.probe_ghz(wave, VDD) == pytest.approx(f_ghz, rel=2e-3)


def test_probe_too_short_fails():
    wave = clock(0.3, divrange.T_READ + 2.5 / 0.3 * 1e-9)
    with pytest.raises(BenchError):
        divrange.probe_ghz(wave, VDD)


def test_counting_windows_hold_the_periods():
    f_ghz = 1.5
    per = 1e-9 / f_ghz
    _, rst_ev, p0_ev, p1_ev, segs, t_end = divrange.plan(f_ghz)
    assert [n for n, _, _ in segs] == [16, 20, 24]
    for n, t_rel, t_hold in segs:
        assert (t_hold - t_rel) / per == pytest.approx(divrange.LATENCY + divrange.NEED * n)
    # p changes only while rstn holds the divider
    holds = [(segs[i][2], segs[i + 1][1]) for i in range(2)]
    for t, _ in p0_ev + p1_ev:
        assert any(a < t < b for a, b in holds)
    assert t_end > segs[-1][2]


def test_counting_run_starts_late_enough():
    _, _, _, _, segs, _ = divrange.plan(0.3)
    assert segs[0][1] == pytest.approx(10 / 0.3 * 1e-9)
    _, _, _, _, segs, _ = divrange.plan(2.0, 3e-9)
    assert segs[0][1] == pytest.approx(5e-9)
