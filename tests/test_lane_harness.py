from pathlib import Path

import numpy as np
import pytest

from mimet import lane
from mimet.corner import Corner

CASES = Path(__file__).parent / "cases"
TYPICAL = Corner("tt", 0.7, 25.0, {"res_scale": 1.0, "cap_scale": 1.0, "wire_scale": 1.0,
                                        "vref_scale": 1.0, "rcal_scale": 1.0})
CODES = {"pu_code": 64, "pd_code": 64, "cmp_trim": 64}


def run_behavioural(workdir, slice_file):
    return lane.run_lane(TYPICAL, CASES / "header_behavioural.sp", CASES / "esd_pad_capacitor.sp",
                         workdir, CODES, parents=[slice_file])


@pytest.fixture(scope="module")
def clean_run(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("lane")
    result, _ = run_behavioural(workdir, CASES / "tx_slice_behavioural.sp")
    return result


def test_behavioural_lane_is_error_free(clean_run):
    assert clean_run.bit_errors == 0
    assert clean_run.bits_checked == lane.CHECKED_BITS


def test_behavioural_lane_eye_and_swing(clean_run):
    # 0.45 Vppd launched into 100 ohm through 6 dB of loss at 8 GHz, post tap on
    assert 0.30 < clean_run.near_end_vppd < 0.60
    assert 60 < clean_run.eye_height_mv < 400
    assert 0.4 < clean_run.eye_width_ui <= 1.0


def test_swapped_streams_are_counted_as_errors(tmp_path):
    planted = tmp_path / "tx_slice_swapped.sp"
    text = (CASES / "tx_slice_behavioural.sp").read_text()
    text = text.replace("aff1 s1 dc0", "aff1 s2 dc0").replace("aff2 s2 dc90", "aff2 s1 dc90")
    planted.write_text(text)
    result, _ = run_behavioural(tmp_path, planted)
    assert result.bit_errors > 10


def test_corner_from_signoff_environment(monkeypatch):
    values = {"SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "0.665", "SIGNOFF_TEMP": "105",
              "SIGNOFF_RES_SCALE": "1.15", "SIGNOFF_CAP_SCALE": "1.1", "SIGNOFF_WIRE_SCALE": "2",
              "SIGNOFF_VREF_SCALE": "0.99", "SIGNOFF_RCAL_SCALE": "1.01"}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    corner = Corner.from_env("lane")
    assert (corner.name, corner.vdd, corner.temp) == ("ss", 0.665, 105.0)
    assert corner.params["wire_scale"] == 2.0 and corner.params["vref_scale"] == 0.99

    monkeypatch.delenv("SIGNOFF_RCAL_SCALE")
    with pytest.raises(SystemExit, match="SIGNOFF_RCAL_SCALE"):
        Corner.from_env("lane")


def emitted_cells(folder):
    cells = folder / "cells.sp"
    cells.write_text(".subckt predriver dm dp sel idle gu gd vdd vss mult=1\n.ends predriver\n"
                     ".subckt sst_slice pad vdrv gu gd vdd vss mult=1\n.ends sst_slice\n")
    return cells


def slice_multipliers(text):
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and "sst_slice" in words:
            found.append(int(line.split("mult=")[1].split()[0]) if "mult=" in line else 1)
    return found


def test_deck_folds_idle_replica_and_post_groups(tmp_path):
    deck = tmp_path / "lane.sp"
    lane.write_deck(deck, TYPICAL, tmp_path / "header.sp", emitted_cells(tmp_path), CODES,
                    lane.make_stimulus(), post_k=5)
    text = deck.read_text()
    assert f".include {tmp_path / 'replica_folded.sp'}" in text
    assert f".include {tmp_path / 'sst_driver_folded.sp'}" in text

    # the replica keeps its slice count as two instances, one a leg type
    whole = slice_multipliers((lane.ROOT / "cells" / "replica.sp").read_text())
    folded = slice_multipliers((tmp_path / "replica_folded.sp").read_text())
    assert len(folded) == 2 and sum(folded) == sum(whole)

    # five post slices on and nine off, on each side
    driver = (tmp_path / "sst_driver_folded.sp").read_text()
    assert "Xprep0 dm dp post0 idle gup0 gdp0 vdd vss predriver mult=5" in driver
    assert "Xprep5 dm dp post5 idle gup5 gdp5 vdd vss predriver mult=9" in driver
    assert "Xpren5 dmb dpb post5 idle gun5 gdn5 vdd vss predriver mult=9" in driver
    assert sorted(slice_multipliers(driver)) == [5, 5, 9, 9, 34, 34]
    assert "vpost4 post4_src 0 0.7" in text and "vpost5 post5_src 0 0.0" in text


def test_d_launch_at_the_window_ends(tmp_path):
    stimulus = lane.make_stimulus()
    word_bits = stimulus.victim.reshape(-1, 8)[:, 0]
    for name, launch in (("tt", lane.D_LAUNCH), ("ss", 250e-12), ("ff", 0.0)):
        corner = Corner(name, 0.7, 25.0, dict(TYPICAL.params))
        deck = tmp_path / f"lane_{name}.sp"
        lane.write_deck(deck, corner, tmp_path / "header.sp", emitted_cells(tmp_path), CODES,
                        stimulus, parents=[CASES / "tx_slice_behavioural.sp"])
        expected = lane.pwl_points(word_bits, stimulus.t_first_bit + launch, lane.CK2_PERIOD, 0.0, 0.7)
        times, levels = wave_points(deck.read_text(), "bd0")
        assert np.allclose(times[:-1], [t for t, _ in expected], rtol=0, atol=1e-17)
        assert levels == [v for _, v in expected] + [expected[-1][1]]


def test_failed_calibration_exits_non_zero(tmp_path, monkeypatch):
    from mimet import codes

    def broken(*args):
        raise codes.CodeError("calibration on the chain model ended in FAIL, cause 3")

    monkeypatch.setattr(codes, "find_codes", broken)
    values = {"SIGNOFF_HEADER": "h.sp", "SIGNOFF_NETLIST": "n.sp", "SIGNOFF_DIR": str(tmp_path),
              "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_TEMP": "25"}
    values.update({f"SIGNOFF_{key.upper()}": "1.0" for key in TYPICAL.params})
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    assert lane.main([]) == 1


def wave_points(deck_text, source):
    """Times and levels of a B source's pwl(time, ...) wave, parsed from the deck."""
    rows = deck_text.splitlines()
    start = next(k for k, row in enumerate(rows) if row.startswith(source + " "))
    text = rows[start]
    for row in rows[start + 1:]:
        if not row.startswith("+"):
            break
        text += " " + row[1:]
    assert " 0 v=pwl(time, " in text
    values = [float(word) for word in text.split("pwl(time,", 1)[1].rsplit(")", 1)[0].split(",")]
    return values[0::2], values[1::2]


def mid_points(deck_text, source):
    """Times of the 50% points of a source's wave, and whether it rises first."""
    times, levels = wave_points(deck_text, source)
    changes = [k for k in range(len(times) - 1) if levels[k] != levels[k + 1]]
    return [(times[k] + times[k + 1]) / 2 for k in changes], levels[changes[0] + 1] > levels[changes[0]]


def test_d_mid_points_follow_ck2_mid_points(tmp_path):
    stimulus = lane.make_stimulus()
    for name, launch in (("tt", 60e-12), ("ss", 250e-12), ("ff", 0.0)):
        corner = Corner(name, 0.7, 25.0, dict(TYPICAL.params))
        deck = tmp_path / f"lane_{name}.sp"
        lane.write_deck(deck, corner, tmp_path / "header.sp", emitted_cells(tmp_path), CODES,
                        stimulus, parents=[CASES / "tx_slice_behavioural.sp"])
        text = deck.read_text()
        ck2, rising_first = mid_points(text, "bck2")
        assert rising_first
        offsets = []
        for bit in range(8):
            for t_mid in mid_points(text, f"bd{bit}")[0]:
                offsets.append((t_mid - ck2[0] + 100e-12) % lane.CK2_PERIOD - 100e-12)
        assert offsets
        assert max(abs(offset - launch) for offset in offsets) < 0.1e-12, name


def synthetic_table(stimulus, latency_bits):
    """NRZ at the far end, the victim delayed by latency_bits, sampled every 1 ps to the run's end."""
    t = np.append(np.arange(0.0, stimulus.t_stop - 0.5e-12, 1e-12), stimulus.t_stop)
    slot = np.floor((t - stimulus.t_first_bit) / lane.UI).astype(int) - latency_bits
    bits = np.where((slot >= 0) & (slot < stimulus.victim.size),
                    stimulus.victim[np.clip(slot, 0, stimulus.victim.size - 1)], 0)
    rx = np.where(bits == 1, 0.08, -0.08)
    return {"time": t, "v(rxp)": rx / 2, "v(rxn)": -rx / 2, "v(txp)": rx, "v(txn)": -rx,
            "vdd#branch": np.full(t.size, -3e-3), "v(xdut.vdrv)": np.full(t.size, 0.45)}


def test_run_covers_the_latency_allowance():
    stimulus = lane.make_stimulus()
    span = lane.LEAD_IN_BITS + lane.CHECKED_BITS + lane.LATENCY_ALLOWANCE_BITS + 2
    assert stimulus.t_stop - stimulus.t_first_bit == pytest.approx(span * lane.UI)
    result = lane.evaluate(synthetic_table(stimulus, lane.LATENCY_ALLOWANCE_BITS), stimulus, TYPICAL)
    assert (result.bit_errors, result.bits_checked) == (0, lane.CHECKED_BITS)
    assert result.latency_bits == lane.LATENCY_ALLOWANCE_BITS
    assert result.eye_height_mv == pytest.approx(160.0)
    # 3 mA from 0.7 V at 16 Gb/s
    assert result.energy_pj_per_bit == pytest.approx(0.13125)


def test_latency_beyond_the_allowance_fails():
    stimulus = lane.make_stimulus()
    with pytest.raises(ValueError, match="comparison needs"):
        lane.evaluate(synthetic_table(stimulus, lane.LATENCY_ALLOWANCE_BITS + 2), stimulus, TYPICAL)


def test_clock_points_rise_at_their_phase():
    points = lane.clock_points(100e-12, 250e-12, 0.7, 1e-9)
    times = [t for t, _ in points]
    assert times == sorted(times)
    rising = [(a[0] + b[0]) / 2 for a, b in zip(points, points[1:]) if b[1] > a[1]]
    falling = [(a[0] + b[0]) / 2 for a, b in zip(points, points[1:]) if b[1] < a[1]]
    assert np.allclose(rising[:3], [107.5e-12, 357.5e-12, 607.5e-12], atol=1e-16)
    assert np.allclose(falling[:2], [232.5e-12, 482.5e-12], atol=1e-16)
    assert points[-1][0] > 1e-9


def test_clock_high_at_start_falls_first():
    points = lane.clock_points(200e-12, 250e-12, 0.7, 1e-9)
    assert points[0] == (0.0, 0.7)
    first_change = next(b for a, b in zip(points, points[1:]) if b[1] != a[1])
    assert first_change == (pytest.approx(90e-12), 0.0)


def test_waveform_source_keeps_one_level_a_time():
    lines = []
    lane.waveform_source("x", "x_src", [(0.0, 0.0), (0.0, 0.7), (1e-12, 0.7), (1e-12, 0.0), (2e-12, 0.35)], lines)
    times, levels = wave_points("\n".join(lines), "bx")
    assert times == pytest.approx([0.0, 1e-12, 2e-12, 1.0], rel=1e-6)
    assert levels == [0.7, 0.0, 0.35, 0.35]


def test_waveform_source_holds_a_quiet_line():
    lines = []
    lane.waveform_source("q", "q_src", lane.pwl_points([0, 0, 0], 0.0, 62.5e-12, 0.0, 0.45), lines)
    assert lines == ["bq q_src 0 v=0"]
