import shutil
from pathlib import Path

import pytest

from mimet import datasheet
from mimet.datasheet import DatasheetError

CASES = Path(__file__).parent / "cases"
CONFIG = Path(__file__).parents[1] / "signoff" / "mimet.toml"
HEADINGS = ["tt", "ss", "ff", "tt, wires doubled", "ss, wires doubled", "ff, wires doubled"]


@pytest.fixture
def run(tmp_path):
    spec = tmp_path / "spec"
    spec.mkdir()
    shutil.copy(CASES / "margins_values.csv", spec / "values.csv")
    return spec


def lane_log(spec, folder, pu, pd, trim, more=""):
    path = spec / "lane" / folder / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(f"pu_code = {pu}\npd_code = {pd}\ncmp_trim = {trim}\nbit_errors = 0\n{more}")


def cells(text):
    lines = text.strip().splitlines()
    assert lines[0] == "| Figure | " + " | ".join(HEADINGS) + " |"
    table = {}
    for line in lines[2:]:
        parts = [part.strip() for part in line.strip("|").split("|")]
        table[parts[0]] = dict(zip(HEADINGS, parts[1:]))
    return table


def test_figures_by_corner_and_wire_load(run):
    table = cells(datasheet.table(run / "values.csv", CONFIG))
    assert table["far-end eye height (lane)"] == {
        "tt": "not run", "ss": "153.02 mV", "ff": "not run", "tt, wires doubled": "not run",
        "ss, wires doubled": "155.04 mV", "ff, wires doubled": "not run"}
    assert table["far-end eye width at the trained aggressor delay (lane)"]["ss, wires doubled"] == "0.7656 UI"
    assert table["launched swing (drv)"]["tt"] == "0.4525 Vppd"
    assert table["launched swing (drv)"]["ff"] == "not run"
    assert table["return loss to 8 GHz (drv)"]["ss"] == "10.10 dB"
    assert table["return loss to 8 GHz (drv)"]["tt, wires doubled"] == "9.98 dB"
    assert table["VDRV settling after idle exit (reg)"]["tt"] == "0 ns"
    assert table["VDRV settling after idle exit (reg)"]["ff, wires doubled"] == "2.5 ns"
    assert table["energy per bit (lane)"]["tt, wires doubled"] == "0.2570 pJ/bit"


def test_crossed_corner_is_not_taken_for_its_process(run):
    table = cells(datasheet.table(run / "values.csv", CONFIG))
    assert "1.2" not in "".join(table["VDRV settling after idle exit (reg)"].values())
    assert all(value == "not run" for value in table["pull-up code pu"].values())


def test_codes_and_headroom_from_the_lane_logs(run):
    lane_log(run, "ss", 95, 20, 64)
    lane_log(run, "tt_wire_scale_2", 10, 117, 63)
    table = cells(datasheet.table(run / "values.csv", CONFIG))
    assert table["pull-up code pu"]["ss"] == "95"
    assert table["headroom of pu_code"]["ss"] == "32 below 127"
    assert table["headroom of pd_code"]["ss"] == "20 above 0"
    assert table["headroom of cmp_trim"]["ss"] == "63 below 127"
    assert table["headroom of pu_code"]["tt, wires doubled"] == "10 above 0"
    assert table["headroom of pd_code"]["tt, wires doubled"] == "10 below 127"
    assert table["headroom of cmp_trim"]["tt, wires doubled"] == "63 above 0"
    assert table["pull-up code pu"]["tt"] == "not run"


def test_figure_no_row_judges_comes_from_the_bench_log(run):
    lane_log(run, "tt", 58, 57, 64, "eye_height_mv = 158.02\nenergy_pj_per_bit = 0.9999\n")
    table = cells(datasheet.table(run / "values.csv", CONFIG))
    assert table["far-end eye height (lane)"]["tt"] == "158.02 mV"
    assert table["energy per bit (lane)"]["tt"] == "0.2420 pJ/bit"
    assert table["far-end eye height (lane)"]["ff"] == "not run"


def test_garbled_figure_in_a_bench_log_fails(run):
    lane_log(run, "tt", 58, 57, 64, "eye_height_mv = open\n")
    with pytest.raises(DatasheetError, match="eye_height_mv = open"):
        datasheet.table(run / "values.csv", CONFIG)


@pytest.mark.parametrize("code, expected", [(20, (20, 0)), (107, (20, 127)), (63, (63, 0)),
                                            (64, (63, 127)), (0, (0, 0)), (127, (0, 127))])
def test_headroom_picks_the_nearer_end(code, expected):
    assert datasheet.headroom(code) == expected


def test_code_outside_the_range_fails(run):
    lane_log(run, "ss", 128, 20, 64)
    with pytest.raises(DatasheetError, match="outside"):
        datasheet.table(run / "values.csv", CONFIG)


def test_missing_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="not found"):
        datasheet.table(tmp_path / "values.csv", CONFIG)
    assert datasheet.main([str(tmp_path / "values.csv")]) == 1


def test_missing_column_fails(run):
    path = run / "values.csv"
    path.write_text(path.read_text().replace("row,where,", "row,place,"))
    with pytest.raises(DatasheetError, match="no column where"):
        datasheet.table(path, CONFIG)


@pytest.mark.parametrize("value", ["", "1O.15", "nan"])
def test_garbled_value_fails(run, value):
    path = run / "values.csv"
    path.write_text(path.read_text().replace("return_loss,tt,10.15,", f"return_loss,tt,{value},"))
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.table(path, CONFIG)


def test_rows_of_one_figure_that_disagree_fail(run):
    path = run / "values.csv"
    path.write_text(path.read_text().replace("eye_height_stretch,ss,153.02", "eye_height_stretch,ss,150.00"))
    with pytest.raises(DatasheetError, match="153.02 and 150.00"):
        datasheet.table(path, CONFIG)


def test_unknown_row_fails(run):
    path = run / "values.csv"
    path.write_text(path.read_text() + "eye_heigth,ss,153.02,mV,schematic\n")
    with pytest.raises(DatasheetError, match="eye_heigth"):
        datasheet.table(path, CONFIG)
