"""Known-answer tests of the logic bench's measurement code (tb/logic_measure.py) and figure collection
(benches/logic.py)."""
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "benches"))

from logic_measure import (MeasureError, cold_start_cycles, high_between, high_throughout, junit_counts,  # noqa: E402
                           ref_loss_cycles, unknown_bits, unknown_outputs, vctrl_step_mv)

T = 20000  # ps


def edges(first, count, period=T):
    return [first + k * period for k in range(count)]


def test_ref_loss_cycles_known_answer():
    # reference edges at 0 .. 9 T, last at 9 T; divider edges 100 ps after each reference period, on
    # past the stop; the flag at 9 T + 7.5 T: divider edges at 9T+100 ... 16T+100 up to 16.5 T: 8 of them
    ref = edges(0, 10)
    div = edges(100, 30)
    assert ref_loss_cycles(ref, div, 9 * T + 7.5 * T) == 8
    # a flag two periods earlier reads two fewer
    assert ref_loss_cycles(ref, div, 9 * T + 5.5 * T) == 6


def test_ref_loss_cycles_divider_edge_on_the_reference_edge_is_not_counted():
    ref = edges(0, 10)
    div = edges(0, 30)             # coincident with the reference edges
    assert ref_loss_cycles(ref, div, 9 * T + 3.5 * T) == 3
    # 300 ps early: the edge at 9T - 300 ps is before the last reference edge; 10T, 11T, 12T less 300 ps
    # are after it and before the flag at 12.5T: 3
    div_early = edges(-300, 30)
    assert ref_loss_cycles(ref, div_early, 9 * T + 3.5 * T) == 3
    # 300 ps late: 9T + 300 ps is after the last reference edge and counts: 4
    assert ref_loss_cycles(ref, edges(300, 30), 9 * T + 3.5 * T) == 4


def test_ref_loss_cycles_counts_a_slower_divider():
    # a divider at half the reference's rate gives half the cycles over the same time
    ref = edges(0, 10)
    assert ref_loss_cycles(ref, edges(100, 15, 2 * T), 9 * T + 8.5 * T) == 4


def test_ref_loss_cycles_uses_the_last_reference_edge_before_the_flag():
    ref = edges(0, 10) + [30 * T]          # an edge after the flag must not be taken as the last
    div = edges(100, 40)
    assert ref_loss_cycles(ref, div, 9 * T + 2.5 * T) == 3


def test_ref_loss_cycles_missing_inputs_fail():
    with pytest.raises(MeasureError):
        ref_loss_cycles([], edges(0, 5), 3 * T)
    with pytest.raises(MeasureError):
        ref_loss_cycles(edges(0, 5), edges(0, 5), None)
    with pytest.raises(MeasureError):
        ref_loss_cycles(None, edges(0, 5), 3 * T)
    with pytest.raises(MeasureError):
        ref_loss_cycles(edges(0, 5), [3, 2, 1], 3 * T)        # garbled: out of order
    with pytest.raises(MeasureError):
        ref_loss_cycles(edges(10 * T, 5), edges(0, 5), 3 * T)  # flag before any reference edge


def test_high_between():
    changes = [(0, 0), (100, 1), (200, 0)]
    assert high_between(changes, 50, 150) is True
    assert high_between(changes, 150, 250) is True       # high at the interval's start
    assert high_between(changes, 200, 300) is False
    assert high_between(changes, 20, 90) is False
    assert high_between([(0, 1), (50, 0)], 60, 70) is False
    assert high_between([(0, 0), (50, 1)], 60, 70) is True
    assert high_between([], 0, 10, initial=0) is False
    assert high_between([], 0, 10, initial=1) is True


def test_high_between_garbled_or_unknown_fails():
    with pytest.raises(MeasureError):
        high_between([(0, "x")], 0, 10)
    with pytest.raises(MeasureError):
        high_between([(0, 0), (5, "z")], 0, 10)
    # an unknown value before the interval, replaced before it starts, does not matter
    assert high_between([(0, "x"), (3, 0)], 5, 10) is False
    with pytest.raises(MeasureError):
        high_between([(20, 0)], 0, 10)          # value at the start unknown
    with pytest.raises(MeasureError):
        high_between(None, 0, 10)
    with pytest.raises(MeasureError):
        high_between([(0, 0)], 10, 0)


def test_high_throughout():
    changes = [(0, 1), (100, 0), (200, 1)]
    assert high_throughout(changes, 10, 90) is True
    assert high_throughout(changes, 10, 150) is False      # low from 100
    assert high_throughout(changes, 200, 300) is True      # high from the interval's start
    assert high_throughout(changes, 150, 250) is False     # low at the start
    assert high_throughout([], 0, 10, initial=1) is True
    assert high_throughout([], 0, 10, initial=0) is False
    with pytest.raises(MeasureError):
        high_throughout([(0, 1), (5, "x")], 0, 10)
    with pytest.raises(MeasureError):
        high_throughout(None, 0, 10)


def test_unknown_outputs_counts_each_bit_once():
    clean = {"a": "0", "bus": "0101"}
    assert unknown_outputs([clean, clean]) == 0
    # bit 1 of bus unknown twice, a unknown once: two distinct bits
    samples = [{"a": "0", "bus": "01x1"}, {"a": "z", "bus": "01X1"}, clean]
    assert unknown_outputs(samples) == 2
    # another bit of the bus in a later sample counts as a third
    samples.append({"a": "0", "bus": "x101"})
    assert unknown_outputs(samples) == 3
    with pytest.raises(MeasureError):
        unknown_outputs([])
    with pytest.raises(MeasureError):
        unknown_outputs([clean, {"a": "0"}])                # an output missing
    with pytest.raises(MeasureError):
        unknown_outputs([{"a": ""}])


def test_cold_start_cycles():
    off, bias, search, locked = 0, 1, 2, 6
    states = [off] * 5 + [bias] * 250 + [search] * 111 + [locked] * 10
    assert cold_start_cycles(states, bias, locked) == 361
    # a LOCKED before the BIAS (an earlier lock) is not taken
    assert cold_start_cycles([locked, off] + states, bias, locked) == 361
    with pytest.raises(MeasureError):
        cold_start_cycles([off, bias, search], bias, locked)
    with pytest.raises(MeasureError):
        cold_start_cycles([], bias, locked)


def test_vctrl_step_mv():
    trace = [0.9, 0.9, 0.85, 0.70, 0.69, 0.69]
    assert vctrl_step_mv(trace, 1, 5) == pytest.approx(210.0)
    assert vctrl_step_mv([0.7, 0.9], 0, 1) == pytest.approx(200.0)     # a rise reads positive too
    assert vctrl_step_mv(trace, 0, 2) == pytest.approx(50.0)
    with pytest.raises(MeasureError):
        vctrl_step_mv(trace, 3, 3)
    with pytest.raises(MeasureError):
        vctrl_step_mv(trace, 1, 6)
    with pytest.raises(MeasureError):
        vctrl_step_mv([0.9, float("nan")], 0, 1)
    with pytest.raises(MeasureError):
        vctrl_step_mv(None, 0, 1)


def test_gray_to_bin():
    from harness import gray_to_bin
    assert [gray_to_bin(g) for g in (0, 1, 3, 2, 6, 7, 5, 4)] == list(range(8))


def test_unknown_bits():
    assert unknown_bits({"a": "0", "b": "1", "bus": "00000000"}) == 0
    assert unknown_bits({"a": "x", "b": "1", "bus": "0000z0x0"}) == 3
    assert unknown_bits({"a": "X", "bus": "ZZ"}) == 3
    with pytest.raises(MeasureError):
        unknown_bits({})
    with pytest.raises(MeasureError):
        unknown_bits({"a": ""})


def test_junit_counts(tmp_path):
    xml = tmp_path / "r.xml"
    xml.write_text('<testsuites><testsuite><testcase name="a"/><testcase name="b"><failure message="m"/>'
                   '</testcase><testcase name="c"><error/></testcase></testsuite></testsuites>')
    assert junit_counts(xml) == (3, 2)
    (tmp_path / "empty.xml").write_text("<testsuites/>")
    with pytest.raises(MeasureError):
        junit_counts(tmp_path / "empty.xml")
    with pytest.raises(MeasureError):
        junit_counts(tmp_path / "missing.xml")
    (tmp_path / "bad.xml").write_text("<testsuites><testcase")
    with pytest.raises(MeasureError):
        junit_counts(tmp_path / "bad.xml")


def test_bench_figures(tmp_path):
    import logic
    xml = tmp_path / "r.xml"
    xml.write_text('<testsuites><testsuite><testcase name="a"/><testcase name="b"/><testcase name="c"/>'
                   '</testsuite></testsuites>')
    res = tmp_path / "r.jsonl"
    rows = [{"case": "a", "ok": True, "unknown_outputs": 0}, {"case": "b", "ok": True, "ref_loss_cycles": 7},
            {"case": "c", "ok": True, "ref_loss_cycles": 5}]
    res.write_text("\n".join(json.dumps(r) for r in rows))
    values, _ = logic.figures(xml, res)
    assert values == {"failures": 0, "cases": 3, "ref_loss_cycles": 7, "unknown_outputs": 0}
    # a case that left no record counts as failed
    res.write_text("\n".join(json.dumps(r) for r in rows[:2]))
    values, _ = logic.figures(xml, res)
    assert values["failures"] == 1
    # a failed record counts even if the XML says pass; the worst loss is taken in either order
    rows[2]["ok"] = False
    rows[1]["ref_loss_cycles"], rows[2]["ref_loss_cycles"] = 5, 7
    res.write_text("\n".join(json.dumps(r) for r in rows))
    values, _ = logic.figures(xml, res)
    assert values["failures"] == 1 and values["ref_loss_cycles"] == 7
    # no reference-stop figure or no reset figure: the bench fails
    res.write_text(json.dumps(rows[0]))
    with pytest.raises(logic.BenchError):
        logic.figures(xml, res)
    res.write_text(json.dumps(rows[1]))
    with pytest.raises(logic.BenchError):
        logic.figures(xml, res)


def test_bench_fits_the_start_up_decks_only_when_their_record_reaches_the_search(tmp_path, monkeypatch):
    import logic
    import model.fit
    import model.pkg
    from model.params import Params
    sys.path.insert(0, str(ROOT / "tests"))
    import model_cases

    calls = []

    def fake_fit(workdir, pkg=None, log=print, startup=True):
        calls.append(startup)
        return model_cases.params()

    monkeypatch.setattr(model.fit, "fit_corner", fake_fit)
    pkg = model.pkg.read_pkg()
    monkeypatch.setattr(model.pkg, "read_pkg", lambda: dict(pkg))
    path = logic.fit(tmp_path)
    assert calls == [False] and Params.from_json(path.read_text()).corner == model_cases.params().corner
    # byp released 0.1 us before BIAS ends: the record reaches into the search, so it is fitted
    late = dict(pkg, BYP_RELEASE_CYCLES=pkg["BIAS_WAIT_CYCLES"] - 5)
    monkeypatch.setattr(model.pkg, "read_pkg", lambda: dict(late))
    logic.fit(tmp_path)
    assert calls == [False, True]
