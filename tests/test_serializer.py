import json
import re

import numpy as np
import pytest

from mimet import serializer, spice
from mimet.corner import Corner
from mimet.mismatch_netlist import Draws
from mimet.serializer import SerializerError

UI_PS = serializer.UI * 1e12
ORIGIN = 100e-12
START = 300e-12
LIBRARY = ["latch", "sel2", "flop", "qsel", "clkbuf", "predriver", "sst_slice", "codebuf", "esd_pad", "regulator",
           "calswitch", "strongarm"]


def edge_times(errors_ps, count=40, origin=ORIGIN):
    """Edge n at origin + n UI plus the error of its phase."""
    n = np.arange(count)
    return origin + n * serializer.UI + 1e-12 * np.asarray(errors_ps)[n % 4]


def square(times, ramp=8e-12, step=0.25e-12, first=-1.0):
    """Waveform of full-swing ramps centred on the given edge times."""
    t = [0.0]
    v = [first]
    level = first
    for edge in times:
        t += [edge - ramp / 2, edge + ramp / 2]
        v += [level, -level]
        level = -level
    t.append(times[-1] + 100e-12)
    v.append(level)
    grid = np.arange(0.0, t[-1], step)
    return grid, np.interp(grid, t, v)


def test_crossings_of_ramps_are_their_centres():
    times = edge_times([0, 0, 0, 0], count=6)
    found, rising = serializer.crossings(*square(times))
    assert np.allclose(found, times, atol=1e-15)
    assert list(rising) == [True, False] * 3


def test_widths_and_offsets_of_unequal_phases():
    errors = np.array([2.0, -1.0, 0.5, -1.5])
    widths, offsets = serializer.phase_figures(*serializer.crossings(*square(edge_times(errors))), ORIGIN, START)
    # phase k's UI runs from its own edge to that of phase k+1
    expected = UI_PS + np.roll(errors, -1) - errors
    assert widths == pytest.approx(expected, abs=1e-3)
    assert offsets == pytest.approx(errors, abs=1e-3)
    assert widths.sum() == pytest.approx(4 * UI_PS, abs=1e-3)


def test_offsets_sum_to_zero_whatever_the_common_delay():
    errors = np.array([4.0, 3.0, 5.5, 2.5])
    _, offsets = serializer.phase_figures(*serializer.crossings(*square(edge_times(errors))), ORIGIN, START)
    assert offsets.sum() == pytest.approx(0.0, abs=1e-9)
    assert offsets == pytest.approx(errors - errors.mean(), abs=1e-3)


def test_phases_are_numbered_from_the_grid_not_the_first_edge():
    errors = np.array([3.0, 0.0, 0.0, 0.0])
    times = edge_times(errors)
    # the run starts at phase 2, and phase 0 is still the one that carries the error
    widths, _ = serializer.phase_figures(*serializer.crossings(*square(times[2:])), ORIGIN, START)
    assert widths[0] == pytest.approx(UI_PS - 3.0, abs=1e-3)
    assert widths[3] == pytest.approx(UI_PS + 3.0, abs=1e-3)


def test_a_missing_crossing_fails():
    times = np.delete(edge_times([0, 0, 0, 0]), 12)
    with pytest.raises(SerializerError, match="missing"):
        serializer.phase_figures(*serializer.crossings(*square(times)), ORIGIN, START)


def test_a_pattern_that_toggles_every_other_ui_fails():
    times = edge_times([0, 0, 0, 0])[::2]
    with pytest.raises(SerializerError, match="missing"):
        serializer.phase_figures(*serializer.crossings(*square(times)), ORIGIN, START)


def test_a_flat_pattern_fails():
    t = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(SerializerError):
        serializer.phase_figures(*serializer.crossings(t, np.full_like(t, 0.3)), ORIGIN, START)


def test_an_edge_off_the_grid_fails():
    with pytest.raises(SerializerError, match="off the UI grid"):
        serializer.phase_figures(*serializer.crossings(*square(edge_times([20.0, 0, 0, 0]))), ORIGIN, START)


def test_a_run_too_short_for_the_cycles_fails():
    times = edge_times([0, 0, 0, 0], count=36)
    with pytest.raises(SerializerError, match="need 33"):
        serializer.phase_figures(*serializer.crossings(*square(times)), ORIGIN, START)


def test_pad_widths_follow_their_gate_edges():
    errors = np.array([1.0, -2.0, 0.0, 1.0])
    gates = edge_times(errors)
    edges, _ = serializer.grid_edges(*serializer.crossings(*square(gates)), ORIGIN, START, 4)
    pads = gates + 11e-12 + 1e-12 * np.array([0.5, 0, 0, 0])[np.arange(gates.size) % 4]
    widths = serializer.following_edges(edges, *serializer.crossings(*square(pads)), 4)
    assert widths == pytest.approx(UI_PS + np.roll(errors, -1) - errors + np.array([-0.5, 0, 0, 0.5]), abs=1e-3)


def test_pads_that_lag_by_more_than_half_a_ui_fail():
    gates = edge_times([0, 0, 0, 0])
    edges, _ = serializer.grid_edges(*serializer.crossings(*square(gates)), ORIGIN, START, 4)
    with pytest.raises(SerializerError, match="half a UI"):
        serializer.following_edges(edges, *serializer.crossings(*square(gates + 40e-12)), 4)


def test_worst_seed_is_the_largest_deviation_either_way():
    widths = {3: [62.0, 63.0, 62.5, 62.5], 7: [62.5, 60.9, 64.1, 62.5], 9: [64.0, 61.0, 62.5, 62.5]}
    assert serializer.worst_seed(widths) == 7
    assert serializer.worst_seed(dict(reversed(list(widths.items())))) == 7


def test_worst_seed_on_a_tie_is_the_lower_seed_in_either_order():
    widths = {12: [64.5, 60.5, 62.5, 62.5], 4: [60.5, 64.5, 62.5, 62.5]}
    assert serializer.worst_seed(widths) == 4
    assert serializer.worst_seed(dict(reversed(list(widths.items())))) == 4


def result(ui, offsets, pad=None):
    return {"ui_ps": ui, "offset_ps": offsets, "pad_ui_ps": pad or ui}


def test_summary_offsets_are_the_worst_seed_less_nominal():
    nominal = result([62.6, 62.4, 62.5, 62.5], [0.1, 0.0, -0.1, 0.0])
    seeds = {1: result([62.0, 63.0, 62.5, 62.5], [0.3, -0.2, 0.3, -0.4]),
             2: result([61.0, 64.5, 62.0, 62.5], [1.0, -0.5, 1.5, -2.0], [61.2, 64.3, 62.0, 62.5])}
    figures = serializer.summarize(nominal, seeds)
    assert figures["worst_seed"] == 2
    offsets = [figures[f"worst_offset{k}_ps"] for k in range(4)]
    assert offsets == pytest.approx([0.9, -0.5, 1.6, -2.0])
    assert sum(offsets) == pytest.approx(0.0, abs=1e-12)
    assert (figures["ui_min_ps"], figures["ui_min_seed"]) == (61.0, 2)
    assert (figures["ui_max_ps"], figures["ui_max_seed"]) == (64.5, 2)
    assert figures["spread_ps"] == pytest.approx(np.std([62.0, 63.0, 62.5, 62.5, 61.0, 64.5, 62.0, 62.5], ddof=1))
    assert figures["pad_gate_difference_max_ps"] == pytest.approx(0.2)


def test_garbled_or_failed_results_fail(tmp_path):
    path = tmp_path / "result.json"
    with pytest.raises(SerializerError, match="missing"):
        serializer.read_result(path)
    path.write_text("{\"seed\": 3, \"ui_ps\": [62.5, 62.5")
    with pytest.raises(SerializerError, match="not JSON"):
        serializer.read_result(path)
    path.write_text(json.dumps({"seed": 3, "error": "ngspice exited with 1"}))
    with pytest.raises(SerializerError, match="ngspice"):
        serializer.read_result(path)
    good = {"seed": 3, "ui_ps": [62.5] * 4, "offset_ps": [0.0] * 4, "pad_ui_ps": [62.5] * 4}
    path.write_text(json.dumps(good))
    assert serializer.read_result(path)["seed"] == 3
    path.write_text(json.dumps(dict(good, ui_ps=[62.5] * 3)))
    with pytest.raises(SerializerError, match="ui_ps"):
        serializer.read_result(path)


def test_a_garbled_table_fails(tmp_path):
    path = tmp_path / serializer.TABLE
    path.write_text(" time v(gupm) v(gunm) v(txp) v(txn)\n 0 0.1 0.6 0.3 0.1\n 1e-12 0.1 0.6 0.3 nan(x)\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(path, ["time"] + [f"v({node})" for node in serializer.GATES + serializer.PADS])


def test_every_driver_line_goes_to_one_part():
    gates, legs, nets, ports = serializer.split_driver()
    assert len(ports) == 38
    assert len(nets) == 60 and len(set(nets)) == 60
    assert len(re.findall(r"^Xpre", gates, re.MULTILINE)) == 30
    assert len(re.findall(r"^Xslc", legs, re.MULTILINE)) == 30
    assert "predriver" not in legs and "sst_slice" not in gates


def test_draws_only_where_the_phases_are_made(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text("\n".join((serializer.CELLS / f"{name}.sp").read_text() for name in LIBRARY))
    header = tmp_path / "header.sp"
    header.write_text(".param vdd=0.7\n")
    corner = Corner("tt", 0.7, 25.0, {"vref_scale": 1.0})
    deck = tmp_path / "serializer.sp"
    count = serializer.write_deck(deck, corner, header, netlist, Draws(5))
    text = deck.read_text()

    drawn = re.findall(r"delvtrand=(\S+)", text)
    assert len(drawn) == count
    assert all(float(value) != 0 for value in drawn)
    # 34 main and 14 post predrivers a side, each its own copy
    assert len(re.findall(r"^\.subckt predriver__", text, re.MULTILINE)) == 96
    assert re.search(r"^xlegs .* driver_legs$", text, re.MULTILINE)
    assert re.search(r"^\.include .*driver_legs\.sp$", text, re.MULTILINE)
    assert "sst_slice__" not in text and "regulator__" not in text


def test_evaluate_reads_the_gate_and_pad_columns():
    errors = np.array([0.0, 1.5, 0.0, -1.5])
    origin = serializer.CK4_START + serializer.LAUNCH_DELAY
    gates = edge_times(errors, count=48, origin=origin)
    t, gate = square(gates)
    _, pad = square(gates + 12e-12)
    table = {"time": t, "v(gupm)": 0.35 + 0.35 * gate, "v(gunm)": 0.35 - 0.35 * gate,
             "v(txp)": 0.2 + 0.1 * pad, "v(txn)": 0.2 - 0.1 * pad}
    figures = serializer.evaluate(table)
    assert figures["ui_ps"] == pytest.approx(UI_PS + np.roll(errors, -1) - errors, abs=1e-3)
    assert figures["pad_ui_ps"] == pytest.approx(figures["ui_ps"], abs=1e-3)
    assert figures["offset_ps"] == pytest.approx(errors, abs=1e-3)
