import json
from pathlib import Path

import pytest

from mimet import flow
from mimet.flow import FlowError


def path(endpoint, kind, corner, arrival, slack):
    verdict = "VIOLATED" if slack < 0 else "MET"
    return f"""Startpoint: serializer.d[5]$_SDFF_PP0_
            (rising edge-triggered flip-flop clocked by ck2)
Endpoint: {endpoint} (output port clocked by ck2)
Path Group: ck2
Path Type: {kind}
Corner: {corner}

    Cap    Slew   Delay    Time   Description
-----------------------------------------------------------------------
                   0.00    0.00   clock ck2 (rise edge)
   0.63   15.24  112.95  {arrival - 0.5:.2f} ^ serializer.d[5]$_SDFF_PP0_/Q (DFFHQx4_ASAP7_75t_R)
          26.90    0.50  {arrival:.2f} ^ {endpoint} (out)
                         {arrival:.2f}   data arrival time

                 500.00  500.00   clock ck2 (rise edge)
                         230.00   data required time
-----------------------------------------------------------------------
                         230.00   data required time
                        {-arrival:.2f}   data arrival time
-----------------------------------------------------------------------
                         {slack:.2f}   slack ({verdict})

"""


def report(*paths):
    return "".join(paths)


def test_paths_read_kind_endpoint_arrival_and_slack():
    text = report(path("d[5]", "max", "slow", 213.96, 16.04), path("regs.x", "min", "slow", 70.0, -3.5))
    assert flow.read_paths(text, "slow") == [("max", "d[5]", 213.96, 16.04), ("min", "regs.x", 70.0, -3.5)]


def test_worst_slack_is_the_least_in_either_order():
    first = path("a", "max", "slow", 100.0, 40.0)
    second = path("b", "max", "slow", 100.0, 16.04)
    hold_small = path("c", "min", "slow", 10.0, 2.5)
    hold_large = path("e", "min", "slow", 10.0, 58.0)
    for text in (report(first, second, hold_small, hold_large), report(second, first, hold_large, hold_small)):
        assert flow.worst_slacks(flow.read_paths(text, "slow"), "slow") == (16.04, 2.5)


def test_negative_slack_keeps_its_sign():
    text = report(path("a", "max", "fast", 100.0, -12.0), path("b", "min", "fast", 10.0, -6.0))
    assert flow.worst_slacks(flow.read_paths(text, "fast"), "fast") == (-12.0, -6.0)


def test_setup_and_hold_are_not_swapped():
    text = report(path("a", "max", "slow", 100.0, 30.0), path("b", "min", "slow", 10.0, 5.0))
    setup, hold = flow.worst_slacks(flow.read_paths(text, "slow"), "slow")
    assert (setup, hold) == (30.0, 5.0)


def test_data_window_takes_latest_max_and_earliest_min_in_either_order():
    late = [path("d[3]", "max", "slow", 169.0, 61.0), path("d[5]", "max", "slow", 213.96, 16.04)]
    early = [path("d[1]", "min", "slow", 92.0, 80.0), path("d[6]", "min", "slow", 89.38, 79.38)]
    other = [path("regs.x", "max", "slow", 400.0, 26.0), path("cal_busy", "min", "slow", 5.0, 1.0)]
    for text in (report(*late, *early, *other), report(*reversed(late), *reversed(early), *reversed(other))):
        assert flow.data_arrivals(flow.read_paths(text, "slow"), "slow") == (213.96, 89.38)


def test_a_corner_without_hold_paths_fails():
    with pytest.raises(FlowError, match="no hold"):
        flow.worst_slacks(flow.read_paths(report(path("a", "max", "slow", 1.0, 1.0)), "slow"), "slow")


def test_no_path_to_d_fails():
    text = report(path("a", "max", "slow", 1.0, 1.0), path("b", "min", "slow", 1.0, 1.0))
    with pytest.raises(FlowError, match="no max path to d"):
        flow.data_arrivals(flow.read_paths(text, "slow"), "slow")


def test_a_garbled_path_fails():
    text = path("a", "max", "slow", 100.0, 16.04).replace("slack (MET)", "slack")
    with pytest.raises(FlowError, match="can't be read"):
        flow.read_paths(text, "slow")


def test_a_path_of_the_other_corner_fails():
    with pytest.raises(FlowError, match="corner fast in the report of corner slow"):
        flow.read_paths(path("a", "max", "fast", 100.0, 16.04), "slow")


def test_slack_marked_against_its_sign_fails():
    text = path("a", "max", "slow", 100.0, 16.04).replace("(MET)", "(VIOLATED)")
    with pytest.raises(FlowError, match="marked VIOLATED"):
        flow.read_paths(text, "slow")


def test_route_violations_read_from_metrics():
    text = json.dumps({"detailedroute__route__drc_errors__iter:0": 959, "detailedroute__route__drc_errors": 7})
    assert flow.route_violations(text) == 7


@pytest.mark.parametrize("text", ["{}", "not json", json.dumps({"detailedroute__route__drc_errors": "0"}),
                                  json.dumps({"detailedroute__route__drc_errors": -1})])
def test_route_metrics_without_a_count_fail(text):
    with pytest.raises(FlowError):
        flow.route_violations(text)


CASES = Path(__file__).parent / "cases"


def test_route_passes_read_from_the_route_log():
    assert flow.route_passes((CASES / "flow_route.log").read_text()) == 4


def test_route_passes_count_every_pass_and_every_call():
    text = (CASES / "flow_route.log").read_text()
    first = text.index("[INFO DRT-0195] Start 3rd")
    last = text.index("[INFO DRT-0198]")
    two = text[:text.index("[INFO DRT-0195] Start 2nd")] + text[last:]
    assert flow.route_passes(two) == 2
    assert flow.route_passes(text[:first] + text[last:]) == 3

    # a second call after antenna repair starts again from the 0th pass
    again = text[text.index("[INFO DRT-0194]"):last]
    assert flow.route_passes(text + again) == 8


def test_route_log_without_passes_fails():
    with pytest.raises(FlowError, match="no pass"):
        flow.route_passes("[INFO DRT-0166] Complete pin access.\n")


def test_garbled_route_log_fails():
    text = (CASES / "flow_route.log").read_text()
    with pytest.raises(FlowError, match="can't be read"):
        flow.route_passes(text.replace("Start 1st optimization", "Start 1 optimization"))
    with pytest.raises(FlowError, match="4 passes and 3 counts"):
        flow.route_passes(text.replace("Number of violations = 0.", "Number of violations = none."))


def test_route_passes_in_the_figures_need_the_route_log(tmp_path):
    place = flow.folders(tmp_path)
    for folder in place.values():
        folder.mkdir(parents=True)
    with pytest.raises(FlowError, match="the route log is missing"):
        flow.route_passes(flow.read_file(place["logs"] / "5_2_route.log", "the route log"))


def test_threads_from_the_environment(monkeypatch):
    monkeypatch.delenv("MIMET_FLOW_THREADS", raising=False)
    assert flow.threads_from_environment() is None
    monkeypatch.setenv("MIMET_FLOW_THREADS", "3")
    assert flow.threads_from_environment() == 3
    for text in ("0", "three", "-2"):
        monkeypatch.setenv("MIMET_FLOW_THREADS", text)
        with pytest.raises(FlowError, match="MIMET_FLOW_THREADS"):
            flow.threads_from_environment()


def test_derate_is_the_least_of_early_and_late():
    assert flow.derate_percent("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n") == pytest.approx(5.0)
    assert flow.derate_percent("set_timing_derate -early 0.9000\nset_timing_derate -late 1.0500\n") == pytest.approx(5.0)
    assert flow.derate_percent("set_timing_derate -early 0.9500\nset_timing_derate -late 1.1000\n") == pytest.approx(5.0)
    assert flow.derate_percent("set_timing_derate -early 0.9750\nset_timing_derate -late 1.0500\n") == pytest.approx(2.5)


def test_derate_on_cells_only_leaves_nets_underated():
    text = "set_timing_derate -early -cell_delay 0.95\nset_timing_derate -late -cell_delay 1.05\n"
    assert flow.derate_percent(text) == 0.0


def test_derate_with_the_wrong_sign_counts_as_none():
    assert flow.derate_percent("set_timing_derate -early 1.05\nset_timing_derate -late 0.95\n") == 0.0


def test_missing_derate_is_zero_and_garbled_derate_fails():
    assert flow.derate_percent("create_clock -period 1000 clk\n") == 0.0
    with pytest.raises(FlowError):
        flow.derate_percent("set_timing_derate -early nine\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        flow.measure(tmp_path)


def test_measure_reads_a_whole_run(tmp_path):
    place = flow.folders(tmp_path)
    for folder in place.values():
        folder.mkdir(parents=True)
    (place["reports"] / "6_corner_slow.rpt").write_text(report(
        path("d[5]", "max", "slow", 213.96, 16.04), path("regs.x", "min", "slow", 60.0, 58.57),
        path("d[2]", "min", "slow", 120.0, 110.0)))
    (place["reports"] / "6_corner_fast.rpt").write_text(report(
        path("d[5]", "max", "fast", 110.0, 127.3), path("regs.y", "min", "fast", 30.0, 18.04),
        path("d[3]", "min", "fast", 89.38, 79.38)))
    (place["logs"] / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    (place["logs"] / "5_2_route.log").write_text((CASES / "flow_route.log").read_text())
    (place["results"] / "6_final.sdc").write_text("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n")
    figures = flow.measure(tmp_path)
    assert figures["setup_slack_ss_ps"] == 16.04 and figures["hold_slack_ss_ps"] == 58.57
    assert figures["setup_slack_ff_ps"] == 127.3 and figures["hold_slack_ff_ps"] == 18.04
    assert figures["d_late_ss_ps"] == 213.96 and figures["d_early_ff_ps"] == 89.38
    assert figures["route_violations"] == 0 and figures["route_passes"] == 4
    assert figures["derate_pct"] == pytest.approx(5.0)


def test_run_without_flow_home_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nothing"))
    with pytest.raises(FlowError, match="FLOW_HOME"):
        flow.run_flow(tmp_path / "work")


def test_flow_threads_sleep_while_they_wait(tmp_path, monkeypatch):
    (tmp_path / "flow").mkdir()
    (tmp_path / "flow" / "Makefile").write_text("")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow"))
    monkeypatch.setenv("OMP_WAIT_POLICY", "ACTIVE")
    monkeypatch.setattr(flow.shutil, "which", lambda tool: f"/usr/bin/{tool}")
    seen = {}

    def run(command, **kwargs):
        seen.update(command=command, env=kwargs["env"])
        return flow.subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(flow.subprocess, "run", run)
    flow.run_flow(tmp_path / "work", threads=3)
    assert seen["env"]["OMP_WAIT_POLICY"] == "PASSIVE"
    assert "NUM_CORES=3" in seen["command"]


def test_failed_flow_names_its_log(tmp_path, monkeypatch):
    (tmp_path / "flow").mkdir()
    (tmp_path / "flow" / "Makefile").write_text("")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow"))
    monkeypatch.setattr(flow.shutil, "which", lambda tool: f"/usr/bin/{tool}")
    monkeypatch.setattr(flow.subprocess, "run", lambda command, **kwargs: flow.subprocess.CompletedProcess(command, 2))
    with pytest.raises(FlowError, match="exit code 2"):
        flow.run_flow(tmp_path / "work")


def test_work_folder_from_the_command_line_or_signoff(monkeypatch, capsys):
    from mimet.corner import work_folder
    monkeypatch.setenv("SIGNOFF_DIR", "/run/signoff")
    assert work_folder(["/run/own"], "flow") == "/run/own"
    assert work_folder([], "flow") == "/run/signoff"
    monkeypatch.delenv("SIGNOFF_DIR")
    assert work_folder([], "flow") is None
    assert "flow: give a work folder" in capsys.readouterr().err


def test_main_without_a_work_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main([]) == 2
