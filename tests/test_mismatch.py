import json
import re

import numpy as np
import pytest

from mimet import chain, mismatch, spice
from mimet.mismatch import MismatchError
from mimet.mismatch_netlist import Draws, NetlistError, transform
from test_chain import comparator_jobs, write_strobes

CELLS = """* cells
.subckt pair a b vdd vss mult=1
NM1 a b vss vss nmos_lvt l=20n nfin=2 m={mult}
NM2 b a vdd vdd pmos_lvt l=20n nfin=2 m=3
R1 a b {1k*res_scale} m={mult}
.ends pair
.subckt amp in out vdd vss
Xp in out vdd vss pair mult=2
NM3 out in vss vss nmos_slvt l=20n nfin=4
Cw out vss 1f
.ends amp
"""

BLOCKS = {"xamp": "regulator", r"xcmp\d*": "comparator"}


def deck(tmp_path, body, cells=CELLS):
    (tmp_path / "cells.sp").write_text(cells)
    return "* test deck\n.include header.sp\n.include cells.sp\n" + body + "\n.control\nop\n.endc\n.end\n"


def draws_of(text):
    """delvtrand of every device line, by subcircuit and device name."""
    found = {}
    cell = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            cell = words[1]
        elif words[0][0] in "MNmn" and cell:
            values = re.findall(r"delvtrand=(\S+)", line)
            found[(cell, words[0])] = [float(v) for v in values]
    return found


@pytest.fixture
def header(tmp_path):
    (tmp_path / "header.sp").write_text(".param res_scale=1\n")


def test_every_device_gets_one_draw(tmp_path, header):
    text = transform(deck(tmp_path, "Xamp i o vdd 0 amp"), BLOCKS, Draws(1), tmp_path)
    found = draws_of(text)
    # amp: NM3, and two copies of pair each with NM1 and NM2
    assert len(found) == 1 + 2 * 2
    assert all(len(values) == 1 for values in found.values())
    assert ".include header.sp" in text and ".include cells.sp" not in text
    assert text.splitlines()[0] == "* test deck"


def test_multiplier_three_is_kept_with_one_draw(tmp_path, header):
    text = transform(deck(tmp_path, "Xamp i o vdd 0 amp"), BLOCKS, Draws(1), tmp_path)
    found = draws_of(text)
    assert len(found[("pair__regulator_xp", "NM2")]) == 1
    assert ("pair__regulator_xp", "NM2_1") not in found
    lines = [line.split() for line in text.splitlines() if line.startswith("NM2 ")]
    assert len(lines) == 2 and all("m=3" in words for words in lines)
    nm1 = [line.split() for line in text.splitlines() if line.startswith("NM1 ")]
    assert len(nm1) == 2 and all("m=1" in words for words in nm1)


def test_instance_multiplier_gives_own_copies_and_keeps_the_first_name(tmp_path, header):
    text = transform(deck(tmp_path, "Xamp i o vdd 0 amp"), BLOCKS, Draws(1), tmp_path)
    lines = text.splitlines()
    assert "Xp in out vdd vss pair__regulator_xp mult=1" in lines
    assert "Xp_1 in out vdd vss pair__regulator_xp_1 mult=1" in lines
    found = draws_of(text)
    assert found[("pair__regulator_xp", "NM1")] != found[("pair__regulator_xp_1", "NM1")]


def test_same_path_same_draw_in_two_decks_and_across_copies(tmp_path, header):
    cells = CELLS + ".subckt arm a b vdd vss\nNM5 a b vss vss nmos_lvt l=20n nfin=1 m=2\n.ends arm\n"
    one = transform(deck(tmp_path, "Xamp i o vdd 0 amp\nXcmp i o vdd 0 arm", cells), BLOCKS, Draws(7), tmp_path)
    two = transform(deck(tmp_path, "Xcmp0 p q vdd 0 arm\nXcmp1 r s vdd 0 arm", cells), BLOCKS, Draws(7), tmp_path)
    assert draws_of(one)[("arm__comparator", "NM5")] == draws_of(two)[("arm__comparator", "NM5")]
    assert sum(line.startswith(".subckt arm__comparator") for line in two.splitlines()) == 1
    assert "Xcmp0 p q vdd 0 arm__comparator" in two and "Xcmp1 r s vdd 0 arm__comparator" in two


def test_another_seed_gives_other_draws(tmp_path, header):
    text = deck(tmp_path, "Xamp i o vdd 0 amp")
    one, two = draws_of(transform(text, BLOCKS, Draws(1), tmp_path)), draws_of(transform(text, BLOCKS, Draws(2), tmp_path))
    assert one.keys() == two.keys()
    assert all(one[key] != two[key] for key in one)


def test_draw_follows_path_not_order():
    first = Draws(3)
    second = Draws(3)
    paths = [f"replica/xup{i}/nmp0" for i in range(5)]
    assert [first(p) for p in paths] == [second(p) for p in reversed(paths)][::-1]


def test_each_path_is_drawn_once_for_every_deck_of_a_seed(monkeypatch):
    from mimet import mismatch_netlist

    made = []
    real = np.random.default_rng

    def counted(seed):
        made.append(seed)
        return real(seed)

    draws = Draws(5)
    first = [draws(f"replica/xup{i}/nmp0") for i in range(3)]
    fresh = Draws(5)("replica/xup3/nmp0")
    monkeypatch.setattr(mismatch_netlist.np.random, "default_rng", counted)
    again = [draws(f"Replica/XUP{i}/nmp0") for i in range(3)] + [draws("replica/xup3/nmp0")]
    assert again[:3] == first
    assert again[3] == fresh
    assert len(made) == 1
    assert draws.count == 7


def test_sigma_is_fifteen_millivolts():
    draws = Draws(11)
    values = np.array([draws(f"driver/xslc{i}/nm{j}") for i in range(500) for j in range(10)])
    assert values.std(ddof=1) == pytest.approx(0.015, rel=0.03)
    assert abs(values.mean()) < 3 * 0.015 / np.sqrt(values.size)


def test_nominal_draws_are_zero(tmp_path, header):
    found = draws_of(transform(deck(tmp_path, "Xamp i o vdd 0 amp"), BLOCKS, Draws(None), tmp_path))
    assert all(values == [0.0] for values in found.values())


def test_unknown_block_fails(tmp_path, header):
    with pytest.raises(NetlistError, match="unknown block"):
        transform(deck(tmp_path, "Xamp i o vdd 0 amp"), {"xamp": "amplifier"}, Draws(1), tmp_path)


def test_instance_outside_every_block_fails(tmp_path, header):
    with pytest.raises(NetlistError, match="matches no block"):
        transform(deck(tmp_path, "Xother i o vdd 0 amp"), BLOCKS, Draws(1), tmp_path)


@pytest.mark.parametrize("line, message", [
    ("NM9 a b vss nmos_lvt", "not a transistor line"),
    ("NM9 a b vss vss nmos_lvt nfin=1 m={count}", "cannot be resolved"),
    ("NM9 a b vss vss nmos_lvt nfin=1 delvtrand=0.01", "already carries"),
    ("Xq a b vdd vss nothing", "unknown subcircuit"),
    ("Xq a b vdd pair", "nets on a 4-port"),
    ("Vq a 0 1", "neither a device"),
])
def test_malformed_line_fails(tmp_path, header, line, message):
    cells = CELLS.replace("Cw out vss 1f", line)
    with pytest.raises(NetlistError, match=message):
        transform(deck(tmp_path, "Xamp i o vdd 0 amp", cells), BLOCKS, Draws(1), tmp_path)


def test_missing_include_fails(tmp_path, header):
    text = deck(tmp_path, "Xamp i o vdd 0 amp").replace("cells.sp", "gone.sp")
    with pytest.raises(NetlistError, match="missing"):
        transform(text, BLOCKS, Draws(1), tmp_path)


def test_unterminated_cell_fails(tmp_path, header):
    with pytest.raises(NetlistError, match="no .ends"):
        transform(deck(tmp_path, "Xamp i o vdd 0 amp", CELLS.replace(".ends amp", "")), BLOCKS, Draws(1), tmp_path)


# figures

def result(seed, status="done", offset=1.0, vdrv=450.0, legs=(50.0, 50.0, 50.0, 50.0), swing=0.45,
           codes=(64, 58, 57), cause=0):
    entry = {"seed": seed, "status": status, "cause": cause, "cmp_offset_mv": offset, "vdrv_mv": vdrv, "cpu_s": 10.0}
    if status == "done":
        entry.update(dict(zip(mismatch.CODE_NAMES, codes)))
        entry.update({f"leg_{name}_ohm": value for name, value in zip(mismatch.LEGS, legs)})
        entry.update(swing_vppd=swing, driver_vdrv_mv=vdrv)
    return entry


@pytest.mark.parametrize("order", [1, -1])
def test_pickers_take_the_right_end_in_either_order(order):
    pairs = [(49.2, 3), (51.7, 8), (50.1, 5)][::order]
    assert mismatch.lowest(pairs) == (49.2, 3)
    assert mismatch.highest(pairs) == (51.7, 8)
    assert mismatch.farthest(pairs, 50.0) == (51.7, 8)
    assert mismatch.farthest([(-4.0, 1), (3.0, 2)][::order]) == (-4.0, 1)


def test_pickers_refuse_nothing():
    for picker in (mismatch.lowest, mismatch.highest, mismatch.farthest):
        with pytest.raises(MismatchError):
            picker([])


@pytest.mark.parametrize("order", [1, -1])
def test_summary_ends_and_seeds(order):
    results = [result(1, offset=-12.0, vdrv=440.0, legs=(49.0, 50.5, 50.0, 50.2), swing=0.44, codes=(70, 10, 57)),
               result(2, offset=5.0, vdrv=455.0, legs=(50.0, 50.0, 52.5, 50.0), swing=0.46, codes=(60, 58, 120))][::order]
    figures = mismatch.summarize(results, 450.0)
    assert figures["samples"] == 2 and figures["failed_samples"] == 0
    assert (figures["leg_min_ohm"], figures["leg_min_seed"]) == (49.0, 1)
    assert (figures["leg_max_ohm"], figures["leg_max_seed"]) == (52.5, 2)
    assert (figures["worst_leg_ohm"], figures["worst_leg_seed"]) == (52.5, 2)
    assert (figures["swing_min_vppd"], figures["swing_min_seed"]) == (0.44, 1)
    assert (figures["cmp_offset_worst_mv"], figures["cmp_offset_worst_seed"]) == (-12.0, 1)
    assert figures["cmp_offset_sigma_mv"] == pytest.approx(np.std([-12.0, 5.0], ddof=1))
    assert (figures["vdrv_error_worst_mv"], figures["vdrv_error_worst_seed"]) == (-10.0, 1)
    assert figures["vdrv_error_max_mv"] == pytest.approx(5.0)
    assert (figures["pu_code_headroom_min"], figures["pu_code_headroom_seed"]) == (10, 1)
    assert (figures["pd_code_headroom_min"], figures["pd_code_headroom_seed"]) == (7, 2)
    assert (figures["code_headroom_min"], figures["code_headroom_seed"]) == (7, 2)


def test_failed_calibration_is_a_failed_sample():
    results = [result(1), result(2, status="fail", cause=3, offset=80.0), result(3, legs=(47.0, 50.0, 50.0, 50.0))]
    figures = mismatch.summarize(results, 450.0)
    assert figures["samples"] == 2 and figures["failed_samples"] == 1
    assert figures["leg_min_seed"] == 3
    assert figures["cmp_offset_worst_seed"] == 2
    assert mismatch.seed_figures(results[1])["seed2_cause"] == 3
    assert "seed2_leg_pu_p_ohm" not in mismatch.seed_figures(results[1])


def test_seed_with_an_error_is_not_summarized():
    with pytest.raises(MismatchError):
        mismatch.summarize([result(1), {"seed": 2, "error": "ngspice exited with 1"}], 450.0)


def test_static_swing_by_hand():
    levels = {"data1": {"txp": 0.34, "txn": 0.11}, "data0": {"txp": 0.11, "txn": 0.34}}
    assert mismatch.static_swing(levels) == pytest.approx(0.46)


def test_static_swing_refuses_swapped_data():
    levels = {"data1": {"txp": 0.11, "txn": 0.34}, "data0": {"txp": 0.34, "txn": 0.11}}
    with pytest.raises(MismatchError):
        mismatch.static_swing(levels)


def test_result_round_trip(tmp_path):
    path = tmp_path / "result.json"
    path.write_text(json.dumps(result(4)))
    assert mismatch.read_result(path)["leg_pd_n_ohm"] == 50.0
    path.write_text(json.dumps(result(5, status="fail", cause=9)))
    assert mismatch.read_result(path)["status"] == "fail"


def test_missing_result_fails(tmp_path):
    with pytest.raises(MismatchError, match="missing"):
        mismatch.read_result(tmp_path / "result.json")


@pytest.mark.parametrize("text", [
    "{not json",
    json.dumps([1, 2]),
    json.dumps({k: v for k, v in result(1).items() if k != "swing_vppd"}),
    json.dumps(dict(result(1), leg_pu_p_ohm="50")),
    json.dumps(dict(result(1), pu_code=128)),
    json.dumps(dict(result(1), status="maybe")),
    json.dumps({k: v for k, v in result(1).items() if k != "seed"}),
])
def test_garbled_result_fails(tmp_path, text):
    path = tmp_path / "result.json"
    path.write_text(text)
    with pytest.raises(MismatchError):
        mismatch.read_result(path)


# hooks

def test_chain_decks_are_prepared_only_when_asked(tmp_path):
    from mimet import chain

    seen = []
    files = chain.Files(tmp_path / "header.sp", tmp_path / "cells.sp", tmp_path, prepare=seen.append)
    chain.write_deck(files, tmp_path / "one.sp", "* one\n")
    files.prepare = None
    chain.write_deck(files, tmp_path / "two.sp", "* two\n")
    assert seen == [tmp_path / "one.sp"]
    assert (tmp_path / "two.sp").read_text() == "* two\n"


def test_driver_deck_takes_the_drawn_driver_and_is_prepared(tmp_path, monkeypatch):
    from mimet import drv, spice
    from mimet.corner import Corner

    ran = []
    monkeypatch.setattr(spice, "run", lambda path, folder: ran.append(path.read_text()) or "")
    corner = Corner("tt", 0.7, 25, {"vref_scale": 1.0})
    bench = drv.Bench(corner, tmp_path / "header.sp", tmp_path / "cells.sp", tmp_path, (60, 57),
                      driver=mismatch.DRIVER, prepare=lambda path: path.write_text(path.read_text() + "* drawn\n"))
    bench.run("levels", bench.deck("* levels", bench.static_data(1), ["op"]))
    assert f".include {mismatch.DRIVER}" in ran[0]
    assert ran[0].endswith("* drawn\n")
    assert not list(tmp_path.glob("sst_driver_k*.sp"))


def driver_log(levels):
    return "\n".join(f"{tag}_{node}_v = {value}" for tag, nodes in levels.items() for node, value in nodes.items())


def test_driver_deck_skips_newton_and_reads_both_data_levels(tmp_path, monkeypatch):
    from mimet import spice
    from mimet.corner import Corner
    from mimet.mismatch_netlist import Draws

    levels = {"data1": {"txp": 0.336376, "txn": 0.111763, "vdrv": 0.447043},
              "data0": {"txp": 0.111686, "txn": 0.336203, "vdrv": 0.447044}}
    ran = []
    monkeypatch.setattr(spice, "run", lambda path, folder: ran.append(path.read_text()) or driver_log(levels))
    monkeypatch.setattr(mismatch, "prepare", lambda path, blocks, draws: None)
    corner = Corner("tt", 0.7, 25, {"vref_scale": 1.0})
    found = mismatch.driver_levels(corner, tmp_path / "header.sp", tmp_path / "cells.sp", tmp_path, (60, 57), Draws(1))
    assert found == levels
    control = ran[0].split(".control")[1].splitlines()
    assert control.index("option noopiter") < control.index("op")
    assert [line for line in control if line == "op"] == ["op", "op"]
    assert mismatch.static_swing(found) == pytest.approx(0.449130, abs=1e-6)


def test_driver_deck_missing_a_level_fails(tmp_path, monkeypatch):
    from mimet import drv, spice
    from mimet.corner import Corner
    from mimet.mismatch_netlist import Draws

    levels = {"data1": {"txp": 0.336376, "txn": 0.111763, "vdrv": 0.447043}, "data0": {"txp": 0.111686, "txn": 0.336203}}
    monkeypatch.setattr(spice, "run", lambda path, folder: driver_log(levels))
    monkeypatch.setattr(mismatch, "prepare", lambda path, blocks, draws: None)
    corner = Corner("tt", 0.7, 25, {"vref_scale": 1.0})
    with pytest.raises(drv.BenchError, match="data0_vdrv_v"):
        mismatch.driver_levels(corner, tmp_path / "header.sp", tmp_path / "cells.sp", tmp_path, (60, 57), Draws(1))


# offset decks ended early

def offset_mv(code):
    return 1.8 * (code - 61.3)


def fake_offset_decks(stops, slow=0.0, vdd=0.7, tau=10e-12, gain=10.0):
    """run_deck stand-in: each StrongARM regenerates as t = tau*ln(vdd/2 / (gain*|d - trip|)) after the second
    edge, later by slow seconds, and the table ends at the deck's own stop."""
    def run_deck(path, folder, log):
        from pathlib import Path

        text = Path(path).read_text()
        stop = float(next(line for line in text.splitlines() if line.startswith("tran")).split()[2])
        stops.append(stop)
        time_s = np.arange(0, stop + 0.5e-12, 1e-12)
        edges = [chain.FIRST_EDGE, chain.FIRST_EDGE + chain.STROBE_PERIOD]
        clock = np.zeros_like(time_s)
        for edge in edges:
            clock += vdd * np.clip((time_s - edge) / chain.EDGE, 0, 1) * (time_s < edge + chain.STROBE_HIGH)
        write_strobes(folder, time_s, clock, comparator_jobs(text), offset_mv, edges[1], vdd, tau, gain, slow)
        return ""
    return run_deck


def offsets_with_span(tmp_path, monkeypatch, span, slow=0.0):
    stops, log = [], []
    monkeypatch.setattr(chain, "run_deck", fake_offset_decks(stops, slow))
    files = chain.Files(tmp_path / "header.sp", tmp_path / "cells.sp", tmp_path, read_span=span)
    found = chain.comparator_offsets(files, {"vref_scale": 1.0, "res_scale": 1.0, "cap_scale": 1.0}, 0.7, log)
    return found, stops, log


def test_offset_decks_ended_early_give_the_same_offsets(tmp_path, monkeypatch):
    full, full_stops, _ = offsets_with_span(tmp_path / "full", monkeypatch, chain.READ_SPAN)
    short, short_stops, log = offsets_with_span(tmp_path / "short", monkeypatch, mismatch.OFFSET_SPAN)
    assert short == full
    early = chain.FIRST_EDGE + chain.STROBE_PERIOD + mismatch.OFFSET_SPAN
    late = chain.FIRST_EDGE + chain.STROBE_PERIOD + chain.READ_SPAN
    assert full_stops == pytest.approx([late] * len(full_stops))
    # the fake lands some strobes exactly on the trip, where they never resolve
    assert sum(abs(stop - early) < 1e-15 for stop in short_stops) == len(full_stops)
    assert sum(abs(stop - late) < 1e-15 for stop in short_stops) == sum("run again" in line for line in log) > 0


def test_offset_deck_still_open_at_the_early_stop_runs_again(tmp_path, monkeypatch):
    full, _, _ = offsets_with_span(tmp_path / "full", monkeypatch, chain.READ_SPAN, slow=185e-12)
    short, stops, log = offsets_with_span(tmp_path / "short", monkeypatch, mismatch.OFFSET_SPAN, slow=185e-12)
    assert short == full
    early = chain.FIRST_EDGE + chain.STROBE_PERIOD + mismatch.OFFSET_SPAN
    assert stops[:2] == pytest.approx([early, chain.FIRST_EDGE + chain.STROBE_PERIOD + chain.READ_SPAN])
    assert any("comparator_0: a strobe unresolved 210 ps after its edge, run again to 330 ps" in line for line in log)
    assert (tmp_path / "short" / "comparator" / "comparator_0_full.txt").is_file()


def test_kickback_decks_alone_are_solved_with_klu(tmp_path):
    files = chain.Files(tmp_path / "header.sp", tmp_path / "cells.sp", tmp_path)
    params = {"vref_scale": 1.0, "rcal_scale": 1.0}
    levels = chain.setting_levels(57, 64, 64, 0, 0, 0)
    assert ".option klu" not in chain.chain_deck(files, params, levels, ["op"]).splitlines()
    files.klu = True
    lines = chain.chain_deck(files, params, levels, ["op"]).splitlines()
    assert ".option klu" in lines
    assert lines.index(chain.SOURCE_STEPPING) < lines.index(".option klu") < lines.index(".control")


def test_bench_asks_for_early_offset_decks_and_klu_kickback_decks(tmp_path, monkeypatch):
    from mimet import logic
    from mimet.corner import Corner

    asked = {}

    def characterize(corner, header, netlist, workdir, **options):
        asked.update(options)
        raise chain.ChainError("stop here")

    monkeypatch.setattr(chain, "characterize", characterize)
    monkeypatch.setattr(logic, "calibrate", lambda *args: pytest.fail("no calibration without a model"))
    corner = Corner("tt", 0.7, 25, {"vref_scale": 1.0})
    result = mismatch.run_seed(3, corner, tmp_path / "header.sp", tmp_path / "cells.sp", tmp_path / "seed3")
    assert result["error"] == "stop here"
    assert asked["read_span"] == mismatch.OFFSET_SPAN < chain.READ_SPAN
    assert asked["kick_klu"] is True and asked["kick_span"] == mismatch.KICK_SPAN
