import math

import numpy as np
import pytest

from mimet import lane, margins
from mimet.margins import MarginError


def write_log(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def model_log(path, post_k=8, delay=0.375):
    lines = ["lane: codes forced from the command line, not a sign-off result",
             f"post_k = {post_k}", f"aggressor_delay_a1_ui = {delay}", f"aggressor_delay_a2_ui = {delay}"]
    lines += [f"eye_k{k}_mv = {100 + k}" for k in range(15)]
    lines += [f"eye_delay{j}_mv = {200 - j}" for j in range(16)]
    return write_log(path, lines)


def test_printed_figures_are_read_by_name(tmp_path):
    log = write_log(tmp_path / "command.log", ["pu_code = 95", "eye_height_mv = 153.02",
                                               "set num_threads=1", "eye_width_ui = 0.8594"])
    values = margins.printed(log, ["pu_code", "eye_height_mv"])
    assert values["pu_code"] == 95
    assert values["eye_height_mv"] == pytest.approx(153.02)
    assert values["eye_width_ui"] == pytest.approx(0.8594)


def test_missing_log_or_figure_fails(tmp_path):
    with pytest.raises(MarginError, match="not found"):
        margins.printed(tmp_path / "absent.log", ["pu_code"])
    log = write_log(tmp_path / "command.log", ["pu_code = 95"])
    with pytest.raises(MarginError, match="eye_height_mv was not printed"):
        margins.printed(log, ["pu_code", "eye_height_mv"])


def test_garbled_figure_fails(tmp_path):
    log = write_log(tmp_path / "command.log", ["eye_height_mv = 15x3"])
    with pytest.raises(MarginError, match="not a number"):
        margins.printed(log, ["eye_height_mv"])


def test_model_sweeps_in_code_and_delay_order(tmp_path):
    _, by_code, by_delay = margins.model_sweeps(model_log(tmp_path / "command.log"))
    np.testing.assert_allclose(by_code, 100 + np.arange(15))
    np.testing.assert_allclose(by_delay, 200 - np.arange(16))


def test_model_sweep_with_a_code_missing_fails(tmp_path):
    log = model_log(tmp_path / "command.log")
    log.write_text(log.read_text().replace("eye_k14_mv = 114\n", ""))
    with pytest.raises(MarginError, match="eye_k14_mv"):
        margins.model_sweeps(log)


def test_lane_point_without_model_error_is_marked_missing(tmp_path):
    lines = [f"{name} = 1" for name in margins.LANE_FIGURES]
    point = margins.lane_point(write_log(tmp_path / "command.log", lines))
    assert math.isnan(point["model_lane_bits_eye_mv"])


def test_extra_points_wrap_the_delay():
    points = margins.extra_points(8, 0.875)
    assert points == [("lane_k4", 4, 0.875), ("lane_k12", 12, 0.875),
                      ("lane_d2", 8, 0.125), ("lane_d6", 8, 0.375)]


def test_extra_points_skip_the_trained_code_and_refuse_an_off_grid_delay():
    assert [k for _, k, _ in margins.extra_points(4, 0.375)] == [12, 4, 4]
    with pytest.raises(MarginError, match="grid"):
        margins.extra_points(8, 0.38)


def test_bench_entries_carry_every_flag():
    text = margins.bench_entries([("lane_k4", 4, 0.375)], [95, 87, 64], "/x/terms_ss.json")
    assert 'name = "lane_k4"' in text
    assert "--codes 95 87 64 --post 4 --delay 0.375 --terms /x/terms_ss.json" in text
    assert '"esd_pad"' in text


@pytest.mark.parametrize("argv", [["--post", "4", "--delay", "0.5"], ["--terms", "t.json"],
                                  ["--post", "15"], ["--delay", "1.0"], ["--post", "4", "--terms", "t.json"]])
def test_lane_development_flags_refuse_bad_use(argv):
    with pytest.raises(SystemExit) as stop:
        lane.main(argv)
    assert stop.value.code == 2


def test_scans_refuse_aggressors_trained_apart(tmp_path):
    path = tmp_path / "lane.log"
    path.write_text("\n".join(["pu_code = 95", "pd_code = 87", "cmp_trim = 64", "post_k = 8",
                               "aggressor_delay_a1_ui = 0.375", "aggressor_delay_a2_ui = 0.5", "bit_errors = 0",
                               "bits_checked = 127", "eye_height_mv = 150", "eye_width_ui = 0.85"]) + "\n")
    with pytest.raises(margins.MarginError, match="one delay for both"):
        margins.lane_point(path)
