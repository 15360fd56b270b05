from pathlib import Path

import pytest

from mimet import crossed

CASES = Path(__file__).parent / "cases" / "crossed"
SS_COLD = crossed.CROSSINGS[0]
HOT_LOW = crossed.CROSSINGS[1]
PASSIVES_LOW = crossed.CROSSINGS[2]
FF_HIGH = crossed.CROSSINGS[3]


def read(name):
    return (CASES / name).read_text()


# parsing

def test_known_run_gives_its_figures():
    figures = crossed.parse_figures(read("pad_ss_cold.txt"), "pad", "ss", {"temp": -5})
    assert figures["pad_cap_ff"] == [221.18]
    assert figures["esd_cap_ff"] == [56.179]
    assert figures["pad_leak_max_na"] == [5.0729]
    assert len(figures) == 9


def test_run_is_chosen_by_its_settings():
    text = read("regulator_two_runs.txt")
    high = crossed.parse_figures(text, "regulator", "ff", {"res_scale": 1.15, "cap_scale": 1.10})
    low = crossed.parse_figures(text, "regulator", "ff", {"cap_scale": 1.1, "res_scale": 0.85})
    assert high["vdrv_6m6_mv"] == [441.2]
    assert low["vdrv_6m6_mv"] == [454.0]


@pytest.mark.parametrize("bench, corner, settings", [
    ("pad", "ff", {"temp": -5}),
    ("pad", "ss", {"temp": 105}),
    ("pad", "ss", {}),
    ("clock", "ss", {"temp": -5}),
])
def test_other_run_is_missing(bench, corner, settings):
    with pytest.raises(crossed.OutputError, match="no figures"):
        crossed.parse_figures(read("pad_ss_cold.txt"), bench, corner, settings)


def test_garbled_value_fails():
    with pytest.raises(crossed.OutputError, match="nan"):
        crossed.parse_figures(read("pad_garbled.txt"), "pad", "ss", {"temp": -5})


@pytest.mark.parametrize("line", [
    "pad ss temp=-5.0: pad_cap_ff 221.18",
    "pad ss temp=-5.0: pad_cap_ff=221.18, =3",
    "pad ss temp: pad_cap_ff=221.18",
    "pad ss temp=-5.0: ",
])
def test_garbled_line_fails(line):
    with pytest.raises(crossed.OutputError):
        crossed.parse_figures(line + "\n", "pad", "ss", {"temp": -5})


def test_error_without_figures_fails():
    with pytest.raises(crossed.OutputError, match="no figures"):
        crossed.parse_figures(read("pad_no_figures.txt"), "pad", "ss", {"temp": -5})


def test_empty_output_fails():
    with pytest.raises(crossed.OutputError):
        crossed.parse_figures("", "pad", "ss", {"temp": -5})


# judging

def test_pass_and_both_bounds():
    rules = [crossed.Rule("a", high=0), crossed.Rule("b", low=45, high=55)]
    assert crossed.judge({"a": [0.0], "b": [50.0]}, rules, SS_COLD) == []
    assert crossed.judge({"a": [1.0], "b": [50.0]}, rules, SS_COLD) == [("a", 1.0, None, 0)]
    assert crossed.judge({"a": [0.0], "b": [44.0]}, rules, SS_COLD) == [("b", 44.0, 45, 55)]
    assert crossed.judge({"a": [0.0], "b": [56.0]}, rules, SS_COLD) == [("b", 56.0, 45, 55)]


@pytest.mark.parametrize("values", [[3.0, 7.0, 0.0], [0.0, 7.0, 3.0]])
def test_worst_value_in_either_order(values):
    rules = [crossed.Rule("errors", high=0)]
    assert crossed.judge({"errors": values}, rules, SS_COLD) == [("errors", 7.0, None, 0)]


@pytest.mark.parametrize("values", [[44.0, 40.0], [40.0, 44.0]])
def test_worst_low_value_in_either_order(values):
    rules = [crossed.Rule("leg", low=45, high=55)]
    assert crossed.judge({"leg": values}, rules, SS_COLD) == [("leg", 40.0, 45, 55)]


def test_missing_figure_fails():
    rules = [crossed.Rule("settle_ns", high=10)]
    assert crossed.judge({}, rules, SS_COLD) == [("settle_ns", None, None, 10)]


def test_bounds_follow_the_crossing():
    vdrv = crossed.within_vref("vdrv_mv")
    low, high = vdrv.bounds(SS_COLD)
    assert low == pytest.approx(450 * 0.99 * 0.98)
    assert high == pytest.approx(450 * 0.99 * 1.02)
    low, high = vdrv.bounds(FF_HIGH)
    assert low == pytest.approx(450 * 1.01 * 0.98)
    swing = [r for r in crossed.RULES["clock"] if r.figure == "idle_ck2_swing_mv"][0]
    assert swing.bounds(FF_HIGH)[0] == pytest.approx(661.5)
    assert swing.bounds(SS_COLD)[0] == pytest.approx(598.5)


# settings a deck reads

def settings_of(deck, crossing):
    return crossed.used_settings(deck, crossing, CASES / "benches", CASES / "cells")


def test_passive_read_by_a_nested_cell_is_kept():
    assert settings_of("caps", PASSIVES_LOW) == {"res_scale": 0.85, "cap_scale": 0.90}
    assert settings_of("direct", PASSIVES_LOW) == {"res_scale": 0.85, "cap_scale": 0.90}


def test_unread_passive_is_left_out():
    assert settings_of("plain", PASSIVES_LOW) == {}
    assert settings_of("commented", PASSIVES_LOW) == {"cap_scale": 0.90}
    assert settings_of("plain", HOT_LOW) == {"vdd": 0.665, "temp": 105.0}


def test_command_bench_gets_every_setting():
    assert crossed.used_settings("cal", FF_HIGH) == {"res_scale": 1.15, "cap_scale": 1.10}


# verdicts from a run folder

def place(tmp_path, monkeypatch, case, exit_code=0):
    monkeypatch.setattr(crossed, "OUT", tmp_path)
    folder = crossed.run_folder("pad", SS_COLD)
    folder.parent.mkdir(parents=True)
    crossed.beside(folder, ".out").write_text(read(case))
    record = {"settings": {"temp": -5.0}, "exit": exit_code, "commit": "abc1234", "changed": []}
    crossed.beside(folder, ".json").write_text(crossed.json.dumps(record))


def test_verdict_of_a_passing_run(tmp_path, monkeypatch):
    place(tmp_path, monkeypatch, "pad_ss_cold.txt")
    verdict, figures, _ = crossed.result("pad", SS_COLD)
    assert verdict == "pass"
    assert figures["pad_leak_max_na"] == [5.0729]


def test_verdict_names_the_miss(tmp_path, monkeypatch):
    place(tmp_path, monkeypatch, "pad_ss_cold.txt")
    monkeypatch.setitem(crossed.RULES, "pad", [crossed.Rule("pad_cap_ff", high=210)])
    verdict, _, _ = crossed.result("pad", SS_COLD)
    assert verdict == "fails: pad_cap_ff 221.18 (at most 210)"


@pytest.mark.parametrize("case, exit_code", [
    ("pad_garbled.txt", 0), ("pad_no_figures.txt", 2), ("pad_ss_cold.txt", 1)])
def test_verdict_of_a_broken_run(tmp_path, monkeypatch, case, exit_code):
    place(tmp_path, monkeypatch, case, exit_code)
    verdict, _, _ = crossed.result("pad", SS_COLD)
    assert verdict.startswith("failed to run")


def test_run_never_made(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "OUT", tmp_path)
    assert crossed.result("pad", SS_COLD)[0] == "not run"
