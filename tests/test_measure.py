"""Tests of the loop bench's measurement code (benches/measure.py): known answers, both orders,
and missing or garbled inputs."""

import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

T = 20e-9


def ramp_clock(t, delay, period=T, level=1.8):
    """Sine clock with rising mid-level crossings at delay + k*period."""
    return level / 2 * (1 + np.sin(2 * np.pi * (t - delay) / period))


def test_rising_edges_known_times():
    t = np.linspace(0, 10 * T, 200001)
    edges = measure.rising_edges(t, ramp_clock(t, 3e-9), 0.9)
    assert edges.size == 10
    assert np.allclose(edges, 3e-9 + T * np.arange(10), atol=1e-13)


def test_rising_edges_ignores_falling():
    t = np.linspace(0, 10 * T, 200001)
    v = ramp_clock(t, 3e-9)
    up = measure.rising_edges(t, v, 0.9)
    down = measure.rising_edges(t, 1.8 - v, 0.9)  # the falling crossings of v
    assert np.allclose(down - up[: down.size] if down[0] > up[0] else up - down[: up.size], T / 2, atol=1e-12)


def test_phase_error_sign_and_size():
    ref = 5e-9 + T * np.arange(30)
    end = ref[-1] + T / 2
    late = measure.phase_errors(ref, ref + 1e-9, T, end)[1]
    early = measure.phase_errors(ref, ref - 0.5e-9, T, end)[1]
    assert late.size == 30 and early.size == 30
    assert np.allclose(late, 1e-9)     # the reference leads: positive, exactly 1 ns (not 2, not -1)
    assert np.allclose(early, -0.5e-9)


def test_phase_error_pairs_nearest_edge_only():
    ref = T * np.arange(10)
    div = T * np.arange(-1, 10) + 0.6 * T  # 0.6 T late = 0.4 T early of the next: nearest is the next one
    times, errors = measure.phase_errors(ref, div[div > -T / 2], T, 9.5 * T)
    assert np.allclose(errors, -0.4 * T)
    assert times.size == 10


def test_phase_error_last_half_period_not_compared():
    ref = 5e-9 + T * np.arange(10)
    div = ref[:-1] + 2e-9  # the last divider edge would fall after the run's end
    times, errors = measure.phase_errors(ref, div, T, ref[-1] + 1e-9)
    assert times.size == 9 and np.allclose(errors, 2e-9)


def test_phase_error_divider_that_stops_fails():
    ref = 5e-9 + T * np.arange(60)
    div = ref + 0.1e-9
    stopped = div[:30]  # the divider stops halfway; 30 cycles would still pair
    with pytest.raises(measure.MeasureError, match="stopped"):
        measure.phase_errors(ref, stopped, T, ref[-1] + T)
    skipped = np.delete(div, 10)  # one missing edge mid-run
    with pytest.raises(measure.MeasureError, match="stopped or skipped"):
        measure.phase_errors(ref, skipped, T, ref[-1] + T)


def test_phase_error_extra_divider_edge_fails():
    ref = 5e-9 + T * np.arange(20)
    div = np.sort(np.append(ref + 0.1e-9, ref[5] + 0.55 * T))  # an extra edge between two pairs
    with pytest.raises(measure.MeasureError, match="adds edges"):
        measure.phase_errors(ref, div, T, ref[-1] + T)


def test_counts_per_period_known_and_wrong():
    fast = np.arange(0, 2000) * (T / 24)
    div = T * np.arange(0, 50) + 1e-12
    counts = measure.counts_per_period(div, fast)
    assert counts.size == 49 and np.all(counts == 24)
    div12 = (T / 2) * np.arange(0, 50) + 1e-12  # a divider that divides by 12
    assert np.all(measure.counts_per_period(div12, fast) == 12)
    with pytest.raises(measure.MeasureError):
        measure.counts_per_period(div[:1], fast)
    with pytest.raises(measure.MeasureError):
        measure.counts_per_period(T * np.arange(0, 200), fast)  # past the fast clock's edges


def test_step_error_known_and_both_orders():
    tran = 2e-9 * np.exp(-np.arange(60) / 8.0)
    model = tran.copy()
    model[3] += 0.3e-9   # 15 % of the 2 ns step
    model[40] -= 0.1e-9  # 5 %
    assert measure.step_error_pct(model, tran) == pytest.approx(15.0)
    # the larger difference last in the run, and the other sign
    model2 = tran.copy()
    model2[3] += 0.1e-9
    model2[50] -= 0.5e-9
    assert measure.step_error_pct(model2, tran) == pytest.approx(25.0)
    # the share is of the transistor run's step, not the model's: a model twice as large differs by 100 %
    assert measure.step_error_pct(2 * tran, tran) == pytest.approx(100.0)
    assert measure.step_error_pct(-tran, tran) == pytest.approx(200.0)  # wrong sign
    # a negative step
    assert measure.step_error_pct(-model, -tran) == pytest.approx(15.0)
    # a model that gives more cycles than compared: only the run's cycles count
    assert measure.step_error_pct(np.append(tran, 5e-9), tran) == pytest.approx(0.0)


def test_step_error_missing_or_garbled_fails():
    tran = 2e-9 * np.exp(-np.arange(30) / 8.0)
    with pytest.raises(measure.MeasureError, match="no phase error"):
        measure.step_error_pct(tran, [])
    with pytest.raises(measure.MeasureError, match="cycles"):
        measure.step_error_pct([], tran)
    with pytest.raises(measure.MeasureError, match="cycles"):
        measure.step_error_pct(tran[:10], tran)
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.step_error_pct(np.where(np.arange(30) == 4, np.nan, tran), tran)
    with pytest.raises(measure.MeasureError, match="no phase step"):
        measure.step_error_pct(tran, np.zeros(30))


def _bands(fs_at_mid):
    """Ring curve points: band b gives fs_at_mid[b] GHz at 0.9 V, 0.3 GHz/V."""
    return [(b, v, f + 0.3 * (v - 0.9)) for b, f in enumerate(fs_at_mid) for v in (0.45, 0.9, 1.35)]


def test_search_band_known_answers():
    # counts over 32 cycles at N = 24: floor(f / 24 * 32 * 20 ns) -> 32 needs f >= 1.2 GHz
    fs = [0.80, 0.90, 1.00, 1.10, 1.17, 1.26, 1.36, 1.46]
    band, picks = measure.search_band(_bands(fs), 24, 50e6, 0.9, 32, 64)
    # SAR: 4 (1.17, short: keep) -> 6 (1.36, long: drop) -> 5 (1.26, long: drop) -> c = 4;
    # PICK over 64 cycles: band 4 counts 62, band 5 counts 67: 4 is nearer
    assert picks == {4: 62, 5: 67}
    assert band == 4
    fs2 = [0.80, 0.90, 1.00, 1.10, 1.12, 1.21, 1.36, 1.46]
    band2, picks2 = measure.search_band(_bands(fs2), 24, 50e6, 0.9, 32, 64)
    assert picks2 == {4: 59, 5: 64} and band2 == 5  # the SAR's c + 1 when it is nearer
    # the same curves listed in the other order give the same pick
    assert measure.search_band(_bands(fs2)[::-1], 24, 50e6, 0.9, 32, 64)[0] == 5
    # every band too fast: the SAR ends at 0 and PICK keeps 0 or 1
    assert measure.search_band(_bands([1.3 + 0.1 * b for b in range(8)]), 24, 50e6, 0.9, 32, 64)[0] == 0
    # every band too slow: band 7, with no c + 1
    band7, picks7 = measure.search_band(_bands([0.5 + 0.05 * b for b in range(8)]), 24, 50e6, 0.9, 32, 64)
    assert band7 == 7 and list(picks7) == [7]


def test_search_band_curve_not_spanning_fails():
    points = [p for p in _bands([0.8 + 0.1 * b for b in range(8)]) if not (p[0] == 4 and p[1] == 0.45)]
    points = [p for p in points if not (p[0] == 4 and p[1] == 0.9)]
    with pytest.raises(measure.MeasureError, match="band 4"):
        measure.search_band(points, 24, 50e6, 0.9, 32, 64)


def test_residual_known_and_both_orders():
    tail_up = np.linspace(-0.01e-9, 0.01e-9, 20)
    errors = np.concatenate([[2e-9], np.zeros(10), tail_up])
    assert measure.residual_pct(errors) == pytest.approx(1.0)
    errors_down = np.concatenate([[2e-9], np.zeros(10), tail_up[::-1]])
    assert measure.residual_pct(errors_down) == pytest.approx(1.0)
    negative_start = np.concatenate([[-4e-9], np.zeros(10), tail_up])
    assert measure.residual_pct(negative_start) == pytest.approx(0.5)


def test_residual_needs_enough_cycles():
    with pytest.raises(measure.MeasureError):
        measure.residual_pct(np.ones(20) * 1e-9)


def test_settle_time():
    times = T * np.arange(100)
    errors = 2e-9 * np.exp(-np.arange(100) / 10.0)
    settled = measure.settle_time(times, errors)
    # p-p of a window starting at k is 2 ns * exp(-k/10) * (1 - exp(-1.9)) <= 20 ps
    k = int(np.ceil(-10 * np.log(0.01 / (1 - np.exp(-1.9)))))
    assert settled == pytest.approx(times[k])
    assert measure.settle_time(times, np.where(np.arange(100) % 2, 1e-9, -1e-9)) is None


def test_mean_power_sign_and_sum():
    t = np.linspace(0, 1e-6, 1001)
    vdda = -1e-3 * np.ones_like(t)           # 1 mA out of the supply's + node: it delivers power
    vddd = -2e-3 * (t > 0.5e-6)              # 2 mA in the second half only
    p = measure.mean_power(t, [(1.8, vdda), (1.8, vddd)], 0.0, 1e-6)
    assert p == pytest.approx(1.8e-3 + 1.8e-3, rel=2e-3)
    p_late = measure.mean_power(t, [(1.8, vdda), (1.8, vddd)], 0.6e-6, 0.9e-6)
    assert p_late == pytest.approx(1.8e-3 + 3.6e-3, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.mean_power(t, [(1.8, vdda)], 0.5e-6, 2e-6)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.read_raw(tmp_path / "absent.raw")


def test_garbled_raw_fails(tmp_path):
    bad = tmp_path / "bad.raw"
    bad.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 10\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n" + b"\0" * 16)
    with pytest.raises(measure.MeasureError, match="bytes of data"):
        measure.read_raw(bad)
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "empty.raw")


def test_no_edges_fails():
    with pytest.raises(measure.MeasureError, match="reference"):
        measure.phase_errors([], [1e-9], T, 1e-6)
    with pytest.raises(measure.MeasureError, match="divided"):
        measure.phase_errors([1e-9], [], T, 1e-6)


@pytest.mark.parametrize("filetype", ["binary", "ascii"])
def test_real_ngspice_raw(tmp_path, filetype):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = (ROOT / "tests/cases/two_sines.sp").read_text()
    deck = deck.replace(".control\n", f".control\nset filetype={filetype}\n")
    (tmp_path / "d.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "d.sp"], cwd=tmp_path, check=True, capture_output=True)
    wave = measure.read_raw(tmp_path / "two_sines.raw")
    a = measure.rising_edges(wave["time"], wave["v(a)"], 0.9)
    b = measure.rising_edges(wave["time"], wave["v(b)"], 0.9)
    errors = measure.phase_errors(a, b, T, wave['time'][-1])[1]
    assert np.allclose(errors, 1e-9, atol=2e-12)
    current = wave["i(va)"]
    assert np.allclose(current, -wave["v(a)"] / 1e3, atol=1e-9)  # ngspice's sign: into the + node


def test_curve_parse_and_pick_band():
    log = "\n".join(
        [f"curve band 0 vctrl {v:.3f} f_ghz {0.5 + 0.3 * v:.4f}" for v in (0.45, 0.9, 1.35)]
        + [f"curve band 1 vctrl {v:.3f} f_ghz {0.9 + 0.3 * v:.4f}" for v in (0.45, 0.9, 1.35)]
        + ["noise line f_ghz = 3"])
    points = measure.parse_curve(log)
    assert len(points) == 6
    band, v, slope = measure.pick_band(points, 1.2, 0.45, 1.35)
    assert band == 1 and v == pytest.approx(1.0) and slope == pytest.approx(0.3)
    # the same curves listed in the other order give the same pick
    assert measure.pick_band(points[::-1], 1.2, 0.45, 1.35)[:2] == (band, pytest.approx(1.0))
    # 0.95 GHz: band 0 crosses at 1.5 V (outside), band 1 at 0.167 V (outside)
    with pytest.raises(measure.MeasureError):
        measure.pick_band(points, 0.95, 0.45, 1.35)


def test_curve_missing_or_garbled():
    with pytest.raises(measure.MeasureError, match="no 'curve'"):
        measure.parse_curve("f_low_ghz = 0.5\n")
    with pytest.raises(measure.MeasureError, match="unparsed"):
        measure.parse_curve("curve band x vctrl 0.9 f_ghz 1.2\n")


def _window():
    t = np.linspace(0, 600e-9, 600001)
    return t, 100e-9, 500e-9  # 400 ns: 480 carrier and 20 reference periods


def test_spur_of_phase_modulation_known_answer():
    t, t0, t1 = _window()
    beta = 0.02  # narrow-band PM: each sideband beta/2 of the carrier -> 20 log10(0.01) = -40 dBc
    v = np.cos(2 * np.pi * 1.2e9 * t + beta * np.sin(2 * np.pi * 50e6 * t))
    assert measure.spur_dbc(t, v, 1.2e9, 50e6, t0, t1) == pytest.approx(-40.0, abs=0.1)


def test_spur_picks_the_larger_sideband_in_both_orders():
    t, t0, t1 = _window()
    wc, wr = 2 * np.pi * 1.2e9, 2 * np.pi * 50e6
    upper = np.cos(wc * t) + 0.03 * np.cos((wc + wr) * t) + 0.001 * np.cos((wc - wr) * t)
    lower = np.cos(wc * t) + 0.001 * np.cos((wc + wr) * t) + 0.03 * np.cos((wc - wr) * t)
    expect = 20 * np.log10(0.03)
    assert measure.spur_dbc(t, upper, 1.2e9, 50e6, t0, t1) == pytest.approx(expect, abs=0.05)
    assert measure.spur_dbc(t, lower, 1.2e9, 50e6, t0, t1) == pytest.approx(expect, abs=0.05)


def test_spur_square_wave_clean_and_window_checks():
    t, t0, t1 = _window()
    square = 0.9 * (1 + np.tanh(8 * np.sin(2 * np.pi * 1.2e9 * t)))  # a clock with smooth edges
    assert measure.spur_dbc(t, square, 1.2e9, 50e6, t0, t1) < -80
    with pytest.raises(measure.MeasureError, match="whole"):
        measure.spur_dbc(t, square, 1.2e9, 50e6, t0, t1 - 3e-9)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.spur_dbc(t, square, 1.2e9, 50e6, t0, 700e-9)


# CPU time of a bench: its own and its waited-for children's
BURN = """
import subprocess, sys, time
def burn(seconds):
    start = time.process_time()
    while time.process_time() - start < seconds:
        pass
if len(sys.argv) > 2:
    subprocess.run([sys.executable, __file__, sys.argv[2]], check=True)
burn(float(sys.argv[1]))
"""


def test_cpu_seconds_counts_self():
    before = measure.cpu_seconds()
    start = time.process_time()
    while time.process_time() - start < 0.3:
        pass
    assert 0.3 <= measure.cpu_seconds() - before < 0.4


def test_cpu_seconds_counts_child_and_grandchild(tmp_path):
    script = tmp_path / "burn.py"
    script.write_text(BURN)
    before = measure.cpu_seconds()
    subprocess.run([sys.executable, str(script), "0.4", "0.8"], check=True)
    spent = measure.cpu_seconds() - before
    # 0.4 s in the child, 0.8 s in the grandchild that it waits for, and two interpreter start-ups
    assert 1.2 <= spent < 1.6


def test_step_from_start_known_ramp_both_signs():
    t = np.linspace(0, 20e-9, 2001)
    up = 0.9 + 1e-3 * t / 10e-9            # 1 mV each 10 ns
    assert measure.step_from_start(t, up, 12e-9) == pytest.approx(1.2e-3, abs=1e-9)
    assert measure.step_from_start(t, 1.8 - up, 12e-9) == pytest.approx(-1.2e-3, abs=1e-9)
    # between samples: linear
    assert measure.step_from_start(t[::400], up[::400], 3e-9) == pytest.approx(0.3e-3, abs=1e-9)


def test_step_from_start_refuses_bad_input():
    t = np.linspace(0, 20e-9, 201)
    v = 0.9 + 0 * t
    with pytest.raises(measure.MeasureError):
        measure.step_from_start(t, v, 25e-9)
    with pytest.raises(measure.MeasureError):
        measure.step_from_start(t, v, 0.0)
    bad = v.copy()
    bad[5] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.step_from_start(t, bad, 10e-9)
    with pytest.raises(measure.MeasureError):
        measure.step_from_start(t, v[:-1], 10e-9)


def test_drift_per_us_reads_the_slope_through_a_ripple():
    t = np.linspace(0, 1e-6, 200001)
    period = 20e-9
    v = 0.8 + 25e-3 * t / 1e-6 + 5e-3 * np.sin(2 * np.pi * t / period)
    assert measure.drift_per_us(t, v, 0.4e-6, 0.8e-6, period) == pytest.approx(25e-3, rel=1e-3)
    assert measure.drift_per_us(t, 1.6 - v, 0.4e-6, 0.8e-6, period) == pytest.approx(-25e-3, rel=1e-3)
    flat = 0.8 + 5e-3 * np.sin(2 * np.pi * t / period)
    assert abs(measure.drift_per_us(t, flat, 0.4e-6, 0.8e-6, period)) < 1e-6
    with pytest.raises(measure.MeasureError, match="does not hold"):
        measure.drift_per_us(t, v, 0.9e-6, 1.1e-6, period)
    with pytest.raises(measure.MeasureError, match="does not hold"):
        measure.drift_per_us(t, v, 0.4e-6, 0.43e-6, period)


def test_search_band_on_one_point_a_band_at_the_preset_level():
    fs = [0.80, 0.90, 1.00, 1.10, 1.17, 1.26, 1.36, 1.46]
    points = [(b, 0.855, f) for b, f in enumerate(fs)]
    assert measure.search_band(points, 24, 50e6, 0.855, 32, 64) == (4, {4: 62, 5: 67})
    with pytest.raises(measure.MeasureError, match="band 4"):
        measure.search_band([(b, 0.9 if b == 4 else 0.855, f) for b, f in enumerate(fs)], 24, 50e6, 0.855, 32, 64)
