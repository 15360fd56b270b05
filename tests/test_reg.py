import math

import numpy as np
import pytest

from mimet import reg, spice
from mimet.corner import PARAMETERS

FINAL = 0.45
BAND = 0.02 * FINAL
T_EXIT = 10e-9
STEP = 1e-12


def grid(t_stop=60e-9):
    return np.arange(0.0, t_stop + STEP / 2, STEP)


def triangle(t, t_from, t_peak, t_to, height):
    rise = np.clip((t - t_from) / (t_peak - t_from), 0.0, 1.0)
    fall = np.clip((t_to - t) / (t_to - t_peak), 0.0, 1.0)
    return height * np.minimum(rise, fall)


def exit_of(t_peak, t_to, height):
    """Time at which a triangle's falling side re-enters the band."""
    return t_to - BAND * (t_to - t_peak) / abs(height)


# exponential settling

@pytest.mark.parametrize("tau", [0.5e-9, 2e-9])
@pytest.mark.parametrize("sign", [1, -1])
def test_exponential_gives_known_time(tau, sign):
    t = grid()
    step = sign * 0.05
    v = FINAL + np.where(t >= T_EXIT, step * np.exp(-(t - T_EXIT) / tau), 0.0)
    expected = tau * math.log(abs(step) / BAND)
    assert reg.settle_time(t, v, T_EXIT, FINAL) == pytest.approx(expected, abs=1e-13)


def test_waveform_inside_band_settles_at_once():
    t = grid()
    v = FINAL + 0.5 * BAND * np.sin(2 * np.pi * t / 1e-9)
    assert reg.settle_time(t, v, T_EXIT, FINAL) == 0.0


def test_samples_before_start_are_ignored():
    t = grid()
    v = FINAL + triangle(t, 2e-9, 4e-9, 6e-9, 0.1)
    assert reg.settle_time(t, v, T_EXIT, FINAL) == 0.0


# re-leaving the band

def test_later_exit_from_band_counts():
    t = grid()
    first = triangle(t, T_EXIT, T_EXIT + 1e-9, T_EXIT + 3e-9, -0.04)
    second = triangle(t, 25e-9, 26e-9, 28e-9, 0.015)
    v = FINAL + first + second
    expected = exit_of(26e-9, 28e-9, 0.015) - T_EXIT
    assert reg.settle_time(t, v, T_EXIT, FINAL) == pytest.approx(expected, abs=1e-13)


def test_excursion_that_stays_inside_does_not_count():
    t = grid()
    first = triangle(t, T_EXIT, T_EXIT + 1e-9, T_EXIT + 3e-9, -0.04)
    second = triangle(t, 25e-9, 26e-9, 28e-9, 0.9 * BAND)
    v = FINAL + first + second
    expected = exit_of(T_EXIT + 1e-9, T_EXIT + 3e-9, 0.04)
    assert reg.settle_time(t, v, T_EXIT, FINAL) == pytest.approx(expected - T_EXIT, abs=1e-13)


# unequal excursions in both orders

@pytest.mark.parametrize("large, small", [(-0.03, 0.012), (0.03, -0.012)])
def test_unequal_excursions(large, small):
    t = grid()
    v = (FINAL + triangle(t, T_EXIT, T_EXIT + 1e-9, T_EXIT + 2e-9, large)
         + triangle(t, 15e-9, 16e-9, 18e-9, small))
    assert reg.settle_time(t, v, T_EXIT, FINAL) == pytest.approx(
        exit_of(16e-9, 18e-9, small) - T_EXIT, abs=1e-13)
    assert reg.largest_deviation(t, v, T_EXIT, FINAL) == pytest.approx(large, abs=1e-9)


@pytest.mark.parametrize("small, large", [(-0.012, 0.03), (0.012, -0.03)])
def test_small_excursion_first(small, large):
    t = grid()
    v = (FINAL + triangle(t, T_EXIT, T_EXIT + 1e-9, T_EXIT + 2e-9, small)
         + triangle(t, 15e-9, 16e-9, 18e-9, large))
    assert reg.settle_time(t, v, T_EXIT, FINAL) == pytest.approx(
        exit_of(16e-9, 18e-9, large) - T_EXIT, abs=1e-13)
    assert reg.largest_deviation(t, v, T_EXIT, FINAL) == pytest.approx(large, abs=1e-9)


# never settling

def test_never_entering_band_raises():
    t = grid()
    v = FINAL + 3 * BAND * np.exp(-(t - T_EXIT).clip(0) / 100e-9)
    with pytest.raises(reg.SettleError):
        reg.settle_time(t, v, T_EXIT, FINAL)


def test_leaving_band_at_the_end_raises():
    t = grid()
    v = FINAL + triangle(t, 55e-9, 60e-9, 65e-9, 0.05)
    with pytest.raises(reg.SettleError):
        reg.settle_time(t, v, T_EXIT, FINAL)


def test_ringing_that_never_decays_raises():
    t = grid()
    v = FINAL + 2 * BAND * np.sin(2 * np.pi * t / 3e-9 + 0.3)
    with pytest.raises(reg.SettleError):
        reg.settle_time(t, v, T_EXIT, FINAL, hold=5e-9)


def test_settling_inside_hold_raises():
    t = grid()
    v = FINAL + triangle(t, 50e-9, 52e-9, 54e-9, 0.03)
    assert reg.settle_time(t, v, T_EXIT, FINAL, hold=5e-9) == pytest.approx(
        exit_of(52e-9, 54e-9, 0.03) - T_EXIT, abs=1e-13)
    with pytest.raises(reg.SettleError):
        reg.settle_time(t, v, T_EXIT, FINAL, hold=8e-9)


# bad input

@pytest.mark.parametrize("case", ["nan", "short", "shape", "order", "empty_after", "zero_final"])
def test_bad_waveform_raises(case):
    t = grid(20e-9)
    v = np.full_like(t, FINAL)
    start, final = T_EXIT, FINAL
    if case == "nan":
        v[len(v) // 2] = np.nan
    elif case == "short":
        t, v = t[:1], v[:1]
    elif case == "shape":
        v = v[:-1]
    elif case == "order":
        t = t.copy()
        t[100], t[101] = t[101], t[100]
    elif case == "empty_after":
        start = 30e-9
    elif case == "zero_final":
        final = 0.0
    with pytest.raises(reg.SettleError):
        reg.settle_time(t, v, start, final)


def write_table(path, rows):
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")


def good_rows():
    header = ["time"] + reg.COLUMNS
    rows = [header]
    for k in range(5):
        rows.append([f"{k * 1e-12:.3e}", "0.45", "0.004"])
    return rows


@pytest.mark.parametrize("damage", ["missing_file", "empty", "garbled", "missing_column", "short_row",
                                    "nan", "truncated"])
def test_damaged_table_raises(tmp_path, damage):
    path = tmp_path / "reg.txt"
    rows = good_rows()
    t_end = None
    if damage == "empty":
        rows = []
    elif damage == "garbled":
        rows[3][1] = "0.4x5"
    elif damage == "missing_column":
        rows = [row[:2] for row in rows]
    elif damage == "short_row":
        rows[2] = rows[2][:-1]
    elif damage == "nan":
        rows[4][1] = "nan"
    elif damage == "truncated":
        t_end = 1e-9
    if damage != "missing_file":
        write_table(path, rows)
    with pytest.raises(spice.SimulationError):
        spice.read_table(path, ["time"] + reg.COLUMNS, t_end=t_end)


def test_intact_table_reads(tmp_path):
    path = tmp_path / "reg.txt"
    write_table(path, good_rows())
    table = spice.read_table(path, ["time"] + reg.COLUMNS)
    assert table["v(vdrv)"] == pytest.approx([0.45] * 5)


# window figures

def test_window_mean_of_ramp():
    t = grid(10e-9)
    assert reg.window_mean(t, t, 2e-9, 6e-9) == pytest.approx(4e-9, rel=1e-9)


def test_window_end_a_rounding_error_late_is_accepted():
    t = grid(10e-9)
    assert reg.window_mean(t, t, 2e-9, t[-1] * (1 + 1e-12)) == pytest.approx(6e-9, rel=1e-9)


def test_window_outside_waveform_raises():
    t = grid(10e-9)
    with pytest.raises(reg.SettleError):
        reg.window_mean(t, t, 5e-9, 12e-9)


def test_peak_ui_mean_finds_highest_bit():
    t = grid(5e-9)
    current = np.where((t >= 1e-9 + 3 * reg.UI) & (t < 1e-9 + 4 * reg.UI), 4.1e-3, 2.2e-3)
    assert reg.peak_ui_mean(t, current, 1e-9, 6) == pytest.approx(4.1e-3, rel=2e-2)


# stimulus, deck and exit code

def test_stimulus_covers_judged_time_and_final_period():
    stimulus = reg.make_stimulus()
    assert list(stimulus.bits[:reg.EQUAL_BITS + 1]) == [1] * reg.EQUAL_BITS + [0]
    assert stimulus.t_stop - stimulus.t_exit - reg.SETTLE_HOLD >= 10e-9 - 1e-15
    assert stimulus.t_stop - stimulus.t_final == pytest.approx(127 * reg.UI)
    assert stimulus.t_exit >= 5 * 0.55e-9


def test_pwl_holds_first_level_and_steps_on_grid():
    text = reg.pwl_levels([0, 1, 1, 0], 10e-9, 0.7).replace("\n+ ", " ").split()
    assert [float(entry) for entry in text] == pytest.approx(
        [0, 0, 10e-9, 0, 10.015e-9, 0.7, 10.125e-9, 0.7, 10.14e-9, 0], abs=1e-16)


def test_deck_contents(tmp_path):
    corner = reg.Corner("tt", 0.7, 25.0, {key: 1.0 for key in PARAMETERS})
    deck = tmp_path / "reg.sp"
    cells = tmp_path / "cells.sp"
    cells.write_text(".subckt predriver dm dp sel idle gu gd vdd vss mult=1\n.ends predriver\n"
                     ".subckt sst_slice pad vdrv gu gd vdd vss mult=1\n.ends sst_slice\n")
    reg.write_deck(deck, corner, tmp_path / "header.sp", cells,
                   {"pu_code": 0b1010101, "pd_code": 3}, reg.make_stimulus())
    text = deck.read_text()
    assert f".include {tmp_path / 'sst_driver_folded.sp'}" in text
    assert ".include " + str(reg.DRIVER) not in text
    assert "xreg vref idle vdrv vdd 0 regulator" in text
    assert ".tran 2.000e-12" in text and "echo mimet_done" in text
    assert ".option klu gminsteps=0 rshunt=1e+12" in text
    assert "vpu0 pu0_src 0 0.7" in text and "vpu1 pu1_src 0 0" in text
    assert "vpd1 pd1_src 0 0.7" in text and "vpd2 pd2_src 0 0" in text
    assert all(f"vpost{leg} post{leg}_src 0 0.7" in text for leg in range(14))

    # every post leg is on, so each side keeps one post predriver and one post slice of 14
    driver = (tmp_path / "sst_driver_folded.sp").read_text()
    assert driver.startswith(".subckt sst_driver dm dmb dp dpb post0 post1 ")
    assert "Xprep0 dm dp post0 idle gup0 gdp0 vdd vss predriver mult=14" in driver
    assert "Xpren0 dmb dpb post0 idle gun0 gdn0 vdd vss predriver mult=14" in driver
    assert "Xprepm dm dp vss idle gupm gdpm vdd vss predriver mult=34" in driver
    assert "Xprep1 " not in driver and "Xslcp13 " not in driver


def bench_files(tmp_path):
    corner = reg.Corner("tt", 0.7, 25.0, {key: 1.0 for key in PARAMETERS})
    cells = tmp_path / "cells.sp"
    cells.write_text(".subckt predriver dm dp sel idle gu gd vdd vss mult=1\n.ends predriver\n"
                     ".subckt sst_slice pad vdrv gu gd vdd vss mult=1\n.ends sst_slice\n")
    return corner, tmp_path / "header.sp", cells


def test_deck_without_shunts(tmp_path):
    corner, header, cells = bench_files(tmp_path)
    deck = tmp_path / "reg.sp"
    reg.write_deck(deck, corner, header, cells, {"pu_code": 58, "pd_code": 57}, reg.make_stimulus(), shunt=None)
    assert "\n.option klu gminsteps=0\n" in deck.read_text()


def fake_runs(monkeypatch, settles):
    """spice.run replaced: a deck settles when its shunt option is in settles, else its operating point fails."""
    tried = []

    def run(deck, workdir, **options):
        text = deck.read_text()
        shunt = next((word for line in text.splitlines() if line.startswith(".option")
                      for word in line.split() if word.startswith("rshunt=")), "none")
        tried.append(shunt)
        if shunt not in settles:
            raise spice.SimulationError("doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble")
        stimulus = reg.make_stimulus()
        t = np.arange(0.0, stimulus.t_stop + 1e-12, 2e-12)
        rows = "\n".join(f"{time:.6e} 0.45 0.004" for time in t)
        (workdir / "reg.txt").write_text(" time v(vdrv) vsense#branch\n" + rows + "\n")
        return "mimet_done\n"

    monkeypatch.setattr(spice, "run", run)
    return tried


def test_shunted_deck_first_then_without_then_lower_shunts(tmp_path, monkeypatch):
    corner, header, cells = bench_files(tmp_path)
    codes = {"pu_code": 58, "pd_code": 57}
    tried = fake_runs(monkeypatch, {"rshunt=1e+12"})
    assert reg.run_bench(corner, header, cells, tmp_path / "a", codes)["vdrv_final_mv"] == pytest.approx(450)
    assert tried == ["rshunt=1e+12"]

    tried = fake_runs(monkeypatch, {"none"})
    reg.run_bench(corner, header, cells, tmp_path / "b", codes)
    assert tried == ["rshunt=1e+12", "none"]

    tried = fake_runs(monkeypatch, {"rshunt=1e+09"})
    reg.run_bench(corner, header, cells, tmp_path / "c", codes)
    assert tried == ["rshunt=1e+12", "none", "rshunt=1e+10", "rshunt=1e+09"]


def test_operating_point_that_no_shunt_settles_fails(tmp_path, monkeypatch):
    corner, header, cells = bench_files(tmp_path)
    tried = fake_runs(monkeypatch, set())
    with pytest.raises(spice.SimulationError, match="reg.sp"):
        reg.run_bench(corner, header, cells, tmp_path, {"pu_code": 58, "pd_code": 57})
    assert len(tried) == 4


def test_failed_calibration_exits_non_zero(tmp_path, monkeypatch):
    from mimet import codes

    def broken(*args):
        raise codes.CodeError("calibration on the chain model ended in FAIL, cause 3")

    monkeypatch.setattr(codes, "find_codes", broken)
    environment = {"SIGNOFF_HEADER": "h.sp", "SIGNOFF_NETLIST": "n.sp", "SIGNOFF_DIR": str(tmp_path),
                   "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_TEMP": "25"}
    environment.update({f"SIGNOFF_{key.upper()}": "1.0" for key in PARAMETERS})
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    assert reg.main([]) == 1
