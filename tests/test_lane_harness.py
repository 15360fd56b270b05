from pathlib import Path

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
