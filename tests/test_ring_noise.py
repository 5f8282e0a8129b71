"""Known-answer tests of the ringnoise bench's measurement code (benches/ringnoise.py)."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ringnoise as rn  # noqa: E402


def test_pick_band_nearest_at_mid_either_order():
    assert rn.pick_band({0: 0.5, 1: 0.9, 2: 1.15, 3: 1.3}) == 2
    assert rn.pick_band({0: 0.5, 1: 1.25, 2: 1.1, 3: 1.3}) == 1
    # tie: the lower band
    assert rn.pick_band({4: 1.1, 5: 1.3}) == 4
    with pytest.raises(rn.NoiseBenchError):
        rn.pick_band({})


def test_crossing_known_and_missing():
    curve = [(0.45, 1.0), (0.9, 1.18), (1.35, 1.36)]
    assert rn.crossing(curve) == pytest.approx(0.95, abs=1e-9)
    assert rn.crossing(list(reversed(curve))) == pytest.approx(0.95, abs=1e-9)
    assert rn.crossing([(0.45, 0.5), (1.35, 0.9)]) is None
    with pytest.raises(rn.NoiseBenchError):
        rn.crossing([(0.45, 1.3), (0.9, 1.1), (1.35, 1.4)])


def test_relative_noise_known():
    # 1e-10 A/sqrt(Hz) on 100 uA: S_I/I^2 = 1e-12 /Hz; between points, log-log straight lines
    freqs = [1e3, 1e4, 1e5, 1e6]
    onoise = [1e-9, 1e-10, 1e-11, 1e-12]
    assert rn.relative_noise(freqs, onoise, 100e-6, 1e4) == pytest.approx(1e-12, rel=1e-9)
    assert rn.relative_noise(freqs, onoise, 100e-6, 1e6) == pytest.approx(1e-16, rel=1e-9)
    # halfway in log between 1e4 and 1e5: density 10^-10.5
    mid = math.sqrt(1e4 * 1e5)
    assert rn.relative_noise(freqs, onoise, 100e-6, mid) == pytest.approx((10 ** -10.5 / 100e-6) ** 2, rel=1e-9)
    # a current of the other sign reads the same (the sense source's polarity does not matter)
    assert rn.relative_noise(freqs, onoise, -100e-6, 1e4) == pytest.approx(1e-12, rel=1e-9)
    # twice the current: a quarter of the relative noise
    assert rn.relative_noise(freqs, onoise, 200e-6, 1e4) == pytest.approx(0.25e-12, rel=1e-9)


def test_relative_noise_bad_inputs():
    freqs, onoise = [1e3, 1e4], [1e-9, 1e-10]
    with pytest.raises(rn.NoiseBenchError):
        rn.relative_noise(freqs, onoise, 0.0, 5e3)
    with pytest.raises(rn.NoiseBenchError):
        rn.relative_noise(freqs, onoise, 1e-4, 1e6)
    with pytest.raises(rn.NoiseBenchError):
        rn.relative_noise(freqs, [1e-9, float("nan")], 1e-4, 5e3)


def test_read_spectrum(tmp_path):
    p = tmp_path / "s.txt"
    p.write_text(" 1.000000e+03  2.0e-09\n 1.000000e+04  1.0e-10\n")
    assert rn.read_spectrum(p) == ([1e3, 1e4], [2e-9, 1e-10])
    p.write_text(" 1.0e+03  2.0e-09  7\n")
    with pytest.raises(rn.NoiseBenchError):
        rn.read_spectrum(p)
    p.write_text(" 1.0e+03  x\n 1e4 1\n")
    with pytest.raises(rn.NoiseBenchError):
        rn.read_spectrum(p)
    p.write_text("")
    with pytest.raises(rn.NoiseBenchError):
        rn.read_spectrum(p)


def test_data_lines():
    text = "x\npoint band 3 vctrl 0.9 f_ghz 1.2 vtop_v 0.95\n"
    rows = rn.data_lines(text, "point", ["band", "vctrl", "f_ghz", "vtop_v"])
    assert rows == [dict(band=3.0, vctrl=0.9, f_ghz=1.2, vtop_v=0.95)]
    with pytest.raises(rn.NoiseBenchError):
        rn.data_lines("point band 3 vctrl 0.9 f_ghz\n", "point", ["band", "vctrl", "f_ghz", "vtop_v"])
    with pytest.raises(rn.NoiseBenchError):
        rn.data_lines("point band 3 vctrl 0.9 f_ghz x vtop_v 1\n", "point", ["band", "vctrl", "f_ghz", "vtop_v"])
    with pytest.raises(rn.NoiseBenchError):
        rn.data_lines("nothing here\n", "point", ["band"])
