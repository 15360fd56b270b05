from pathlib import Path

import pytest

from mimet import comparator_full, spice

DECK = Path(__file__).parents[1] / "benches" / "comparator.sp"
FULL = Path(__file__).parents[1] / "benches" / "comparator_full.sp"

# stand-in comparator: inp - inn plus a trim shift, taken at the rising clock edge by two
# track-and-hold stages, so out holds the last decision as the strongarm's latch does
STAND_IN = """
.subckt strongarm inp inn clk en trim0 trim1 trim2 trim3 trim4 trim5 trim6 out vdd vss
Bcode code vss v = u(v(trim0) - v(vdd)/2) + 2*u(v(trim1) - v(vdd)/2) + 4*u(v(trim2) - v(vdd)/2)
+ + 8*u(v(trim3) - v(vdd)/2) + 16*u(v(trim4) - v(vdd)/2) + 32*u(v(trim5) - v(vdd)/2)
+ + 64*u(v(trim6) - v(vdd)/2)
Bdiff diff vss v = v(inp) - v(inn) + {shift64} + {slope}*(v(code) - 64) + {bend}*u(0.5 - v(code))
Strack diff held vss clk track
Chold held vss 1f
Bcopy copy vss v = v(held)
Sshow copy shown clk vss show
Cshown shown vss 1f
Bout out vss v = v(vdd)/2*(1 + tanh(1e6*v(shown)))
.model track sw vt={-0.35} ron=1k roff=1e12
.model show sw vt=0.35 ron=1k roff=1e12
.ends
"""


def run_deck(tmp_path, shift64, slope, bend=0, deck=FULL):
    body = deck.read_text().split("\n", 1)[1]
    body = body.replace(".control\n", ".control\nset numdgt=10\n", 1)
    body = body.replace("\n.endc\n", "\necho mimet_done\n.endc\n", 1)
    header = (f"comparator deck on a stand-in comparator\n.param vdd=0.7 res_scale=1 cap_scale=1 wire_scale=1\n"
              f".param shift64={shift64} slope={slope} bend={bend}\n")
    deck = tmp_path / "comparator.sp"
    deck.write_text(header + STAND_IN + body)
    log = spice.run(deck, tmp_path)
    return log, spice.measures(log)


def test_figures_of_a_known_comparator(tmp_path):
    # trip of code c in the straight order is -(0.52 mV + 1.8 mV*(c - 64))
    _, figures = run_deck(tmp_path, 0.52e-3, 1.8e-3)
    assert figures["offset_mv"] == pytest.approx(-0.52, abs=0.032)
    assert figures["kickback_mv"] == pytest.approx(0.0, abs=0.032)
    assert figures["trim_step_mv"] == pytest.approx(1.8, abs=0.003)
    assert figures["trim_mid_step_mv"] == pytest.approx(1.8, abs=0.063)
    assert figures["trip_code0_mv"] == pytest.approx(114.68, abs=0.1)
    assert figures["trip_code127_mv"] == pytest.approx(-113.92, abs=0.1)
    assert 0 <= figures["decision_ps"] <= 20


def test_offset_sign_follows_the_comparator(tmp_path):
    _, figures = run_deck(tmp_path, -0.9e-3, 1.8e-3)
    assert figures["offset_mv"] == pytest.approx(0.9, abs=0.032)
    assert figures["trip_code0_mv"] == pytest.approx(116.1, abs=0.1)


def test_first_pass_started_above_the_trip_runs_again(tmp_path):
    # code 0 trips 60 mV under the line through codes 48 and 80, below the start taken from it
    log, figures = run_deck(tmp_path, 0.52e-3, 1.8e-3, bend=0.06)
    assert "first pass of s0 started above its trip point" in log
    assert "no single flip" not in log
    assert figures["trip_code0_mv"] == pytest.approx(54.68, abs=0.1)
    assert figures["offset_mv"] == pytest.approx(-0.52, abs=0.032)


def test_trip_below_the_first_pass_prints_no_figures(tmp_path):
    # code 127 then trips near -313 mV, under its start at -240 mV
    log, figures = run_deck(tmp_path, 0.2, 1.8e-3)
    assert "sweep of s127 found no single flip in pass 0" in log
    assert "offset_mv" not in figures
    assert "trim_step_mv" not in figures


def test_rows_deck_reads_mid_scale_alone(tmp_path):
    log, figures = run_deck(tmp_path, 0.52e-3, 1.8e-3, deck=DECK)
    assert set(figures) == {"offset_mv", "kickback_mv", "trim_mid_step_mv", "decision_ps"}
    assert figures["offset_mv"] == pytest.approx(-0.52, abs=0.032)
    assert figures["trim_mid_step_mv"] == pytest.approx(1.8, abs=0.063)
    assert "s48" not in log and "s127" not in log


def test_rows_deck_with_no_trip_at_mid_scale_prints_nothing(tmp_path):
    # code 64 then trips near -440 mV, under the first pass's start
    log, figures = run_deck(tmp_path, 0.44, 1.8e-3, deck=DECK)
    assert "no single flip" in log
    assert not figures


def test_full_deck_equals_its_generator():
    assert FULL.read_text() == comparator_full.full_deck(DECK.read_text())


def test_generator_needs_exactly_one_code_list():
    text = DECK.read_text()
    with pytest.raises(comparator_full.DeckError, match="holds 0"):
        comparator_full.full_deck(text.replace(comparator_full.CODES, "foreach name s64\n"))
    with pytest.raises(comparator_full.DeckError, match="holds 2"):
        comparator_full.full_deck(text + comparator_full.CODES)
