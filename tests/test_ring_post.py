"""Known-answer tests of the ring bench's figures (benches/ring_post.py)."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ring_post as rp  # noqa: E402

VDD = 1.8
GRID = [0.0, 0.45, 0.55, 0.675, 0.9, 1.125, VDD - 0.55, VDD - 0.45, VDD]


def edges(f_ghz, duty, t0=8.1e-9, n=6):
    """n rising and n falling crossings of a clock of f_ghz and duty (fraction); the first fall comes before
    the first rise when the clock starts high."""
    period = 1e-9 / f_ghz
    rise = [t0 + k * period for k in range(n)]
    fall = [t0 - period + duty * period + k * period for k in range(n)]
    if fall[0] < 8e-9:          # as the deck: crossings after 8 ns only
        fall = fall[1:] + [fall[-1] + period]
    return rise, fall


def linear(f0=0.5, step=0.2, kv=0.4):
    """Band b at vctrl v: f = f0 + step*b + kv*(v - 0.45) GHz, straight lines."""
    return lambda b, v: f0 + step * b + kv * (v - 0.45)


GATE_V = 0.263


def quiet(b, v):
    """Gate steps (release, read) in mV: small and alike at every point."""
    return (0.5, 0.25)


def log(model, duty=0.5, power=lambda b, v: 1.0 + 0.1 * b, vdd=VDD, grid=GRID, bands=range(8), extra="",
        gate=quiet):
    lines = [f"ringbench vdd {vdd}"]
    for b in bands:
        for v in grid:
            f = model(b, v)
            d = duty(b, v) if callable(duty) else duty
            rise, fall = edges(f, d)
            f_curve = 5 / (rise[-1] - rise[0]) / 1e9
            lines.append(f"curve band {b} vctrl {v:g} f_ghz {f_curve:.6f}")
            lines.append(f"edges band {b} vctrl {v:g} rise " + " ".join(f"{t:.6e}" for t in rise) + " fall "
                         + " ".join(f"{t:.6e}" for t in fall) + f" power_mw {power(b, v):g} vtop_v 0.9")
            release, read, *hold = gate(b, v)
            lines.append(f"gate band {b} vctrl {v:g} hold_ns {hold[0] if hold else 6} before_v {GATE_V} "
                         f"release_v {GATE_V + release * 1e-3:.7f} read_v {GATE_V + read * 1e-3:.7f}")
    return "\n".join(lines) + "\n" + extra


def figs(text):
    return rp.figures(*rp.parse(text))


def test_frequency_and_duty_known():
    rise, fall = edges(1.25, 0.4)
    assert rp.frequency_ghz(rise) == pytest.approx(1.25, rel=1e-9)
    assert rp.duty_pct(rise, fall) == pytest.approx(40.0, abs=2e-5)
    rise, fall = edges(0.8, 0.55, t0=9e-9)
    assert rp.duty_pct(rise, fall) == pytest.approx(55.0, abs=2e-5)


def test_duty_swapped_edges_gives_complement():
    rise, fall = edges(1.0, 0.3)
    # falling edges read as rising (swapped polarity): the high time becomes the low time
    f2 = rise[1:] + [rise[-1] + 1e-9]
    assert rp.duty_pct(fall, f2) == pytest.approx(70.0, abs=2e-5)


def test_duty_missing_fall_fails():
    rise, fall = edges(1.0, 0.5)
    with pytest.raises(rp.RingDataError):
        rp.duty_pct(rise, fall[:2])
    with pytest.raises(rp.RingDataError):
        rp.frequency_ghz([1e-9])
    with pytest.raises(rp.RingDataError):
        rp.frequency_ghz([2e-9, 1e-9])


def test_figures_of_straight_bands():
    # f = 0.5 + 0.2 b + 0.4 (v - 0.45): span over the 0.9 V window 0.36 GHz, step 0.2 -> overlap 44.44 %
    f = figs(log(linear()))
    assert f["f_low_ghz"] == pytest.approx(0.5, rel=1e-5)
    assert f["f_high_ghz"] == pytest.approx(0.5 + 1.4 + 0.36, rel=1e-5)
    assert f["overlap_min_pct"] == pytest.approx(100 * (0.36 - 0.2) / 0.36, rel=1e-4)
    assert f["kvco_min_mhz_per_v"] == pytest.approx(400, rel=1e-4)
    assert f["kvco_max_mhz_per_v"] == pytest.approx(400, rel=1e-4)


def test_overlap_and_kvco_pick_the_worst_in_either_order():
    # band 2 has half the slope: the overlap of band b is read on band b's own span, so the narrow band 2
    # gives the least overlap (2 -> 3), and the least kvco
    def model(b, v):
        kv = 0.2 if b == 2 else 0.4
        return 0.5 + 0.15 * b + kv * (v - 0.45)
    f = figs(log(model))
    assert f["overlap_min_pct"] == pytest.approx(100 * (0.18 - 0.15) / 0.18, rel=1e-3)
    assert f["kvco_min_mhz_per_v"] == pytest.approx(200, rel=1e-4)
    assert f["kvco_max_mhz_per_v"] == pytest.approx(400, rel=1e-4)

    def model2(b, v):      # the narrow band is now band 5
        kv = 0.2 if b == 5 else 0.4
        return 0.5 + 0.15 * b + kv * (v - 0.45)
    f2 = figs(log(model2))
    assert f2["overlap_min_pct"] == pytest.approx(f["overlap_min_pct"], rel=1e-3)
    assert f2["kvco_min_mhz_per_v"] == pytest.approx(200, rel=1e-4)


def test_power_and_duty_at_point_nearest_1p2_ghz():
    # band 3 at 0.9 V: 0.5 + 0.6 + 0.18 = 1.28; band 4 at 0.55 V: 0.5 + 0.8 + 0.04 = 1.34;
    # band 3 at 0.675: 1.19 (nearest 1.2); power and duty marked there
    duty = lambda b, v: 0.43 if (b, v) == (3, 0.675) else 0.5
    power = lambda b, v: 9.0 if (b, v) == (3, 0.675) else 1.0
    f = figs(log(linear(), duty=duty, power=power))
    assert f["duty_point"] == (3, 0.675)
    assert f["duty_pct"] == pytest.approx(43.0, abs=1e-3)
    assert f["power_mw"] == pytest.approx(9.0)


def test_lock_margin_known():
    # f = 0.5 + 0.2 b + 0.4 (v - 0.45); at vdd/2 = 0.9 V: f = 0.68 + 0.2 b
    # 0.8 GHz -> band 1 (0.88 beats 0.68), crossing 0.7 V; 1.0 -> band 2 at 0.7 V; 1.2 -> band 3 at 0.7 V:
    # each 150 mV inside vlo = 0.55 V (110/360 of 1.8 V)
    f = figs(log(linear()))
    assert f["locks"][0.8][0] == 1 and f["locks"][0.8][1] == pytest.approx(0.7, abs=2e-5)
    assert f["locks"][1.0][0] == 2 and f["locks"][1.2][0] == 3
    assert f["lock_margin_mv"] == pytest.approx(150.0, abs=0.05)


def shifted(band, df):
    base = linear()
    return lambda b, v: base(b, v) + (df if b == band else 0.0)


def test_lock_margin_worst_target_in_either_order():
    # band 1 up 50 MHz: 0.8 GHz now picks band 0 (0.68 beats 0.93), crossing 1.2 V: 100 mV below vhi = 1.3 V
    f = figs(log(shifted(1, 0.05)))
    assert f["locks"][0.8][0] == 0 and f["locks"][0.8][1] == pytest.approx(1.2, abs=2e-5)
    assert f["locks"][1.2][2] == pytest.approx(150.0, abs=0.05)
    assert f["lock_margin_mv"] == pytest.approx(100.0, abs=0.05)
    # band 3 up 50 MHz: 1.2 GHz now picks band 2, crossing 1.2 V: the worst is now the 1.2 GHz target
    g = figs(log(shifted(3, 0.05)))
    assert g["locks"][1.2][0] == 2 and g["locks"][1.2][1] == pytest.approx(1.2, abs=2e-5)
    assert g["locks"][0.8][2] == pytest.approx(150.0, abs=0.05)
    assert g["lock_margin_mv"] == pytest.approx(100.0, abs=0.05)


def test_lock_margin_negative_when_out_of_window():
    # every band too slow for 1.2 GHz: margin -1000
    f = figs(log(linear(f0=0.3, step=0.05)))
    assert f["locks"][1.2][1] is None
    assert f["lock_margin_mv"] == -1000.0


def test_garbled_and_missing_inputs_fail():
    good = log(linear())
    with pytest.raises(rp.RingDataError):
        rp.parse(good.replace("ringbench vdd 1.8", ""))
    with pytest.raises(rp.RingDataError):
        rp.parse(good.replace("power_mw 1", "power_mw x1", 1))
    with pytest.raises(rp.RingDataError):
        rp.parse(good.replace("fall", "fail", 1))
    with pytest.raises(rp.RingDataError):
        rp.parse("ringbench vdd 1.8\n")
    # a band missing
    with pytest.raises(rp.RingDataError):
        figs(log(linear(), bands=range(7)))
    # a grid point missing (the window end)
    with pytest.raises(rp.RingDataError):
        figs(log(linear(), grid=[g for g in GRID if g != 0.45]))
    # a curve line that disagrees with its edges
    text = "\n".join(line if not line.startswith("curve band 0 vctrl 0.9 ") else "curve band 0 vctrl 0.9 f_ghz 0.9"
                     for line in good.splitlines())
    with pytest.raises(rp.RingDataError):
        figs(text)


def test_report_lines_and_main(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(log(linear()))
    assert rp.main(["ring_post.py", str(path)]) == 0
    assert rp.main(["ring_post.py", str(tmp_path / "none.log")]) == 1
    path.write_text("garbage\n")
    assert rp.main(["ring_post.py", str(path)]) == 1
    names = [line.split(" = ")[0] for line in rp.report(log(linear())) if " = " in line]
    assert names == ["f_low_ghz", "f_high_ghz", "overlap_min_pct", "kvco_min_mhz_per_v", "kvco_max_mhz_per_v",
                     "power_mw", "duty_pct", "lock_margin_mv", "start_step_max_mv"]


def one_step(band, vctrl, release, read):
    """Gate steps: (release, read) mV at one point, quiet elsewhere."""
    return lambda b, v: (release, read) if (b, v) == (band, vctrl) else quiet(b, v)


def test_start_step_known():
    # 2.0 mV at the read (2.6 mV as byp fell) at band 7, vctrl 1.8; 0.25 mV elsewhere
    f = figs(log(linear(), gate=one_step(7, VDD, 2.6, 2.0)))
    assert f["start_step_max_mv"] == pytest.approx(2.0, abs=1e-3)
    point, release, read = f["start_step"]
    assert point == (7, VDD) and release == pytest.approx(2.6, abs=1e-3) and read == pytest.approx(2.0, abs=1e-3)
    # a negative step counts by its size, and the release step is not the read step
    g = figs(log(linear(), gate=one_step(2, 0.9, -0.4, -1.5)))
    assert g["start_step_max_mv"] == pytest.approx(1.5, abs=1e-3)
    assert g["start_step"][0] == (2, 0.9) and g["start_step"][2] == pytest.approx(-1.5, abs=1e-3)


def test_start_step_worst_in_either_order():
    def two(first, second):
        return lambda b, v: (0, first) if (b, v) == (1, 0.45) else (0, second) if (b, v) == (6, 1.25) else quiet(b, v)
    f = figs(log(linear(), gate=two(1.2, -2.2)))
    g = figs(log(linear(), gate=two(-2.2, 1.2)))
    assert f["start_step_max_mv"] == pytest.approx(2.2, abs=1e-3) and f["start_step"][0] == (6, 1.25)
    assert g["start_step_max_mv"] == pytest.approx(2.2, abs=1e-3) and g["start_step"][0] == (1, 0.45)


def test_start_step_over_limit_fails(tmp_path, capsys):
    for read in (3.2, -3.2):
        with pytest.raises(rp.RingDataError, match="settled"):
            figs(log(linear(), gate=one_step(4, 1.125, 0.0, read)))
    # 2.9 mV at the read passes even with 6 mV as byp fell: the read is what counts
    assert figs(log(linear(), gate=one_step(4, 1.125, 6.0, 2.9)))["start_step_max_mv"] == pytest.approx(2.9, abs=1e-3)
    path = tmp_path / "run.log"
    path.write_text(log(linear(), gate=one_step(0, 0.0, 3.5, 3.1)))
    capsys.readouterr()
    assert rp.main(["ring_post.py", str(path)]) == 1
    assert capsys.readouterr().out == ""


def test_long_hold_is_noted_and_its_read_counts():
    # band 7 at vdd held byp 1000 ns: its read step (-1.2 mV) is what counts, not the long release
    f = figs(log(linear(), gate=lambda b, v: (-0.7, -1.2, 1000) if (b, v) == (7, VDD) else quiet(b, v)))
    assert f["long_holds"] == [((7, VDD), 1000.0)]
    assert f["start_step_max_mv"] == pytest.approx(1.2, abs=1e-3) and f["start_step"][0] == (7, VDD)
    lines = rp.report(log(linear(), gate=lambda b, v: (-0.7, -1.2, 1000) if (b, v) == (7, VDD) else quiet(b, v)))
    assert "note start at band 7 vctrl 1.8 held byp 1000 ns" in lines
    assert not figs(log(linear()))["long_holds"]


def test_start_step_missing_or_garbled_gate_line_fails():
    good = log(linear())
    no_gate = "\n".join(line for line in good.splitlines() if not line.startswith("gate band 3 vctrl 0.9 "))
    with pytest.raises(rp.RingDataError, match="gate"):
        rp.parse(no_gate)
    with pytest.raises(rp.RingDataError):
        rp.parse(good.replace("read_v", "reed_v", 1))
    with pytest.raises(rp.RingDataError):
        rp.parse(good.replace("hold_ns 6 ", "", 1))
    with pytest.raises(rp.RingDataError):
        rp.parse(good.replace(f"before_v {GATE_V}", "before_v nan-ish", 1))
    with pytest.raises(rp.RingDataError, match="non-finite"):
        rp.parse(good.replace(f"before_v {GATE_V}", "before_v nan", 1))
    twice = good + [line for line in good.splitlines() if line.startswith("gate ")][0] + "\n"
    with pytest.raises(rp.RingDataError, match="two gate"):
        rp.parse(twice)


# the high-end deck (benches/ring_high.sp): band 7 at vdd - 0.45 V alone
def high_log(f_ghz=1.64, vdd=VDD, gate=lambda b, v: (0.5, 0.25), vctrl=None):
    v = vdd - 0.45 if vctrl is None else vctrl
    return log(lambda b, vc: f_ghz, vdd=vdd, grid=[v], bands=[7], gate=gate)


def test_high_known_answer():
    fig = rp.high_figures(*rp.parse(high_log(1.64)))
    assert fig["f_high_ghz"] == pytest.approx(1.64, rel=1e-6)
    assert fig["start_step_max_mv"] == pytest.approx(0.25, abs=1e-6)


def test_high_equals_full_deck_point():
    full = figs(log(linear()))
    high = rp.high_figures(*rp.parse(high_log(linear()(7, VDD - 0.45))))
    assert high["f_high_ghz"] == pytest.approx(full["f_high_ghz"], rel=1e-9)


def test_high_at_low_supply():
    fig = rp.high_figures(*rp.parse(high_log(1.32, vdd=1.71)))
    assert fig["f_high_ghz"] == pytest.approx(1.32, rel=1e-6)


def test_high_gate_step_fails():
    with pytest.raises(rp.RingDataError):
        rp.high_figures(*rp.parse(high_log(gate=lambda b, v: (4.0, 3.2))))


def test_high_long_hold_passes_and_is_noted():
    lines = rp.report_high(high_log(gate=lambda b, v: (0.4, -2.7, 1000)))
    assert lines[0].startswith("f_high_ghz = ")
    assert "byp held 1000 ns" in lines[-1]


def test_high_wrong_or_extra_point_fails():
    with pytest.raises(rp.RingDataError):
        rp.high_figures(*rp.parse(high_log(vctrl=VDD)))
    with pytest.raises(rp.RingDataError):
        rp.high_figures(*rp.parse(log(linear())))


def test_high_main_reads_flag(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(high_log(1.5))
    assert rp.main(["ring_post.py", "--high", str(path)]) == 0
    out = capsys.readouterr().out
    assert "f_high_ghz = 1.5" in out and "overlap_min_pct" not in out
    path.write_text(high_log(1.5, gate=lambda b, v: (4.0, 3.5)))
    assert rp.main(["ring_post.py", "--high", str(path)]) == 1
