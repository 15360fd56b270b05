import json
import math
from pathlib import Path

import numpy as np
import pytest

from mimet import chain
from mimet.chain import CODES, ChainError, ChainModel


def flat(corner="tt"):
    """Synthetic chain with no comparator offset, so decisions follow inp - inn alone."""
    model = ChainModel.synthetic(corner)
    model.offset_codes = [0, CODES - 1]
    model.offset_mv = [0.0, 0.0]
    return model


def tap_difference_mv(model, pu):
    """tap - div of the pull-up against rcal, from the synthetic chain's own values."""
    leg = model.pu_ohm[pu]
    lower = model.bottom_ohm + 50.0
    return 1e3 * model.vdrv * (lower / (leg + model.top_ohm + lower) - 0.5)


# cal_en, stuck and the fault attributes

def test_cal_en_low_reads_zero():
    model = flat()
    assert model.decide(127, 0, 127, 0, 0, 0, cal_en=0) == 0
    assert model.decide(127, 0, 127, 0, 0, 0, cal_en=1) == 1


@pytest.mark.parametrize("level", [0, 1])
def test_stuck_output_wins_everywhere(level):
    model = flat()
    model.stuck = level
    for setting in [(0, 0, 0, 0, 0, 0), (127, 127, 127, 1, 1, 1), (64, 64, 64, 0, 1, 0)]:
        assert model.decide(*setting) == level
    assert model.decide(0, 0, 0, 0, 0, 0, cal_en=0) == level


def test_code_outside_range_is_refused():
    with pytest.raises(ValueError):
        flat().decide(128, 0, 64, 0, 0, 0)


# pull-up against rcal

def test_pull_up_trips_where_the_tap_crosses_the_divider():
    model = flat()
    hand = [tap_difference_mv(model, code) for code in range(CODES)]
    trip = next(code for code in range(CODES) if hand[code] > 0)
    assert 40 < trip < 80
    assert model.decide(trip, 0, 64, 0, 0, 0) == 1
    assert model.decide(trip - 1, 0, 64, 0, 0, 0) == 0
    assert model.pu_difference_mv[trip] == pytest.approx(hand[trip], abs=1e-9)


def test_pull_up_swapped_order_inverts_the_decision():
    model = flat()
    for code in (0, 20, 100, 127):
        assert model.decide(code, 0, 64, 0, 1, 0) == 1 - model.decide(code, 0, 64, 0, 0, 0)


def test_higher_pull_up_code_raises_the_tap():
    model = flat()
    assert all(b > a for a, b in zip(model.pu_difference_mv, model.pu_difference_mv[1:]))


# pull-down against the pull-up

def test_pull_down_equation_by_hand():
    model = flat()
    pu, pd = 50, 70
    lower = model.bottom_ohm + model.pd_ohm[pd]
    hand = 1e3 * model.pd_vdrv * (lower / (model.pu_ohm[pu] + model.top_ohm + lower) - 0.5)
    assert model.pd_difference_mv(pu, pd) == pytest.approx(hand, rel=1e-12)
    assert model.difference_mv(pu, pd, 1, 0, 0) == pytest.approx(hand, rel=1e-12)
    assert model.difference_mv(pu, pd, 1, 1, 0) == pytest.approx(-hand, rel=1e-12)


def test_higher_pull_down_code_lowers_the_tap():
    model = flat()
    pu = 57
    assert model.decide(pu, 0, 64, 1, 0, 0) == 1
    assert model.decide(pu, 127, 64, 1, 0, 0) == 0
    assert model.decide(pu, 127, 64, 1, 1, 0) == 1


def test_pull_down_correction_is_added():
    model = flat()
    before = model.pd_difference_mv(57, 57)
    model.pd_correction_mv = [0.25] * CODES
    assert model.pd_difference_mv(57, 57) == pytest.approx(before + 0.25)


# comparator offset and kickback

def test_offset_sign_follows_the_trim():
    model = ChainModel.synthetic("tt")
    model.offset_codes = [0, 64, 127]
    model.offset_mv = [-100.0, 0.0, 100.0]
    # dhi - dlo of +0.9 mV straight, -0.9 mV swapped
    assert model.decide(64, 64, 64, 0, 0, 1) == 1
    assert model.decide(64, 64, 64, 0, 1, 1) == 0
    # 0.5 code is 0.78 mV, which leaves the straight order at +0.12 mV
    assert model.offset(63.5) == pytest.approx(-100 / 128, rel=1e-9)
    assert model.decide(64, 64, 63, 0, 0, 1) == 0
    assert model.decide(64, 64, 65, 0, 1, 1) == 1


def test_offset_is_interpolated_between_codes():
    model = flat()
    model.offset_codes = [0, 60, 64, 127]
    model.offset_mv = [-120.0, -2.0, 2.0, 130.0]
    assert model.offset(62) == pytest.approx(0.0)
    assert model.offset(30) == pytest.approx(-61.0)
    model.extra_offset_mv = 5.0
    assert model.offset(62) == pytest.approx(5.0)


def test_kickback_is_added_to_each_order():
    model = flat()
    code = next(c for c in range(CODES) if model.pu_difference_mv[c] > 0)
    margin = model.pu_difference_mv[code]
    model.kickback_mv["pu"] = [-(margin + 0.01), 0.0]
    assert model.decide(code, 0, 64, 0, 0, 0) == 0
    model.kickback_mv["pu"] = [0.0, margin + 0.01]
    # swapped sees -margin, lifted past zero
    assert model.decide(code, 0, 64, 0, 1, 0) == 1


# ready check and fault cases

def test_ready_check_passes_at_nominal_vdrv():
    model = flat()
    assert model.decide(64, 64, 64, 1, 0, 1) == 1
    assert model.decide(64, 64, 64, 1, 1, 1) == 1


def test_open_vref_fails_the_low_side():
    model = flat()
    model.vdrv_override = 0.035
    assert model.decide(64, 64, 64, 1, 0, 1) == 0
    assert model.decide(64, 64, 64, 1, 1, 1) == 1


def test_vref_at_vdd_fails_the_high_side():
    model = flat()
    model.vdrv_override = 0.70
    assert model.decide(64, 64, 64, 1, 0, 1) == 1
    assert model.decide(64, 64, 64, 1, 1, 1) == 0


def test_open_rcal_lifts_the_tap_at_every_code():
    model = flat()
    model.rcal_open = True
    assert all(model.decide(code, 64, 64, 0, 0, 0) == 1 for code in range(CODES))
    assert all(model.decide(code, 64, 64, 0, 1, 0) == 0 for code in range(CODES))
    # the pull-down search does not use rcal
    assert model.decide(57, 127, 64, 1, 0, 0) == 0


# JSON

def test_json_round_trip(tmp_path):
    model = ChainModel.synthetic("ss")
    model.kickback_mv = {"pu": [0.01, -0.02], "pd": [0.03, -0.04], "trim": [0.0, 0.0]}
    model.figures = {"cpu_s": 12.5}
    path = tmp_path / "model.json"
    model.to_json(path)
    text = json.loads(path.read_text())
    assert text["generator"] == chain.GENERATOR
    again = ChainModel.from_json(path)
    assert again == model
    settings = [(pu, pd, trim, sel0, sel1, sel2) for pu in (0, 60, 96, 127) for pd in (0, 90)
                for trim in (0, 63, 127) for sel0 in (0, 1) for sel1 in (0, 1) for sel2 in (0, 1)]
    assert [again.decide(*s) for s in settings] == [model.decide(*s) for s in settings]


def test_json_keeps_fault_attributes(tmp_path):
    model = ChainModel.synthetic("ff")
    model.stuck = 1
    model.vdrv_override = 0.7
    path = tmp_path / "model.json"
    model.to_json(path)
    again = ChainModel.from_json(path)
    assert (again.stuck, again.vdrv_override) == (1, 0.7)


def test_missing_json_fails(tmp_path):
    with pytest.raises(ChainError, match="missing"):
        ChainModel.from_json(tmp_path / "absent.json")


def test_garbled_json_fails(tmp_path):
    path = tmp_path / "model.json"
    ChainModel.synthetic("tt").to_json(path)
    path.write_text(path.read_text()[:-40])
    with pytest.raises(ChainError, match="not JSON"):
        ChainModel.from_json(path)


@pytest.mark.parametrize("change", [
    lambda d: d.pop("pu_ohm"),
    lambda d: d.update(pu_difference_mv=d["pu_difference_mv"][:-1]),
    lambda d: d.update(offset_mv=[0.0, "x", 0.0, 0.0, 0.0]),
    lambda d: d.update(kickback_mv={"pu": [0.0, 0.0]}),
    lambda d: d.update(offset_codes=[0, 64, 32, 96, 127]),
    lambda d: d.update(stuck=2),
    lambda d: d.update(surprise=1),
])
def test_wrong_content_fails(tmp_path, change):
    path = tmp_path / "model.json"
    ChainModel.synthetic("tt").to_json(path)
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    with pytest.raises(ChainError):
        ChainModel.from_json(path)


def test_non_finite_value_fails(tmp_path):
    path = tmp_path / "model.json"
    ChainModel.synthetic("tt").to_json(path)
    path.write_text(path.read_text().replace('"vdrv": 0.45', '"vdrv": NaN'))
    with pytest.raises(ChainError):
        ChainModel.from_json(path)


# deck readers

TABLE = "time v(clk) v(inp)\n0 0 0.2\n1e-12 0.1 0.21\n2e-12 0.7 0.22\n"


def test_table_read(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(TABLE)
    table = chain.read_columns(path, ["v(clk)", "v(inp)"])
    assert list(table["scale"]) == [0, 1e-12, 2e-12]
    assert table["v(inp)"][2] == pytest.approx(0.22)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("time v(clk)\n0 0\n1e-12 0.1\n", "missing"),
    (TABLE.replace("0.21", "nan"), "non-finite"),
    (TABLE.replace("0.21", "0.2x"), "not numbers"),
    (TABLE.replace("1e-12 0.1 0.21", "1e-12 0.1"), "not numbers|short row"),
    (TABLE.replace("2e-12", "5e-13"), "not increasing"),
    ("time v(clk) v(inp)\n0 0 0.2\n", "row"),
])
def test_bad_table_fails(tmp_path, text, message):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(ChainError, match=message):
        chain.read_columns(path, ["v(clk)", "v(inp)"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(ChainError, match="missing"):
        chain.read_columns(tmp_path / "none.txt", ["v(clk)"])


# strobe analysis

def strobe_waves(split_sign=1, difference=0.5e-3, kick=0.0):
    time = np.arange(0, 400e-12, 1e-12)
    clock = np.where(time >= 50e-12, 0.7, 0.0)
    common = np.clip((time - 50e-12) / 100e-12, 0, None) * 0.07
    grow = np.clip((time - 160e-12) / 50e-12, 0, 1) * 0.3
    xp = common + split_sign * grow
    xn = common - split_sign * grow
    inp = 0.225 + difference + np.where((time > 50e-12) & (time < 150e-12), kick, 0.0)
    inn = np.full_like(time, 0.225)
    return time, clock, inp, inn, np.clip(xp, 0, 0.7), np.clip(xn, 0, 0.7)


def test_rising_edge_is_interpolated():
    time = np.array([0, 1e-12, 2e-12, 3e-12])
    clock = np.array([0, 0.2, 0.5, 0.7])
    assert chain.rising_edges(time, clock, 0.7) == [pytest.approx(1.5e-12)]


@pytest.mark.parametrize("sign, decision", [(1, 1), (-1, 0)])
def test_strobe_decision_and_window(sign, decision):
    time, clock, inp, inn, xp, xn = strobe_waves(sign, difference=0.5e-3, kick=0.2e-3)
    edge = chain.rising_edges(time, clock, 0.7)[0]
    strobe = chain.analyse_strobe(time, inp, inn, xp, xn, edge, 0.7)
    assert strobe.decision == decision
    # the window closes when one node passes 0.07 V, 100 ps after the edge here
    assert strobe.window_s == pytest.approx(100e-12, abs=2e-12)
    assert strobe.difference == pytest.approx(0.7e-3, abs=0.01e-3)
    assert strobe.resolve_s is not None and strobe.resolve_s > strobe.window_s


def test_strobe_that_never_leaves_reset_fails():
    time, clock, inp, inn, xp, xn = strobe_waves()
    with pytest.raises(ChainError, match="reset"):
        chain.analyse_strobe(time, inp, inn, xp * 0, xn * 0, 60e-12, 0.7)


def test_unresolved_strobe_has_no_decision():
    time, clock, inp, inn, xp, xn = strobe_waves()
    common = (xp + xn) / 2
    strobe = chain.analyse_strobe(time, inp, inn, common, common, 50e-12, 0.7)
    assert strobe.decision is None and strobe.resolve_s is None


# offset from decision times

@pytest.mark.parametrize("trip", [-1.47e-3, 0.3e-3])
def test_log_law_recovers_the_trip(trip):
    differences = trip + np.array([-0.6e-3, -0.2e-3, 0.2e-3, 0.6e-3]) + 0.05e-3
    times = 137e-12 - 4.2e-12 * np.log(np.abs(differences - trip))
    decisions = (differences > trip).astype(int)
    found, t0, tau = chain.log_law_trip(differences, times, decisions)
    assert found == pytest.approx(trip, abs=2e-6)
    assert tau == pytest.approx(4.2e-12, rel=1e-3)


def test_log_law_needs_both_decisions():
    with pytest.raises(ChainError, match="bracket"):
        chain.log_law_trip([1e-3, 2e-3, 3e-3], [1e-10, 1e-10, 1e-10], [1, 1, 1])


def test_regula_falsi_converges_on_a_linear_read():
    trip = -1.5e-3
    points = []
    guess = 0.0
    for _ in range(6):
        points.append((guess, 30 * (guess - trip)))
        guess, done = chain.next_guess(points, 0.3e-3, 0.1)
        if done:
            break
    assert done
    assert guess == pytest.approx(trip, abs=0.3e-3)


def test_regula_falsi_steps_towards_zero_when_saturated():
    guess, done = chain.next_guess([(0.0, 0.3)], 1e-3, 0.1)
    assert not done and guess < -1e-3
    guess, done = chain.next_guess([(0.0, -0.3)], 1e-3, 0.1)
    assert not done and guess > 1e-3


# leg model

def test_leg_model_by_hand():
    codes = chain.LEG_CODES
    switch = 6.0
    network = [1 / (1 / 44.0 + (c - 57) * 0.26 / 44.0 ** 2) for c in codes]
    current = np.full(len(codes), 2e-3)
    vdrv = 0.45
    mid = vdrv - current * switch
    pad = mid - current * np.array(network)
    levels = {"v(vdrv)": np.full(len(codes), vdrv), "v(xrep.xup0.mid)": mid, "v(xrep.pu_pad)": pad,
              "v(xrep.top)": pad - current * 50.0}
    legs, measured = chain.leg_model(levels, {"res_scale": 1.0}, 0)
    assert measured == pytest.approx(current)
    for code, resistance in zip(codes, network):
        assert legs[code] == pytest.approx(switch + resistance, rel=1e-9)
    assert legs[57] == pytest.approx(50.0, rel=1e-3)


def test_leg_model_refuses_a_reversed_current():
    codes = chain.LEG_CODES
    levels = {"v(vdrv)": np.full(len(codes), 0.45), "v(xrep.xup0.mid)": np.full(len(codes), 0.44),
              "v(xrep.pu_pad)": np.full(len(codes), 0.34), "v(xrep.top)": np.full(len(codes), 0.35)}
    with pytest.raises(ChainError, match="current"):
        chain.leg_model(levels, {"res_scale": 1.0}, 0)


def test_zero_code():
    assert chain.zero_code([-2, -1, -0.5, 0.5, 1]) == 3
    assert chain.zero_code([2, 1, -0.5, -1], rising=False) == 2
    with pytest.raises(ChainError):
        chain.zero_code([1, 2, 3])
    with pytest.raises(ChainError):
        chain.zero_code([-3, -2, -1])


# decks

def test_replica_is_folded_to_one_slice_a_leg(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt sst_slice pad vdrv gu gd pub0 pub1 pub2 pub3 pub4 pub5 pub6 pdv0 pdv1 pdv2 pdv3 "
                       "pdv4 pdv5 pdv6 vdd vss mult=1\n.ends sst_slice\n")
    text = chain.folded_replica(netlist, tmp_path).read_text()
    slices = [line.split() for line in text.splitlines() if "sst_slice" in line]
    assert [(words[0], words[-1]) for words in slices] == [("Xup0", "mult=48"), ("Xdn0", "mult=48")]
    assert "Xcode" in text and "Rbotd" in text


def test_replica_is_not_folded_without_a_multiplier(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt sst_slice pad vdrv gu gd pub0 pub1 pub2 pub3 pub4 pub5 pub6 pdv0 pdv1 pdv2 pdv3 "
                       "pdv4 pdv5 pdv6 vdd vss\n.ends sst_slice\n")
    text = chain.folded_replica(netlist, tmp_path).read_text()
    assert sum("sst_slice" in line for line in text.splitlines()) == 48


# offset search on a comparator with a known trip at every code

def drawn_offset_mv(code, fall, step=1.8):
    """step mV a code through zero near 61.3, with the step from 63 to 64 falling by fall mV."""
    return step * (code - 61.3) - (fall + step if code >= 64 and fall else 0.0)


def comparator_jobs(text):
    """Trim bits, source level and common mode of each StrongARM of a comparator deck."""
    bits, delta = {}, {}
    for line in text.splitlines():
        words = line.split()
        if line.startswith("Rt"):
            k, i = (int(x) for x in words[0][2:].split("_"))
            bits[k] = bits.get(k, 0) | ((words[1] == "hi") << i)
        elif line.startswith("Vp"):
            delta[int(words[0][2:])] = float(words[3])
        elif line.startswith("Vn"):
            common = float(words[3]) / 2
    return bits, delta, common


def write_strobes(folder, time_s, clock, jobs, offset_mv, edge, vdd, tau, gain, slow=0.0):
    """strobes.txt of a comparator deck whose StrongARMs regenerate from the edge, later by slow seconds."""
    bits, delta, common = jobs
    columns, names = [time_s, clock], ["time", "v(clk0)"]
    after = np.clip(time_s - edge - slow, 0, None)
    for k in sorted(bits):
        difference = delta[k] - common
        trip = -1e-3 * offset_mv(bits[k])
        split = np.sign(difference - trip) * gain * abs(difference - trip) * np.exp(after / tau)
        split = np.clip(split, -vdd, vdd) * (time_s > edge + slow)
        mean = np.clip(vdd * after / 40e-12, 0, vdd)
        columns += [np.full_like(time_s, common + difference), np.full_like(time_s, common),
                    np.clip(mean + split / 2, 0, vdd), np.clip(mean - split / 2, 0, vdd)]
        names += [f"v(inp{k})", f"v(inn{k})", f"v(xcmp{k}.xp)", f"v(xcmp{k}.xn)"]
    rows = [" ".join(names)] + [" ".join(f"{v:.9e}" for v in row) for row in np.array(columns).T]
    (Path(folder) / "strobes.txt").write_text("\n".join(rows) + "\n")


def fake_comparators(offset_mv, vdd=0.7, tau=10e-12, gain=10.0):
    """run_deck stand-in: each job's regeneration follows t = t0 - tau*ln|d - trip| after the second edge."""
    def run_deck(path, folder, log):
        text = Path(path).read_text()
        time_s = np.arange(0, chain.FIRST_EDGE + chain.STROBE_PERIOD + chain.READ_SPAN, 1e-12)
        edges = [chain.FIRST_EDGE, chain.FIRST_EDGE + chain.STROBE_PERIOD]
        clock = np.zeros_like(time_s)
        for edge in edges:
            clock += vdd * np.clip((time_s - edge) / chain.EDGE, 0, 1) * (time_s < edge + chain.STROBE_HIGH)
        write_strobes(folder, time_s, clock, comparator_jobs(text), offset_mv, edges[1], vdd, tau, gain)
        return ""
    return run_deck


def offsets_on(tmp_path, monkeypatch, offset_mv):
    monkeypatch.setattr(chain, "run_deck", fake_comparators(offset_mv))
    files = chain.Files(tmp_path / "header.sp", tmp_path / "cells.sp", tmp_path)
    params = {"vref_scale": 1.0, "res_scale": 1.0, "cap_scale": 1.0}
    log = []
    return chain.comparator_offsets(files, params, 0.7, log), log


# 2.8 mV a code puts trim 127 near +185 mV, as with doubled wires at ff
@pytest.mark.parametrize("fall, step", [(0.0, 1.8), (1.6, 1.8), (0.0, 2.8)])
def test_offset_search_with_and_without_a_falling_trim_step(tmp_path, monkeypatch, fall, step):
    (codes, offsets, nearest), log = offsets_on(tmp_path, monkeypatch, lambda c: drawn_offset_mv(c, fall, step))
    assert nearest == 61
    fine = [c for c in codes if 0 < c < CODES - 1]
    assert {60, 61, 62, 63} <= set(fine)
    for code, offset in zip(codes, offsets):
        if code in fine:
            assert offset == pytest.approx(drawn_offset_mv(code, fall, step), abs=0.02)
    assert min(o for c, o in zip(codes, offsets) if c in fine) < -1.5
    assert max(o for c, o in zip(codes, offsets) if c in fine) > 1.5
    # the fall is reported only where the search measured both codes around it
    assert any("falls from trim 63-64" in line for line in log) == bool(fall and {63, 64} <= set(codes))


# one mismatch seed trips at +23.5 mV at code 64, so its zero lies near code 77
@pytest.mark.parametrize("zero", [77.06, 50.94])
def test_offset_search_far_from_centre(tmp_path, monkeypatch, zero):
    (codes, offsets, nearest), log = offsets_on(tmp_path, monkeypatch, lambda c: 1.8 * (c - zero))
    assert nearest == round(zero)
    assert {math.floor(zero), math.floor(zero) + 1} <= set(codes)


def test_offset_search_fails_loudly_on_a_code_that_never_trips(tmp_path, monkeypatch):
    def broken(code):
        return 1e4 if code == 61 else drawn_offset_mv(code, 0.0)
    with pytest.raises(ChainError, match=r"trim \[.*61.*\] not found"):
        offsets_on(tmp_path, monkeypatch, broken)


def test_failed_operating_point_is_run_again_with_gmin_stepping(tmp_path, monkeypatch):
    from mimet import spice

    decks = []

    def run(path, folder):
        decks.append(Path(path).read_text())
        if len(decks) == 1:
            raise spice.SimulationError("ngspice exited with 1:\n  Error: Transient op failed, timestep too small")
        return "ok"

    monkeypatch.setattr(spice, "run", run)
    path = tmp_path / "deck.sp"
    path.write_text("* deck\n" + chain.SOURCE_STEPPING + "\nR1 a 0 1\n.end\n")
    log = []
    assert chain.run_deck(path, tmp_path, log) == "ok"
    assert chain.SOURCE_STEPPING in decks[0] and chain.SOURCE_STEPPING not in decks[1]
    assert "gmin stepping" in log[0]


@pytest.mark.parametrize("message", ["doAnalyses: TRAN:  Timestep too small", "Error: unknown subckt"])
def test_other_failures_are_not_run_again(tmp_path, monkeypatch, message):
    from mimet import spice

    calls = []

    def run(path, folder):
        calls.append(path)
        raise spice.SimulationError(message)

    monkeypatch.setattr(spice, "run", run)
    path = tmp_path / "deck.sp"
    path.write_text("* deck\n" + chain.SOURCE_STEPPING + "\n.end\n")
    with pytest.raises(spice.SimulationError):
        chain.run_deck(path, tmp_path, [])
    assert len(calls) == 1


# operating points that fail with source stepping

POINT_NODES = ("v(vdrv)", "v(inp)")
POINT_PARAMS = {"vdd": 0.7, "vref_scale": 1.0, "rcal_scale": 1.0}
FAILED = "ngspice exited with 1:\n  Error: The operating point could not be simulated successfully."


def point_settings(count):
    return [chain.setting_levels(10 * index, 64, 64, 0, 0, 0) for index in range(count)]


def fake_points(tmp_path, monkeypatch, fails):
    """spice.run stand-in: point i prints i + 0.1 and 2i + 0.2, unless fails(deck number, position, gmin) says no."""
    from mimet import spice

    decks = []

    def run(path, folder):
        text = Path(path).read_text()
        decks.append((Path(path).name, text))
        gmin = chain.SOURCE_STEPPING not in text
        indices = [int(word[1:].split("_")[0]) for word in text.split() if word.startswith("p") and word.endswith("_0")
                   and word[1:-2].isdigit()]
        indices = list(dict.fromkeys(indices))
        lines, failed = [], False
        for position, index in enumerate(indices):
            if fails(len(decks), position, gmin):
                failed = True
                lines.append("Error: The operating point could not be simulated successfully.")
                lines.append(f"Error: RHS \"v(vdrv)\" invalid")
                continue
            lines += [f"p{index}_0 = {index + 0.1}", f"p{index}_1 = {2 * index + 0.2}"]
        (Path(folder) / f"{Path(path).stem}.log").write_text("\n".join(lines) + "\n")
        if failed:
            raise spice.SimulationError(FAILED)
        return "\n".join(lines) + "\nmimet_done\n"

    monkeypatch.setattr(spice, "run", run)
    files = chain.Files(tmp_path / "header.sp", tmp_path / "cells.sp", tmp_path)
    return files, decks


def test_points_after_a_failure_run_again_from_the_failed_point(tmp_path, monkeypatch):
    files, decks = fake_points(tmp_path, monkeypatch, lambda deck, position, gmin: deck == 1 and position in (2, 4))
    log = []
    points = chain.operating_points(files, POINT_PARAMS, "legs", point_settings(6), log, nodes=POINT_NODES)
    assert [name for name, _ in decks] == ["legs.sp", "legs_2.sp"]
    assert "let p2_0" in decks[1][1] and "let p4_0" in decks[1][1] and "let p3_0" not in decks[1][1]
    assert "Vpu2 pu2_src 0 {vdd}" in decks[1][1] and "Vpu2 pu2_src 0 0" in decks[0][1]
    assert list(points["v(vdrv)"]) == pytest.approx([0.1, 1.1, 2.1, 3.1, 4.1, 5.1])
    assert list(points["v(inp)"]) == pytest.approx([0.2, 2.2, 4.2, 6.2, 8.2, 10.2])
    assert all(chain.NO_TRANSIENT_OP in text and chain.SOURCE_STEPPING in text for _, text in decks)


def test_point_failing_first_in_a_run_goes_alone_to_gmin_stepping(tmp_path, monkeypatch):
    files, decks = fake_points(tmp_path, monkeypatch, lambda deck, position, gmin: position == 0 and not gmin and deck > 1
                               or deck == 1 and position == 1)
    log = []
    points = chain.operating_points(files, POINT_PARAMS, "legs", point_settings(3), log, nodes=POINT_NODES)
    assert [name for name, _ in decks] == ["legs.sp", "legs_1.sp", "legs_1_gmin.sp"]
    gmin = decks[2][1]
    assert chain.SOURCE_STEPPING not in gmin and chain.NO_TRANSIENT_OP not in gmin and "let p2_0" not in gmin
    assert list(points["v(vdrv)"]) == pytest.approx([0.1, 1.1, 2.1])
    assert any("gmin" in line for line in log)


def test_point_that_converges_by_no_route_fails_the_deck(tmp_path, monkeypatch):
    from mimet import spice

    files, decks = fake_points(tmp_path, monkeypatch, lambda deck, position, gmin: position == 0 and deck > 1 or deck == 1
                               and position == 1)
    with pytest.raises(spice.SimulationError):
        chain.operating_points(files, POINT_PARAMS, "legs", point_settings(3), [], nodes=POINT_NODES)
    assert decks[-1][0] == "legs_1_gmin.sp"


def test_half_printed_point_is_not_taken():
    text = "p0_0 = 0.1\np0_1 = 0.2\np1_0 = 1.1\np2_0 = nan\np2_1 = 2.2\n"
    assert chain.read_points(text, [0, 1, 2], POINT_NODES) == {0: [0.1, 0.2]}


# characterisation on a synthetic chain

SWITCH_OHM = 6.0
PD_SWITCH_OHM = 7.0
RCAL_OHM = 51.0
GATE_OHM = 2.0
DIVIDER = {"dhi": 0.4e-3, "dlo": -0.45e-3}
LADDER = {"v(xrep.xsw.qlo)": 0.175, "v(xrep.xsw.qhi)": 0.284}


def network_ohm(code):
    """Finger network whose conductance rises linearly with the code, 44 ohm at code 57."""
    return 1 / (1 / 44.0 + (code - 57) * 0.26 / 44.0 ** 2)


def chain_nodes(levels, vdrv=0.45):
    """Node voltages of a resistive chain at one setting, the select modes routing nodes to inp and inn."""
    pu = sum(levels[f"pu{i}"] << i for i in range(chain.BITS))
    pd = sum(levels[f"pd{i}"] << i for i in range(chain.BITS))
    upper = SWITCH_OHM + network_ohm(pu) + 50.0 + GATE_OHM
    lower = GATE_OHM + 50.0 + (PD_SWITCH_OHM + network_ohm(pd) if levels["cal_sel0"] else RCAL_OHM)
    current = vdrv / (upper + lower)
    mid = vdrv - SWITCH_OHM * current
    pu_pad = mid - network_ohm(pu) * current
    top = pu_pad - 50.0 * current
    tap = top - GATE_OHM * current
    pd_pad = tap - (GATE_OHM + 50.0) * current
    div = vdrv / 2
    nodes = {"v(vdrv)": vdrv, "v(xrep.xup0.mid)": mid, "v(xrep.pu_pad)": pu_pad, "v(xrep.top)": top,
             "v(xrep.tap)": tap, "v(rcal)": tap - (GATE_OHM + 50.0) * current, "v(xrep.pd_pad)": pd_pad,
             "v(xrep.xdn0.mid)": PD_SWITCH_OHM * current if levels["cal_sel0"] else 0.0, "v(xrep.div)": div,
             "v(xrep.dhi)": div + DIVIDER["dhi"], "v(xrep.dlo)": div + DIVIDER["dlo"], **LADDER}
    selected = (levels["cal_sel0"], levels["cal_sel1"], levels["cal_sel2"])
    inputs = {(0, 0, 1): ("v(xrep.dhi)", "v(xrep.dlo)"), (1, 0, 1): ("v(xrep.div)", "v(xrep.xsw.qlo)"),
              (1, 1, 1): ("v(xrep.xsw.qhi)", "v(xrep.div)")}.get(selected, ("v(xrep.tap)", "v(xrep.div)"))
    nodes["v(inp)"], nodes["v(inn)"] = nodes[inputs[0]], nodes[inputs[1]]
    return nodes


def characterize_synthetic(tmp_path, monkeypatch, **options):
    """characterize with its decks replaced by the resistive chain; returns the model and the decks asked for."""
    from mimet.corner import Corner

    asked = []

    def operating_points(files, params, name, settings, log, nodes=chain.LEG_NODES):
        asked.append((name, settings, nodes))
        table = [chain_nodes(levels) for levels in settings]
        return {node: np.array([row[node] for row in table]) for node in nodes}

    def kickback(files, params, vdd, name, levels, log, span=chain.KICK_SPAN, transient_op=True):
        asked.append((name, span, transient_op))
        return [0.0, 0.0], 1e3 * (chain_nodes(levels)["v(inp)"] - chain_nodes(levels)["v(inn)"])

    monkeypatch.setattr(chain, "operating_points", operating_points)
    monkeypatch.setattr(chain, "kickback", kickback)
    monkeypatch.setattr(chain, "comparator_offsets", lambda files, params, vdd, log: ([0, 64, 127], [-110.0, 0.0, 110.0], 64))
    corner = Corner("tt", 0.7, 25, {"res_scale": 1.0, "cap_scale": 1.0, "vref_scale": 1.0, "rcal_scale": 1.0})
    model = chain.characterize(corner, tmp_path / "header.sp", tmp_path / "cells.sp", tmp_path, replica=tmp_path / "r.sp",
                               **options)
    return model, asked


def test_synthetic_chain_trips_where_the_legs_match(tmp_path, monkeypatch):
    model, asked = characterize_synthetic(tmp_path, monkeypatch)
    # pull-up plus 52 ohm meets 103 ohm below the tap near code 53.2, and the pull-down,
    # 1 ohm lower than the pull-up at code 54 in its fingers, near code 57.8
    assert model.figures["pu_zero_code"] == 54 and model.figures["pd_zero_code"] == 58
    for code in (0, 32, 57, 96, 127):
        assert model.pu_ohm[code] == pytest.approx(SWITCH_OHM + network_ohm(code), rel=1e-9)
        assert model.pd_ohm[code] == pytest.approx(PD_SWITCH_OHM + network_ohm(code), rel=1e-9)
    assert model.trim_difference_mv == pytest.approx([0.85, -0.85], rel=1e-9)
    assert model.ready_divider_ratio == pytest.approx(0.5)
    assert (model.ready_low_v, model.ready_high_v) == pytest.approx((0.175, 0.284))
    legs = [(name, len(settings)) for name, settings, *_ in asked if name.endswith("_legs")]
    assert legs == [("pu_legs", 8), ("pd_legs", 5)]
    assert {entry[1:] for entry in asked if entry[0].startswith("kick")} == {(chain.KICK_SPAN, True)}


def test_fewer_leg_codes_and_no_mode_points_give_the_same_model_inside(tmp_path, monkeypatch):
    full, _ = characterize_synthetic(tmp_path / "full", monkeypatch)
    short, asked = characterize_synthetic(tmp_path / "short", monkeypatch, leg_codes=(32, 64, 96), mode_points=False,
                                          kick_span=140e-12, transient_op=False)
    legs = [(name, [sum(s[f"pu{i}"] << i for i in range(7)) for s in settings], nodes)
            for name, settings, nodes in [entry for entry in asked if entry[0].endswith("_legs")]]
    assert [(name, codes) for name, codes, _ in legs] == [("pu_legs", [32, 64, 96]), ("pd_legs", [54, 54, 54])]
    assert set(chain.MODE_NODES) <= set(legs[0][2])
    assert {entry[1:] for entry in asked if entry[0].startswith("kick")} == {(140e-12, False)}
    for name in ("pu_ohm", "pd_ohm", "pu_difference_mv"):
        assert getattr(short, name)[32:97] == pytest.approx(getattr(full, name)[32:97], rel=1e-9)
    # held at the end values outside, so every decision keeps its sign
    assert short.pu_ohm[:32] == pytest.approx([short.pu_ohm[32]] * 32)
    assert short.pu_ohm[97:] == pytest.approx([short.pu_ohm[96]] * 31)
    assert all(v < 0 for v in short.pu_difference_mv[:54]) and all(v > 0 for v in short.pu_difference_mv[54:])
    for name in ("vdrv", "pd_vdrv", "top_ohm", "bottom_ohm", "ready_divider_ratio", "ready_low_v", "ready_high_v"):
        assert getattr(short, name) == pytest.approx(getattr(full, name), rel=1e-12)
    assert short.trim_difference_mv == pytest.approx(full.trim_difference_mv, rel=1e-12)
    assert short.figures["pu_zero_code"] == full.figures["pu_zero_code"]
    assert short.figures["pd_zero_code"] == full.figures["pd_zero_code"]


def test_trip_outside_the_codes_measured_fails(tmp_path, monkeypatch):
    with pytest.raises(ChainError, match="cross zero"):
        characterize_synthetic(tmp_path, monkeypatch, leg_codes=(64, 96, 127))


@pytest.mark.parametrize("codes", [(32, 96), (96, 64, 32), (64,)])
def test_leg_codes_must_rise_and_hold_the_centre(tmp_path, monkeypatch, codes):
    with pytest.raises(ValueError):
        characterize_synthetic(tmp_path, monkeypatch, leg_codes=codes)


# kickback decks

def fake_strobes(closes_after, decks):
    """run_deck stand-in: the second window closes closes_after seconds after its edge."""
    def run_deck(path, folder, log, partial=False):
        text = Path(path).read_text()
        decks.append(text)
        stop = float(next(line for line in text.splitlines() if line.startswith("tran")).split()[2])
        vdd = 0.7
        time_s = np.arange(0, stop + 0.5e-12, 1e-12)
        edges = [chain.FIRST_EDGE + chain.EDGE / 2, chain.FIRST_EDGE + chain.STROBE_PERIOD + chain.EDGE / 2]
        clock = np.zeros_like(time_s)
        rise = np.zeros_like(time_s)
        for index, edge in enumerate(edges):
            clock += vdd * np.clip((time_s - edge) / chain.EDGE + 0.5, 0, 1) * (time_s < edge + chain.STROBE_HIGH)
            window = 90e-12 if index == 0 else closes_after
            rise += np.clip((time_s - edge) / window, 0, 1) * (time_s < edge + chain.STROBE_HIGH) * (time_s > edge)
        inp = 0.2225 + 1e-3 * rise * (time_s > edges[1])
        inn = np.full_like(time_s, 0.2223)
        xp = chain.WINDOW_END * vdd * rise
        rows = ["time v(clk) v(inp) v(inn) v(xcmp.xp) v(xcmp.xn) v(cal_out)"]
        rows += [" ".join(f"{v:.9e}" for v in row) for row in zip(time_s, clock, inp, inn, xp, xp / 2, clock * 0)]
        name = text.splitlines()[0].split()[1]
        (Path(folder) / f"{name}.txt").write_text("\n".join(rows) + "\n")
        return ""
    return run_deck


def kick_on(tmp_path, monkeypatch, closes_after, span, transient_op=True):
    decks = []
    monkeypatch.setattr(chain, "run_deck", fake_strobes(closes_after, decks))
    files = chain.Files(tmp_path / "header.sp", tmp_path / "cells.sp", tmp_path)
    log = []
    errors, static = chain.kickback(files, {"vdd": 0.7, "vref_scale": 1.0, "rcal_scale": 1.0}, 0.7, "kick_pu_straight",
                                    chain.setting_levels(57, 64, 64, 0, 0, 0), log, span, transient_op)
    stops = [float(next(line for line in text.splitlines() if line.startswith("tran")).split()[2]) for text in decks]
    return errors, static, stops, decks, log


def test_short_kickback_deck_reads_the_second_window(tmp_path, monkeypatch):
    errors, static, stops, decks, log = kick_on(tmp_path, monkeypatch, 90e-12, 140e-12, transient_op=False)
    assert stops == pytest.approx([chain.FIRST_EDGE + chain.STROBE_PERIOD + 140e-12])
    assert static == pytest.approx(0.2)
    # inp rises by 1 mV across the window, so its mean lies 0.5 mV above the operating point
    assert errors[1] == pytest.approx(0.5, abs=0.01)
    assert chain.NO_TRANSIENT_OP in decks[0]


def test_kickback_deck_keeps_its_span_and_transient_op_by_default(tmp_path, monkeypatch):
    errors, _, stops, decks, _ = kick_on(tmp_path, monkeypatch, 90e-12, chain.KICK_SPAN)
    assert stops == pytest.approx([chain.FIRST_EDGE + chain.STROBE_PERIOD + chain.KICK_SPAN])
    assert errors[1] == pytest.approx(0.5, abs=0.01)
    assert chain.NO_TRANSIENT_OP not in decks[0]


def test_window_still_open_at_the_short_stop_runs_the_deck_again(tmp_path, monkeypatch):
    errors, _, stops, _, log = kick_on(tmp_path, monkeypatch, 200e-12, 140e-12)
    assert stops == pytest.approx([chain.FIRST_EDGE + chain.STROBE_PERIOD + span for span in (140e-12, chain.KICK_SPAN)])
    assert errors[1] == pytest.approx(0.5, abs=0.01)
    assert any("run again" in line for line in log)


def test_window_that_never_closes_fails(tmp_path, monkeypatch):
    with pytest.raises(ChainError, match="never left reset"):
        kick_on(tmp_path, monkeypatch, 1e-9, 140e-12)


# decision decks of the cal bench

def decision_decks(monkeypatch, answers):
    """strobe_deck stand-in answering (decision, cal_out) for each span asked, in turn."""
    spans = []

    def strobe_deck(files, params, vdd, name, levels, log, span=chain.KICK_SPAN, transient_op=True):
        spans.append(span)
        answer = answers[len(spans) - 1]
        if answer is None:
            raise ChainError(f"{name}: comparator never left reset after the edge at 617.5 ps")
        decision, out = answer
        strobe = chain.Strobe(1e-4, 9e-11, 0.01, decision, None if decision is None else 1.5e-10)
        return 1e-4, [strobe, strobe], out

    monkeypatch.setattr(chain, "strobe_deck", strobe_deck)
    return spans


def decide_once(monkeypatch, answers):
    from mimet import chaincheck

    spans = decision_decks(monkeypatch, answers)
    log = []
    strobe, out = chaincheck.strobe_decision(None, {}, 0.7, "pu_straight_55_6", {}, log)
    return spans, strobe, out, log


def test_settled_short_decision_deck_is_kept(monkeypatch):
    from mimet import chaincheck

    spans, strobe, out, log = decide_once(monkeypatch, [(1, 0.69)])
    assert spans == [chaincheck.DECISION_SPAN] and strobe.decision == 1 and out == 0.69 and not log
    spans, strobe, out, _ = decide_once(monkeypatch, [(0, 0.01)])
    assert spans == [chaincheck.DECISION_SPAN] and strobe.decision == 0


@pytest.mark.parametrize("short", [(None, 0.01), (1, 0.35), (1, 0.01), (0, 0.69), None])
def test_open_short_decision_deck_runs_to_the_read_span(monkeypatch, short):
    from mimet import chaincheck

    spans, strobe, out, log = decide_once(monkeypatch, [short, (1, 0.69)])
    assert spans == [chaincheck.DECISION_SPAN, chain.READ_SPAN]
    assert strobe.decision == 1 and out == 0.69
    assert any("run again" in line for line in log)


def test_decision_deck_open_at_the_read_span_is_left_to_the_checks(monkeypatch):
    from mimet import chaincheck

    _, strobe, out, _ = decide_once(monkeypatch, [(None, 0.35), (None, 0.35)])
    with pytest.raises(ChainError, match="unresolved"):
        chaincheck.decision_from_strobe(strobe, out, 0.7, "pu_straight_55_6")
    with pytest.raises(ChainError, match="never left reset"):
        decide_once(monkeypatch, [None, None])


def test_cal_bench_reads_kickback_on_the_short_span(tmp_path, monkeypatch):
    from mimet import chaincheck

    asked = {}

    def characterize(*args, **options):
        asked.update(options)
        raise ChainError("stop here")

    from mimet.corner import Corner

    monkeypatch.setattr(chain, "characterize", characterize)
    corner = Corner("tt", 0.7, 25, {"res_scale": 1.0, "cap_scale": 1.0, "vref_scale": 1.0, "rcal_scale": 1.0})
    with pytest.raises(ChainError):
        chaincheck.check(corner, tmp_path / "h.sp", tmp_path / "n.sp", tmp_path, replica=tmp_path / "r.sp")
    assert asked["kick_span"] == chain.SHORT_KICK_SPAN < chain.KICK_SPAN
