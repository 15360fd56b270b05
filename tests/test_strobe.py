import subprocess

import numpy as np
import pytest

from mimet import strobe
from mimet.chain import ChainError
from mimet.strobe import StrobeError

VDD = 0.7


def exponential(tau, swing=0.45, start=0.0, step=0.5e-9, stop=10e-9):
    time_s = np.linspace(0, stop, 4001)
    line = start + swing * (1 - np.exp(-np.clip(time_s - step, 0, None) / tau))
    return time_s, line


def comparator_table(sign, edge=6.5e-9, difference=1e-3):
    time_s = np.linspace(6e-9, 6.8e-9, 801)
    clock = np.where((time_s > edge) | ((time_s > 6.1e-9) & (time_s < 6.2e-9)), VDD, 0.0)
    rise = np.clip((time_s - edge) / 100e-12, 0, 1)
    high, low = VDD * rise, VDD * rise * 0.1
    xp, xn = (high, low) if sign > 0 else (low, high)
    return {"scale": time_s, "v(clk)": clock, "v(inp)": np.full_like(time_s, 0.2 + difference),
            "v(inn)": np.full_like(time_s, 0.2), "v(xcmp.xp)": xp, "v(xcmp.xn)": xn}


# timing from the logic

def test_reset_value_read_from_the_register_block():
    text = "settle_start <= 16'd128;\n            settle_strobe <= 16'd4;\n"
    assert strobe.reset_value(text, "settle_strobe") == 4
    assert strobe.reset_value(text, "settle_start") == 128


def test_missing_or_garbled_reset_value_fails():
    with pytest.raises(StrobeError):
        strobe.reset_value("settle_strobe <= wdata;", "settle_strobe")
    with pytest.raises(StrobeError):
        strobe.reset_value("", "settle_strobe")


def test_strobe_falls_settle_plus_two_clocks_after_the_step():
    timing = strobe.Timing(4)
    assert timing.strobe - timing.step == pytest.approx(6e-9)
    assert timing.step - timing.first == pytest.approx(5e-9)
    assert timing.strobe - timing.first == pytest.approx(11e-9)
    assert strobe.Timing(8).strobe - strobe.Timing(4).strobe == pytest.approx(4e-9)


def test_timing_of_the_project_logic():
    assert strobe.logic_timing().settle_clocks == 16


# cases

def test_turning_on_ends_at_the_trip_when_the_bit_is_set():
    assert strobe.crossing_code(55, 0, True) == 55
    assert strobe.crossing_code(55, 3, True) == 56
    assert strobe.crossing_code(55, 6, True) == 64
    assert strobe.crossing_code(64, 0, True) is None


def test_turning_off_ends_below_the_trip_with_the_bit_clear():
    assert strobe.crossing_code(55, 0, False) == 54
    assert strobe.crossing_code(55, 3, False) == 54
    assert strobe.crossing_code(64, 6, False) == 63
    assert strobe.crossing_code(0, 0, False) is None


def test_a_bit_that_cannot_cross_either_trip_ends_nearest_one():
    case = strobe.make_case("pu", 0, True, {0: 64, 1: 64})
    assert not case.crosses
    assert (case.final, case.old, case.margin) == (63, 62, 1)


def test_case_crosses_the_trip_with_the_least_margin_in_both_orders():
    first = strobe.make_case("pu", 3, True, {0: 55, 1: 61})
    assert (first.final, first.old, first.order, first.margin) == (61, 53, 1, 0)
    second = strobe.make_case("pu", 3, True, {0: 61, 1: 55})
    assert (second.final, second.old, second.order, second.margin) == (61, 53, 0, 0)


def test_case_steps_one_bit_across_the_trip():
    for trip in (1, 27, 55, 64, 91, 126):
        for bit in range(7):
            for turn_on in (True, False):
                try:
                    case = strobe.make_case("pd", bit, turn_on, {0: trip})
                except StrobeError:
                    continue
                assert case.old ^ case.final == 1 << bit
                assert ((case.final >> bit) & 1) == int(turn_on)
                if not case.crosses:
                    continue
                if turn_on:
                    assert case.old < trip <= case.final
                else:
                    assert case.final < trip <= case.old


def test_lines_are_named_by_leg():
    case = strobe.make_case("pd", 6, True, {0: 60, 1: 54})
    assert case.line == "pdv6"
    assert strobe.make_case("pu", 2, True, {0: 55, 1: 61}).line == "pub2"


# deck

def test_stops_once_the_latch_has_railed_either_way():
    stops = strobe.railed_stops(23.5e-9, VDD)
    assert stops == ["stop when time > 2.349250e-08 when v(xcmp.xp) > 0.56 when v(xcmp.xn) < 0.14",
                     "stop when time > 2.349250e-08 when v(xcmp.xn) > 0.56 when v(xcmp.xp) < 0.14"]


def test_a_stopped_latch_has_resolved():
    from mimet import chain
    assert 2 * strobe.RAILED - 1 > chain.RESOLVED


def test_deck_ends_at_the_rail_of_the_strobe_under_test(tmp_path):
    codes = {"cmp_trim": 64, "pu_code": 58, "pd_code": 57}
    case = strobe.Case("pu", 6, True, 0, 64, 1, 61, 3)
    files = strobe.Files(*(tmp_path / name for name in ("h.sp", "n.sp", "r.sp", "d.sp")))
    timing = strobe.Timing(16)
    path = tmp_path / "pu6_on.sp"
    strobe.write_deck(path, files, {"vdd": VDD, "vref_scale": 1.0, "rcal_scale": 1.0}, timing, case, codes)
    lines = path.read_text().splitlines()
    control = lines[lines.index(".control"):]
    assert [line.split()[0] for line in control[3:6]] == ["stop", "stop", "tran"]
    assert control[3:5] == strobe.railed_stops(timing.strobe, VDD)

    # the stop's time must be a point of the clock, or ngspice steps differently
    clock = next(line for line in lines if line.startswith("Vclk "))
    points = clock.split("pwl(")[1].rstrip(")").split()[0::2]
    assert control[3].split()[4] in points
    time_s = np.array([float(point) for point in points])
    first = (strobe.REGENERATION_SPAN + strobe.FALL_SPAN) / strobe.FIRST_STROBE_STEP
    assert np.count_nonzero(time_s < float(control[3].split()[4])) == round(first) + 5


def clock_times(tmp_path, step):
    codes = {"cmp_trim": 64, "pu_code": 58, "pd_code": 57}
    case = strobe.Case("pu", 6, True, 0, 64, 1, 61, 3)
    files = strobe.Files(*(tmp_path / name for name in ("h.sp", "n.sp", "r.sp", "d.sp")))
    path = tmp_path / "pu6_on.sp"
    strobe.write_deck(path, files, {"vdd": VDD, "vref_scale": 1.0, "rcal_scale": 1.0}, strobe.Timing(16), case,
                      codes, regeneration_step=step)
    clock = next(line for line in path.read_text().splitlines() if line.startswith("Vclk "))
    return np.array([float(point) for point in clock.split("pwl(")[1].rstrip(")").split()[0::2]])


def test_the_first_strobe_holds_coarser_points_than_the_strobe_under_test(tmp_path):
    timing = strobe.Timing(16)
    time_s = clock_times(tmp_path, strobe.REGENERATION_STEP)
    after_test = (time_s > timing.strobe) & (time_s <= timing.strobe + strobe.REGENERATION_SPAN + strobe.EDGE)
    rise = (time_s > timing.first) & (time_s <= timing.first + strobe.REGENERATION_SPAN + strobe.EDGE)
    fall = (time_s > timing.fall) & (time_s <= timing.fall + strobe.FALL_SPAN + strobe.EDGE)
    assert np.count_nonzero(after_test) == round(strobe.REGENERATION_SPAN / strobe.REGENERATION_STEP) + 1
    assert np.count_nonzero(rise) == round(strobe.REGENERATION_SPAN / strobe.FIRST_STROBE_STEP) + 1
    assert np.count_nonzero(fall) == round(strobe.FALL_SPAN / strobe.FIRST_STROBE_STEP) + 1
    assert np.all(np.diff(time_s) > 0)


def test_a_retried_deck_holds_points_at_both_strobes(tmp_path):
    timing = strobe.Timing(16)
    time_s = clock_times(tmp_path, strobe.REGENERATION_RETRY)
    rise = (time_s > timing.first) & (time_s <= timing.first + strobe.REGENERATION_SPAN + strobe.EDGE)
    fall = (time_s > timing.fall) & (time_s <= timing.fall + strobe.FALL_SPAN + strobe.EDGE)
    assert np.count_nonzero(rise) == round(strobe.REGENERATION_SPAN / strobe.REGENERATION_RETRY) + 1
    assert np.count_nonzero(fall) == round(strobe.FALL_SPAN / strobe.REGENERATION_RETRY) + 1
    after_test = (time_s > timing.strobe) & (time_s <= timing.strobe + strobe.REGENERATION_SPAN + strobe.EDGE)
    assert np.count_nonzero(after_test) == round(strobe.REGENERATION_SPAN / strobe.REGENERATION_RETRY) + 1


# measurement

def test_residue_of_an_exponential():
    tau = 1e-9
    time_s, line = exponential(tau)
    share = strobe.residue(time_s, line, 0.5e-9, 6.5e-9, 0.45)
    assert share == pytest.approx(np.exp(-6), rel=0.02)
    slower = strobe.residue(*exponential(2 * tau), 0.5e-9, 6.5e-9, 0.45)
    assert slower == pytest.approx(np.exp(-3), rel=0.02)


def test_residue_keeps_its_sign_on_a_falling_line():
    time_s, line = exponential(1e-9, swing=-0.7, start=0.7)
    share = strobe.residue(time_s, line, 0.5e-9, 2.5e-9, 0.0)
    assert share == pytest.approx(np.exp(-2), rel=0.02)
    overshoot = strobe.residue(time_s, line, 0.5e-9, 9e-9, 0.01)
    assert overshoot < 0


def test_residue_of_a_line_that_never_moved_fails():
    time_s = np.linspace(0, 10e-9, 11)
    with pytest.raises(StrobeError):
        strobe.residue(time_s, np.zeros_like(time_s), 0.5e-9, 6.5e-9, 0.0)


def test_residue_outside_the_table_fails():
    time_s, line = exponential(1e-9, stop=5e-9)
    with pytest.raises(StrobeError):
        strobe.residue(time_s, line, 0.5e-9, 6.5e-9, 0.45)


def test_decision_follows_the_regeneration_sign():
    assert strobe.decision(comparator_table(+1), VDD)[1].decision == 1
    assert strobe.decision(comparator_table(-1), VDD)[1].decision == 0


def test_decision_needs_two_edges_and_a_resolved_latch():
    table = comparator_table(+1)
    table["v(clk)"] = np.where(table["scale"] > 6.5e-9, VDD, 0.0)
    with pytest.raises(StrobeError):
        strobe.decision(table, VDD)
    table = comparator_table(+1)
    table["v(xcmp.xp)"] = table["v(xcmp.xn)"] = np.full_like(table["scale"], 0.2)
    with pytest.raises((StrobeError, ChainError)):
        strobe.decision(table, VDD)


STOPPED_LOG = """cal_out                            9.60268e-07
2 : condition met: stop  when time > 2.34925e-08 when v(xcmp.xn) > 0.56 when v(xcmp.xp) < 0.14
doAnalyses: Too many iterations without convergence
tran simulation interrupted
mimet_done
"""


def test_a_run_ends_at_its_stop_time_or_railed_after_the_strobe():
    timing = strobe.Timing(16)
    strobe.check_end("mimet_done\n", timing.stop, timing)
    strobe.check_end(STOPPED_LOG, timing.strobe + 188e-12, timing)


def test_a_short_run_fails():
    timing = strobe.Timing(16)
    with pytest.raises(StrobeError, match="no stop condition"):
        strobe.check_end("doAnalyses: Too many iterations without convergence\nmimet_done\n",
                         timing.strobe + 188e-12, timing)
    with pytest.raises(StrobeError, match="before the strobe"):
        strobe.check_end(STOPPED_LOG, timing.strobe - 1e-12, timing)
    with pytest.raises(StrobeError):
        strobe.check_end(STOPPED_LOG.replace("condition met", "condition"), timing.strobe + 188e-12, timing)


def test_slowest_line_in_both_orders():
    first = {"a": {"residue": 1e-3}, "b": {"residue": -4e-3}}
    second = {"b": {"residue": -4e-3}, "a": {"residue": 1e-3}}
    assert strobe.slowest(first) == ("b", -4e-3)
    assert strobe.slowest(second) == ("b", -4e-3)
    with pytest.raises(StrobeError):
        strobe.slowest({})


# latency of the logic from a code change to cal_clk, in Icarus

def strobe_gaps(tmp_path, settle):
    rtl = strobe.ROOT / "rtl"
    bench = strobe.ROOT / "tests" / "cases" / "strobe_latency_tb.sv"
    sources = [rtl / "mimet_sequencer.sv", rtl / "mimet_search.sv", rtl / "mimet_strobe.sv"]
    binary = tmp_path / f"latency_{settle}.vvp"
    subprocess.run(["iverilog", "-g2012", f"-DSETTLE={settle}", "-o", str(binary), str(bench), *map(str, sources)],
                   check=True, capture_output=True)
    output = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    gaps, last_code = [], None
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["code"]:
            last_code = int(words[1])
        elif words[:1] == ["strobe"]:
            gaps.append(int(words[1]) - last_code)
    return gaps


@pytest.mark.parametrize("settle", [4, 7])
def test_cal_clk_rises_settle_plus_latency_clocks_after_a_code(tmp_path, settle):
    gaps = strobe_gaps(tmp_path, settle)
    assert len(gaps) >= 5
    expected = strobe.Timing(settle).strobe - strobe.Timing(settle).step
    # the bench samples the codes 1 ps after each clock edge
    assert min(gaps) == pytest.approx(expected * 1e12 - 1, abs=0.5)
