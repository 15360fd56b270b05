import shutil

import pytest

from mimet import chain, chaincheck, codes
from mimet.chain import CENTRE, ChainError, ChainModel, Strobe
from mimet.corner import Corner

CORNER = Corner("tt", 0.7, 25.0, {"res_scale": 1.0, "cap_scale": 1.0, "wire_scale": 1.0, "vref_scale": 1.0,
                                  "rcal_scale": 1.0})


def python_sequence(model, window_bits=6):
    """The sequencer's searches in Python, for tests only: halves and codes on one model."""
    def last_low(decide, low, bits):
        step = 0
        for bit in reversed(range(bits)):
            if not decide(low + (step | (1 << bit))):
                step |= 1 << bit
        return low + step

    def chopped(straight, swapped):
        first = last_low(straight, 0, 7) + 1
        window = min(max(first - (1 << window_bits) // 2, 0), 128 - (1 << window_bits))
        second = last_low(swapped, window, window_bits) + 1
        return first, second, (first + second) // 2

    found = {}
    found["trim"] = chopped(lambda c: model.decide(CENTRE, CENTRE, c, 0, 0, 1),
                            lambda c: model.decide(CENTRE, CENTRE, c, 0, 1, 1))
    trim = found["trim"][2]
    found["pu"] = chopped(lambda c: model.decide(c, CENTRE, trim, 0, 0, 0),
                          lambda c: not model.decide(c, CENTRE, trim, 0, 1, 0))
    pu = found["pu"][2]
    found["pd"] = chopped(lambda c: not model.decide(pu, c, trim, 1, 0, 0),
                          lambda c: model.decide(pu, c, trim, 1, 1, 0))
    return found


# find_codes

@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_logic_codes_match_the_python_sequence(tmp_path, monkeypatch, corner):
    model = ChainModel.synthetic(corner)
    monkeypatch.setattr(chain, "characterize", lambda *args, **kwargs: model)
    found = codes.find_codes(CORNER, "header.sp", "cells.sp", tmp_path)
    expected = python_sequence(model)
    for name in ("trim", "pu", "pd"):
        straight, swapped, code = expected[name]
        assert found[f"{name}_straight"] == straight
        assert found[f"{name}_swapped"] == swapped
    assert (found["cmp_trim"], found["pu_code"], found["pd_code"]) == tuple(expected[n][2] for n in ("trim", "pu", "pd"))
    assert found["vdrv_mv"] == pytest.approx(1e3 * model.vdrv)
    assert ChainModel.from_json(found["model"]) == model


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_characterisation_ends_decks_early_with_full_span_fallback(tmp_path, monkeypatch):
    seen = {}

    def characterize(*args, **kwargs):
        seen.update(kwargs)
        return ChainModel.synthetic("tt")

    monkeypatch.setattr(chain, "characterize", characterize)
    codes.find_codes(CORNER, "header.sp", "cells.sp", tmp_path)
    assert 200e-12 < seen["read_span"] < chain.READ_SPAN
    assert 100e-12 < seen["kick_span"] < chain.KICK_SPAN


def test_failed_calibration_raises(tmp_path, monkeypatch):
    from mimet import logic

    monkeypatch.setattr(chain, "characterize", lambda *args, **kwargs: ChainModel.synthetic("tt"))
    monkeypatch.setattr(logic, "calibrate", lambda path, workdir: {"status": "fail", "cause": 6})
    with pytest.raises(codes.CodeError, match="cause 6"):
        codes.find_codes(CORNER, "header.sp", "cells.sp", tmp_path)


def test_logic_simulation_failure_is_not_a_result(tmp_path, monkeypatch):
    from mimet import logic

    def broken(path, workdir):
        raise logic.LogicError("logic: simulation failed")

    monkeypatch.setattr(chain, "characterize", lambda *args, **kwargs: ChainModel.synthetic("tt"))
    monkeypatch.setattr(logic, "calibrate", broken)
    with pytest.raises(logic.LogicError):
        codes.find_codes(CORNER, "header.sp", "cells.sp", tmp_path)


def test_characterisation_failure_propagates(tmp_path, monkeypatch):
    def broken(*args, **kwargs):
        raise ChainError("comparator never left reset")

    monkeypatch.setattr(chain, "characterize", broken)
    with pytest.raises(ChainError):
        codes.find_codes(CORNER, "header.sp", "cells.sp", tmp_path)


# model against transistor: local search

def deciding(trip):
    calls = []

    def decide(trial):
        calls.extend(trial)
        return [code >= trip for code in trial]
    return decide, calls


@pytest.mark.parametrize("model_trip, trip", [(60, 60), (60, 62), (60, 57), (60, 64), (60, 56), (1, 1), (127, 127)])
def test_local_search_finds_the_transistor_trip(model_trip, trip):
    decide, calls = deciding(trip)
    assert chaincheck.local_trip(decide, model_trip) == trip
    assert len(calls) <= 2 + abs(model_trip - trip)


@pytest.mark.parametrize("trip", [50, 70])
def test_local_search_gives_up_far_away(trip):
    decide, calls = deciding(trip)
    assert chaincheck.local_trip(decide, 60) is None
    assert len(calls) == 2 + chaincheck.MAX_STEPS


def test_searches_follow_the_sequencer_polarity():
    model = ChainModel.synthetic("tt")
    expected = python_sequence(model)
    found = {"cmp_trim": expected["trim"][2], "pu_code": expected["pu"][2], "pd_code": expected["pd"][2]}
    for name, (setting, inverted) in chaincheck.searches(found).items():
        straight, swapped, _ = expected[name.split("_")[0]]
        trip = straight if name.endswith("straight") else swapped

        def decide(trial, setting=setting, inverted=inverted):
            return [bool(model.decide(*setting(code))) != inverted for code in trial]
        assert chaincheck.local_trip(decide, trip) == trip, name


def test_decision_needs_a_resolved_comparator():
    strobe = Strobe(1e-4, 9e-11, 0.01, None, None)
    with pytest.raises(ChainError, match="unresolved"):
        chaincheck.decision_from_strobe(strobe, 0.7, 0.7, "deck")


@pytest.mark.parametrize("out, message", [(0.35, "logic level"), (0.0, "disagrees")])
def test_decision_needs_cal_out_at_the_comparator_level(out, message):
    strobe = Strobe(1e-4, 9e-11, 0.01, 1, 1.4e-10)
    with pytest.raises(ChainError, match=message):
        chaincheck.decision_from_strobe(strobe, out, 0.7, "deck")


@pytest.mark.parametrize("decision, out", [(1, 0.69), (0, 0.01)])
def test_decision_read(decision, out):
    strobe = Strobe(1e-4, 9e-11, 0.01, decision, 1.4e-10)
    assert chaincheck.decision_from_strobe(strobe, out, 0.7, "deck") == decision


# committed characterisations

@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_models_calibrate_inside_the_range(corner):
    from pathlib import Path

    path = Path(__file__).parent / "cases" / f"chain_{corner}.json"
    model = ChainModel.from_json(path)
    assert model.corner == corner
    found = python_sequence(model)
    for name in ("pu", "pd"):
        straight, swapped, code = found[name]
        assert 16 <= code <= 111
        assert abs(straight - swapped) <= 12
    assert model.decide(64, 64, found["trim"][2], 1, 0, 1) == 1
    assert model.decide(64, 64, found["trim"][2], 1, 1, 1) == 1
