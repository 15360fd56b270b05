import numpy as np
import pytest

from mimet import plots


def trace():
    rows = []
    for code, out in ((64, 1), (32, 0), (48, 1)):
        rows.append((64, 64, code, 0, 0, 1, 1, out))
    rows.append((64, 64, 62, 1, 0, 1, 1, 1))
    for code, out in ((64, 0), (96, 1), (80, 1)):
        rows.append((code, 64, 62, 0, 0, 0, 1, out))
    for code, out in ((64, 1), (32, 0)):
        rows.append((57, code, 62, 1, 0, 0, 1, out))
    return rows


def test_trace_is_drawn(tmp_path):
    path = tmp_path / "cal.png"
    plots.calibration_plot(trace(), path, "known trace")
    assert path.stat().st_size > 1000


@pytest.mark.parametrize("bad", [[], [(64, 64, 64, 0, 0, 1, 1)], [(64, 64, 130, 0, 0, 1, 1, 1)],
                                 [(64, 64, 64, 0, 2, 1, 1, 1)], [(64, 64, 64, 0, 0, 1, 1, np.nan)]])
def test_garbled_trace_fails(tmp_path, bad):
    with pytest.raises(ValueError):
        plots.calibration_plot(bad, tmp_path / "cal.png")
