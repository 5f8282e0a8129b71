"""Tests of the loop bench's measurement code (benches/measure.py): known answers, both orders,
and missing or garbled inputs."""

import shutil
import subprocess
import sys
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
    late = measure.phase_errors(ref, ref + 1e-9, T)[1]
    early = measure.phase_errors(ref, ref - 0.5e-9, T)[1]
    assert np.allclose(late, 1e-9)     # the reference leads: positive, exactly 1 ns (not 2, not -1)
    assert np.allclose(early, -0.5e-9)


def test_phase_error_pairs_nearest_edge_only():
    ref = T * np.arange(10)
    div = T * np.arange(10) + 0.6 * T  # 0.6 T late = 0.4 T early of the next: nearest is the next one
    times, errors = measure.phase_errors(ref, div, T)
    assert np.allclose(errors, -0.4 * T)
    assert times.size == 9  # the last reference edge has no divider edge after it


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
        measure.phase_errors([], [1e-9], T)
    with pytest.raises(measure.MeasureError, match="divided"):
        measure.phase_errors([1e-9], [], T)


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
    errors = measure.phase_errors(a, b, T)[1]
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
