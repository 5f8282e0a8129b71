"""Tests of the gate bench's measurement code (benches/chain_measure.py): pulses, the shortest pulse,
duty, edges, phases against a clock and the burst check. Known answers, both orders where a worst is
picked, and missing or garbled input, which must fail."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import chain_measure as cm  # noqa: E402

VDD = 1.8
PER = 1 / 1.2e9


def square(edges, t_end, dt=0.5e-12, start=0.0, ramp=20e-12):
    """A clock with linear ramps: edges is a list of (time of the mid-level crossing, new level 0/1)."""
    t = np.arange(0, t_end, dt)
    v = np.full(t.shape, start * VDD)
    level = start
    for te, lv in sorted(edges):
        frac = np.clip((t - (te - ramp / 2)) / ramp, 0, 1)
        v = np.where(t >= te - ramp / 2, (level + (lv - level) * frac) * VDD, v)
        level = lv
    return t, v


def clock_edges(n, period, duty, t0):
    out = []
    for k in range(n):
        out += [(t0 + k * period, 1), (t0 + k * period + duty * period, 0)]
    return out


def test_crossings_known_times():
    t, v = square(clock_edges(5, PER, 0.4, 1e-9), 1e-9 + 5.5 * PER)
    r, f = cm.crossings(t, v, VDD / 2)
    assert np.allclose(r, 1e-9 + PER * np.arange(5), atol=1e-14)
    assert np.allclose(f, 1e-9 + PER * (np.arange(5) + 0.4), atol=1e-14)


def test_min_pulse_known_high_runt():
    edges = clock_edges(6, PER, 0.5, 1e-9)
    edges[6] = (1e-9 + 3 * PER, 1)
    edges[7] = (1e-9 + 3 * PER + 0.3 * PER, 0)  # one high pulse of 30 %
    t, v = square(edges, 1e-9 + 6.5 * PER)
    pct, start, kind = cm.min_pulse_pct(t, v, VDD / 2, PER)
    assert pct == pytest.approx(30.0, abs=0.01)
    assert kind == "high"
    assert start == pytest.approx(1e-9 + 3 * PER, abs=1e-14)


def test_min_pulse_low_runt_and_factor_two():
    # a low pulse of 20 % (high 80 %) must be found, not the high one, and not twice its size
    edges = clock_edges(4, PER, 0.5, 1e-9)
    edges[1] = (1e-9 + 0.8 * PER, 0)
    t, v = square(edges, 1e-9 + 4.5 * PER)
    pct, _, kind = cm.min_pulse_pct(t, v, VDD / 2, PER)
    assert pct == pytest.approx(20.0, abs=0.01)
    assert kind == "low"


def test_min_pulse_picks_worst_in_both_orders():
    a = clock_edges(3, PER, 0.5, 1e-9)
    a[1] = (1e-9 + 0.35 * PER, 0)   # 35 % first
    a[5] = (1e-9 + 2.45 * PER, 0)   # 45 % later
    t, v = square(a, 1e-9 + 3.5 * PER)
    assert cm.min_pulse_pct(t, v, VDD / 2, PER)[0] == pytest.approx(35.0, abs=0.01)
    b = clock_edges(3, PER, 0.5, 1e-9)
    b[1] = (1e-9 + 0.45 * PER, 0)   # 45 % first
    b[5] = (1e-9 + 2.35 * PER, 0)   # 35 % later
    t, v = square(b, 1e-9 + 3.5 * PER)
    assert cm.min_pulse_pct(t, v, VDD / 2, PER)[0] == pytest.approx(35.0, abs=0.01)


def test_min_pulse_window_and_partial_pulses():
    # the part before the first crossing is not a whole pulse: a clock that starts high is not a runt
    t, v = square(clock_edges(4, PER, 0.5, 1e-9) + [(0.95e-9, 0)], 1e-9 + 4.5 * PER, start=1)
    pct, _, _ = cm.min_pulse_pct(t, v, VDD / 2, PER, t_from=0.99e-9)
    assert pct == pytest.approx(50.0, abs=0.01)


def test_min_pulse_no_toggle_fails():
    t = np.linspace(0, 10e-9, 1000)
    with pytest.raises(cm.ChainMeasureError):
        cm.min_pulse_pct(t, np.zeros_like(t), VDD / 2, PER)
    with pytest.raises(cm.ChainMeasureError):
        cm.min_pulse_pct(t, np.zeros_like(t), VDD / 2, 0.0)


def test_garbled_waveform_fails():
    t = np.linspace(0, 10e-9, 1000)
    v = np.sin(t * 1e10)
    v[10] = np.nan
    with pytest.raises(cm.ChainMeasureError):
        cm.crossings(t, v, 0.0)
    with pytest.raises(cm.ChainMeasureError):
        cm.crossings(t, v[:-1], 0.0)
    with pytest.raises(cm.ChainMeasureError):
        cm.crossings(t[::-1], np.sin(t * 1e10), 0.0)


def test_duty_known_and_not_inverted():
    t, v = square(clock_edges(10, PER, 0.38, 1e-9), 1e-9 + 10.5 * PER)
    assert cm.duty_pct(t, v, VDD / 2, 1e-9, 1e-9 + 10 * PER) == pytest.approx(38.0, abs=0.01)
    t, v = square(clock_edges(10, PER, 0.62, 1e-9), 1e-9 + 10.5 * PER)
    assert cm.duty_pct(t, v, VDD / 2, 1e-9, 1e-9 + 10 * PER) == pytest.approx(62.0, abs=0.01)
    with pytest.raises(cm.ChainMeasureError):
        cm.duty_pct(t, v, VDD / 2, 20e-9, 21e-9)


def test_mean_period():
    t, v = square(clock_edges(10, 1e-9, 0.5, 1e-9), 11e-9)
    assert cm.mean_period(t, v, VDD / 2, 0, 11e-9) == pytest.approx(1e-9, rel=1e-6)
    with pytest.raises(cm.ChainMeasureError):
        cm.mean_period(t, v, VDD / 2, 30e-9, 31e-9)


def test_edge_rate_known_ramps():
    # a 20 ps ramp (0-100 %) has a 20-80 % time of 12 ps; rise and fall not swapped
    t, v = square(clock_edges(5, PER, 0.5, 1e-9), 1e-9 + 5.5 * PER, dt=0.1e-12, ramp=20e-12)
    rise, fall = cm.edge_rate_ps(t, v, VDD, 0.5e-9, 1e-9 + 5 * PER)
    assert rise == pytest.approx(12.0, abs=0.2)
    assert fall == pytest.approx(12.0, abs=0.2)
    t2 = np.arange(0, 3e-9, 0.1e-12)
    slow_fall = np.interp(t2, [0, 1e-9, 1.1e-9, 2e-9, 2.05e-9], [0, 0, VDD, VDD, 0])
    rise, fall = cm.edge_rate_ps(t2, slow_fall, VDD, 0, 3e-9)
    assert rise == pytest.approx(60.0, abs=0.5)
    assert fall == pytest.approx(30.0, abs=0.5)


def test_phase_to_edges_sign_and_wrap():
    edges = 1e-9 + PER * np.arange(10)
    ph = cm.phase_to_edges([1e-9 + 3 * PER + 10e-12, 1e-9 + 5 * PER - 7e-12, 1e-9 + 2 * PER + 0.6 * PER], edges, PER)
    assert ph[0] == pytest.approx(10e-12, abs=1e-16)
    assert ph[1] == pytest.approx(-7e-12, abs=1e-16)
    assert ph[2] == pytest.approx(-0.4 * PER, abs=1e-16)
    with pytest.raises(cm.ChainMeasureError):
        cm.phase_to_edges([1e-9], [], PER)
    with pytest.raises(cm.ChainMeasureError):
        cm.phase_to_edges([100e-9], edges, PER)


def test_largest_gap_finds_hole_and_ends():
    p = np.arange(-20, 21, 2) * 1e-12
    assert cm.largest_gap(p, -20e-12, 20e-12) == pytest.approx(2e-12)
    holed = np.delete(p, [10, 11])  # 0 and 2 ps missing: a 6 ps hole
    assert cm.largest_gap(holed, -20e-12, 20e-12) == pytest.approx(6e-12)
    assert cm.largest_gap(p[5:], -20e-12, 20e-12) == pytest.approx(10e-12)  # uncovered start
    assert cm.largest_gap([], -20e-12, 20e-12) == pytest.approx(40e-12)


def test_burst_failures_counts_missing_and_extra():
    rises = list(1e-9 + PER * np.arange(4))                 # 4 pulses: good
    rises += list(20e-9 + PER * np.array([0, 1, 3, 4]))     # 4 pulses with one missing inside: 1
    rises += list(40e-9 + PER * np.arange(7))               # 7 pulses: 1
    windows = [(0.9e-9, 0.9e-9 + 8 * PER), (19.9e-9, 19.9e-9 + 8 * PER), (39.9e-9, 39.9e-9 + 8 * PER),
               (60e-9, 60e-9 + 8 * PER)]                  # last: none at all: 1
    assert cm.burst_failures(rises, windows[:1], PER) == 0
    assert cm.burst_failures(rises, windows[1:2], PER) == 1
    assert cm.burst_failures(rises, windows[2:3], PER) == 1
    assert cm.burst_failures(rises, windows[3:], PER) == 1
    assert cm.burst_failures(rises, windows, PER) == 3


def test_chain_delay_known_and_missing():
    ck = 1e-9 + PER * np.arange(20)
    out = ck + 150e-12
    assert cm.chain_delay(ck, out, 0, 30e-9) == pytest.approx(150e-12, abs=1e-16)
    # one late output edge does not move the median
    out2 = out.copy()
    out2[5] += 50e-12
    assert cm.chain_delay(ck, out2, 0, 30e-9) == pytest.approx(150e-12, abs=1e-16)
    with pytest.raises(cm.ChainMeasureError):
        cm.chain_delay(ck, out[:5], 0, 30e-9)
    with pytest.raises(cm.ChainMeasureError):
        cm.chain_delay(ck, out, 50e-9, 60e-9)


def test_phase_after_known_and_stopped_clock():
    edges = 1e-9 + PER * np.arange(10)
    ph = cm.phase_after([1e-9 + 3 * PER + 0.25 * PER, 1e-9 + 5 * PER + 0.9 * PER, 1e-9 + 2 * PER], edges, PER)
    assert ph[0] == pytest.approx(0.25 * PER, abs=1e-16)
    assert ph[1] == pytest.approx(0.9 * PER, abs=1e-16)
    assert ph[2] == pytest.approx(0.0, abs=1e-16)
    with pytest.raises(cm.ChainMeasureError):
        cm.phase_after([0.5e-9], edges, PER)          # before the clock runs
    with pytest.raises(cm.ChainMeasureError):
        cm.phase_after([1e-9 + 12 * PER], edges, PER)  # the clock stopped two periods before


def test_stopped_input_cut_pulse_may_pass_or_not():
    # ck runs from 1 ns, 45 % high; the ring's en falls at 1 ns + 5.2 periods (inside the 6th pulse,
    # 0.2 periods after its start): that pulse is cut to 0.2 periods; the gate is cleared 2 periods later
    starts = 1e-9 + PER * np.arange(6)
    widths = np.full(6, 0.45 * PER)
    widths[5] = 0.2 * PER
    ck = list(zip(starts, widths))
    win = [(0.9e-9, 1e-9 + 5.2 * PER, 1e-9 + 7.2 * PER)]
    d = 150e-12
    whole = 0.9 * 0.45 * PER
    # all six through, or the cut one swallowed: no failure either way
    assert cm.stopped_input_failures(ck, starts + d, win, d, whole) == (0, 6, 1, 1, 6)
    assert cm.stopped_input_failures(ck, starts[:5] + d, win, d, whole) == (0, 6, 1, 0, 5)
    # a whole pulse missing is a failure (the cut one passed, the 3rd not), and so are two missing
    assert cm.stopped_input_failures(ck, np.delete(starts, 2) + d, win, d, whole)[0] == 1
    assert cm.stopped_input_failures(ck, starts[:4] + d, win, d, whole)[0] == 1
    assert cm.stopped_input_failures(ck, starts[:3] + d, win, d, whole)[0] == 2
    # an output pulse half a period late is not that ck pulse's: missing and extra
    late = (starts + d).copy()
    late[1] += 0.5 * PER
    assert cm.stopped_input_failures(ck, late, win, d, whole)[0] == 2
    # two output pulses from the one cut pulse: one too many
    twice = np.sort(np.append(starts + d, starts[5] + d + 30e-12))
    assert cm.stopped_input_failures(ck, twice, win, d, whole)[0] == 1
    # an extra output pulse is a failure
    extra = np.sort(np.append(starts + d, 1e-9 + 6.5 * PER + d))
    assert cm.stopped_input_failures(ck, extra, win, d, whole)[0] == 1


def test_stopped_input_short_pulse_not_cut_by_the_stop_must_pass():
    starts = 1e-9 + PER * np.arange(6)
    widths = np.full(6, 0.45 * PER)
    d, whole = 150e-12, 0.9 * 0.45 * PER
    # a short pulse that ends before the stop (not the stop's doing) must pass
    short = widths.copy()
    short[2] = 0.2 * PER
    win = [(0.9e-9, 1e-9 + 5.6 * PER, 1e-9 + 7.6 * PER)]
    assert cm.stopped_input_failures(list(zip(starts, short)), starts + d, win, d, whole) == (0, 6, 0, 0, 6)
    assert cm.stopped_input_failures(list(zip(starts, short)), np.delete(starts, 2) + d, win, d, whole)[0] == 1
    # a whole-width pulse over the stop (ck fell by itself just after it) is whole and must pass
    win2 = [(0.9e-9, 1e-9 + 5.4 * PER, 1e-9 + 7.4 * PER)]
    assert cm.stopped_input_failures(list(zip(starts, widths)), starts[:5] + d, win2, d, whole)[0] == 1


def test_stopped_input_garbled_fails():
    ck = [(1e-9, 0.45 * PER)]
    with pytest.raises(cm.ChainMeasureError):
        cm.stopped_input_failures(ck, [], [(2e-9, 1.5e-9, 3e-9)], 0, 1e-10)   # window out of order
    with pytest.raises(cm.ChainMeasureError):
        cm.stopped_input_failures(ck, [], [(5e-9, 6e-9, 7e-9)], 0, 1e-10)     # no ck pulse in it
    with pytest.raises(cm.ChainMeasureError):
        cm.stopped_input_failures(ck, [], [(0.5e-9, 1.2e-9, 3e-9)], 0, 0)     # no whole width


def test_stopped_input_pulse_rising_just_after_the_stop_is_cut():
    # en falls 2 % of a period before ck's 6th rise; ck still rises (the NAND's delay) and is cut to
    # 5 % of a period: that last pulse may pass or not; a short pulse before it may not be lost
    starts = 1e-9 + PER * np.arange(6)
    widths = np.full(6, 0.45 * PER)
    widths[5] = 0.05 * PER
    ck = list(zip(starts, widths))
    win = [(0.9e-9, 1e-9 + 4.98 * PER, 1e-9 + 7 * PER)]
    d, whole = 150e-12, 0.9 * 0.45 * PER
    assert cm.stopped_input_failures(ck, starts[:5] + d, win, d, whole) == (0, 6, 1, 0, 5)
    assert cm.stopped_input_failures(ck, starts + d, win, d, whole) == (0, 6, 1, 1, 6)
    # the same short pulse not last in the window (ck ran on after it): it must pass
    ck2 = ck + [(1e-9 + 6 * PER, 0.45 * PER)]
    win2 = [(0.9e-9, 1e-9 + 4.98 * PER, 1e-9 + 7.5 * PER)]
    out2 = np.append(starts[:5], 1e-9 + 6 * PER) + d
    assert cm.stopped_input_failures(ck2, out2, win2, d, whole)[0] == 1

