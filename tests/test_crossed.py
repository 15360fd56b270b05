from pathlib import Path

import pytest

from mimet import crossed

CASES = Path(__file__).parent / "cases" / "crossed"
SS_COLD = crossed.CROSSINGS[0]
FF_HIGH = crossed.CROSSINGS[3]


def read(name):
    return (CASES / name).read_text()


# crossings

def test_crossings_cross_the_locked_corners():
    by_name = {c.name: c for c in crossed.CROSSINGS}
    cold = by_name["ss_cold"]
    assert (cold.process, cold.vdd, cold.temp, cold.params["res_scale"]) == ("ss", 0.665, -5, 1.15)
    hot = by_name["ff_hot_low_supply"]
    assert (hot.process, hot.vdd, hot.temp, hot.params["cap_scale"]) == ("ff", 0.665, 105, 0.90)
    low = by_name["ss_low_passives"]
    assert (low.process, low.temp, low.params["res_scale"], low.params["cap_scale"]) == ("ss", 105, 0.85, 0.90)
    high = by_name["ff_high_passives"]
    assert (high.process, high.vdd, high.params["res_scale"], high.params["cap_scale"]) == ("ff", 0.735, 1.15, 1.10)
    for c in crossed.CROSSINGS:
        worse = {"ss": (0.99, 1.01), "ff": (1.01, 0.99)}[c.process]
        assert (c.params["vref_scale"], c.params["rcal_scale"]) == worse


def test_config_holds_every_crossing(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "OUT", tmp_path)
    text = crossed.write_config().read_text()
    assert text.startswith('include = "signoff/mimet.toml"')
    assert text.count("[[corner]]") == 4
    assert 'name = "ff_hot_low_supply"\nprocess = "ff"\nvdd = 0.665\ntemp = 105\n' in text
    assert "res_scale = 0.85, cap_scale = 0.9, wire_scale = 1.0, vref_scale = 0.99, rcal_scale = 1.01" in text


# parsing

def test_known_log_gives_its_figures():
    figures = crossed.parse_log(read("regulator_ss_cold.log"), "regulator")
    assert figures["vdrv_mv"] == [443.222]
    assert figures["settle_ns"] == [0.0]
    assert figures["vdrv_6m6_mv"] == [438.678]
    assert figures["vdrv_vref_vdd_mv"] == [656.367]
    assert "vdrv_run_v" not in figures
    assert len(figures) == 22


def test_repeated_name_keeps_every_value():
    figures = crossed.parse_log("errors = 0\nerrors = 3\n", "mux")
    assert figures["errors"] == [0.0, 3.0]


def test_garbled_value_fails():
    with pytest.raises(crossed.OutputError, match="vdrv_6m6_mv: 'nan'"):
        crossed.parse_log(read("regulator_garbled.log"), "regulator")


def test_log_without_figures_fails():
    with pytest.raises(crossed.OutputError, match="no figures"):
        crossed.parse_log(read("regulator_no_figures.log"), "regulator")
    with pytest.raises(crossed.OutputError, match="no figures"):
        crossed.parse_log("", "regulator")


def test_summary_line_of_the_bench():
    crossed.check_summary(read("regulator_ss_cold.out"), "regulator")
    with pytest.raises(crossed.OutputError, match="no figures"):
        crossed.check_summary(read("regulator_ss_cold.out"), "pad")
    with pytest.raises(crossed.OutputError, match="never uses"):
        crossed.check_summary(read("regulator_error.out"), "regulator")
    with pytest.raises(crossed.OutputError, match="no output"):
        crossed.check_summary("", "regulator")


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


# verdicts from a run folder

def place(tmp_path, monkeypatch, out, log, exit_code=0, log_name="run.log"):
    monkeypatch.setattr(crossed, "OUT", tmp_path)
    folder = crossed.run_folder("regulator", SS_COLD)
    if log:
        (folder / "spec" / "regulator" / "ss_cold").mkdir(parents=True)
        (folder / "spec" / "regulator" / "ss_cold" / log_name).write_text(read(log))
    else:
        folder.mkdir(parents=True)
    crossed.beside(folder, ".out").write_text(read(out))
    record = {"exit": exit_code, "commit": "abc1234", "changed": []}
    crossed.beside(folder, ".json").write_text(crossed.json.dumps(record))


def test_verdict_of_a_passing_run(tmp_path, monkeypatch):
    place(tmp_path, monkeypatch, "regulator_ss_cold.out", "regulator_ss_cold.log")
    verdict, figures, _ = crossed.result("regulator", SS_COLD)
    assert verdict == "pass"
    assert figures["vdrv_4m6_mv"] == [440.707]


def test_verdict_of_a_command_bench(tmp_path, monkeypatch):
    place(tmp_path, monkeypatch, "regulator_ss_cold.out", "regulator_ss_cold.log", log_name="command.log")
    assert crossed.result("regulator", SS_COLD)[0] == "pass"


def test_two_logs_fail(tmp_path, monkeypatch):
    place(tmp_path, monkeypatch, "regulator_ss_cold.out", "regulator_ss_cold.log")
    folder = crossed.run_folder("regulator", SS_COLD) / "spec" / "regulator" / "ss_cold"
    (folder / "command.log").write_text(read("regulator_ss_cold.log"))
    assert crossed.result("regulator", SS_COLD)[0].startswith("failed to run")


def test_runs_of_other_settings_beside_the_crossing_are_left_out(tmp_path, monkeypatch):
    place(tmp_path, monkeypatch, "regulator_ss_cold.out", "regulator_ss_cold.log")
    beside_it = crossed.run_folder("regulator", SS_COLD) / "spec" / "regulator" / "ss_cold_wire_scale_2"
    beside_it.mkdir(parents=True)
    (beside_it / "run.log").write_text(read("regulator_garbled.log"))
    verdict, figures, _ = crossed.result("regulator", SS_COLD)
    assert verdict == "pass" and figures["vdrv_4m6_mv"] == [440.707]


def test_log_of_another_crossing_only_fails(tmp_path, monkeypatch):
    place(tmp_path, monkeypatch, "regulator_ss_cold.out", None)
    other = crossed.run_folder("regulator", SS_COLD) / "spec" / "regulator" / "ff_hot_low_supply"
    other.mkdir(parents=True)
    (other / "run.log").write_text(read("regulator_ss_cold.log"))
    assert crossed.result("regulator", SS_COLD)[0].startswith("failed to run")


def test_verdict_names_the_miss(tmp_path, monkeypatch):
    place(tmp_path, monkeypatch, "regulator_ss_cold.out", "regulator_ss_cold.log")
    monkeypatch.setitem(crossed.RULES, "regulator", [crossed.Rule("vdrv_6m6_mv", low=440)])
    verdict, _, _ = crossed.result("regulator", SS_COLD)
    assert verdict == "fails: vdrv_6m6_mv 438.678 (at least 440)"


@pytest.mark.parametrize("out, log, exit_code", [
    ("regulator_ss_cold.out", "regulator_garbled.log", 0),
    ("regulator_ss_cold.out", "regulator_no_figures.log", 0),
    ("regulator_ss_cold.out", None, 0),
    ("regulator_error.out", None, 2),
    ("regulator_ss_cold.out", "regulator_ss_cold.log", 1),
])
def test_verdict_of_a_broken_run(tmp_path, monkeypatch, out, log, exit_code):
    place(tmp_path, monkeypatch, out, log, exit_code)
    verdict, _, _ = crossed.result("regulator", SS_COLD)
    assert verdict.startswith("failed to run")


def test_run_never_made(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "OUT", tmp_path)
    assert crossed.result("regulator", SS_COLD)[0] == "not run"
