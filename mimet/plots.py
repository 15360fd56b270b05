from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.collections import LineCollection  # noqa: E402

FIGSIZE = (6.4, 4.0)
DPI = 100
POINTS_PER_UI = 64


def _crossing_phase(t, v, ui):
    """Mean zero-crossing time modulo ui, as a fraction of ui."""
    sign = np.signbit(v)
    index = np.flatnonzero(sign[1:] != sign[:-1])
    if index.size == 0:
        return 0.0
    fraction = v[index] / (v[index] - v[index + 1])
    crossings = t[index] + fraction * (t[index + 1] - t[index])
    angle = 2 * np.pi * crossings / ui
    mean = np.angle(np.mean(np.exp(1j * angle)))
    return (mean / (2 * np.pi)) % 1.0


def _traces_from_waveform(waveform, ui, t_start, t_stop):
    try:
        t, v = (np.asarray(x, dtype=float) for x in waveform)
    except (TypeError, ValueError) as exc:
        raise ValueError("waveform must be a pair (t, v)") from exc
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or np.any(np.diff(t) <= 0):
        raise ValueError("waveform needs 1-D t and v of one length with t increasing")
    t_start = t[0] if t_start is None else t_start
    t_stop = t[-1] if t_stop is None else t_stop
    if t_start < t[0] or t_stop > t[-1] or t_stop - t_start < 3 * ui:
        raise ValueError("plot window must lie inside the waveform and span 3 UI")

    # crossings go to 0.5 and 1.5 UI, the eye sits in the middle of the plot
    window = (t >= t_start) & (t <= t_stop)
    start = t_start + ((_crossing_phase(t[window], v[window], ui) - 0.5 - t_start / ui) % 1.0) * ui
    traces = int((t_stop - start) / ui) - 1
    if traces < 1:
        raise ValueError("plot window too short for one 2-UI trace")
    grid = start + np.arange((traces + 1) * POINTS_PER_UI + 1) * ui / POINTS_PER_UI
    resampled = np.interp(grid, t, v)
    x = np.arange(2 * POINTS_PER_UI + 1) / POINTS_PER_UI
    return [np.column_stack((x, resampled[k * POINTS_PER_UI:(k + 2) * POINTS_PER_UI + 1]))
            for k in range(traces)]


def _traces_from_samples(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or samples.shape[0] < 2:
        raise ValueError("samples must be 2-D, bits by phases, with at least 2 bits")
    phases = samples.shape[1]
    x = np.arange(2 * phases) / phases
    return [np.column_stack((x, np.concatenate((samples[k], samples[k + 1]))))
            for k in range(samples.shape[0] - 1)]


def eye_plot(data, ui, path, title=None, t_start=None, t_stop=None):
    """Eye of a differential signal, two UI wide, from (t, v) or from sample rows."""
    if not ui > 0:
        raise ValueError(f"ui must be positive, got {ui}")
    if isinstance(data, np.ndarray) and data.ndim == 2:
        traces = _traces_from_samples(data)
    else:
        traces = _traces_from_waveform(data, ui, t_start, t_stop)

    ps = ui * 1e12
    scaled = [np.column_stack((trace[:, 0] * ps, trace[:, 1] * 1e3)) for trace in traces]
    figure, axes = plt.subplots(figsize=FIGSIZE, dpi=DPI)
    axes.add_collection(LineCollection(scaled, linewidths=0.5, colors="tab:blue", alpha=0.3))
    low = min(trace[:, 1].min() for trace in scaled)
    high = max(trace[:, 1].max() for trace in scaled)
    margin = 0.05 * max(high - low, 1.0)
    axes.set_xlim(0, 2 * ps)
    axes.set_ylim(low - margin, high + margin)
    axes.axhline(0, color="0.5", linewidth=0.5)
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("differential voltage (mV)")
    if title:
        axes.set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(Path(path))
    plt.close(figure)


def bathtub_plot(opening, path, title=None):
    """Vertical opening against sampling phase, in mV against UI."""
    opening = np.asarray(opening, dtype=float)
    if opening.ndim != 1 or opening.size < 2 or not np.all(np.isfinite(opening)):
        raise ValueError("opening must be a finite 1-D array of at least 2 phases")
    phase = np.arange(opening.size) / opening.size

    figure, axes = plt.subplots(figsize=FIGSIZE, dpi=DPI)
    axes.plot(phase, opening * 1e3, marker=".", linewidth=1)
    axes.axhline(0, color="0.5", linewidth=0.5)
    axes.set_xlim(0, 1)
    axes.set_xlabel("sampling phase (UI)")
    axes.set_ylabel("vertical opening (mV)")
    if title:
        axes.set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(Path(path))
    plt.close(figure)


SEARCHES = {(0, 1): "comparator offset", (1, 1): "VDRV check", (0, 0): "pull-up", (1, 0): "pull-down"}


def calibration_plot(trace, path, title=None):
    """Code tried at each strobe of a calibration, one colour a search, filled where cal_out was 1.

    trace holds (pu, pd, trim, sel0, sel1, sel2, cal_en, cal_out) for every strobe, in order.
    """
    rows = np.asarray(trace, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 8 or rows.shape[0] == 0:
        raise ValueError("trace needs one row of 8 values (pu, pd, trim, sel0, sel1, sel2, cal_en, cal_out) a strobe")
    if not np.all(np.isin(rows[:, 3:], (0, 1))) or np.any((rows[:, :3] < 0) | (rows[:, :3] > 127)):
        raise ValueError("trace holds a select or decision that is not 0 or 1, or a code outside 0 to 127")

    fig, ax = plt.subplots(figsize=FIGSIZE, dpi=DPI)
    strobe = np.arange(1, rows.shape[0] + 1)
    for (sel0, sel2), name in SEARCHES.items():
        mask = (rows[:, 3] == sel0) & (rows[:, 5] == sel2)
        if not mask.any():
            continue
        column = {"comparator offset": 2, "VDRV check": 2, "pull-up": 0, "pull-down": 1}[name]
        codes = rows[mask, column]
        ones = rows[mask, 7] == 1
        line, = ax.plot(strobe[mask], codes, "-", linewidth=0.8, label=name)
        ax.plot(strobe[mask][ones], codes[ones], "o", color=line.get_color(), markersize=4)
        ax.plot(strobe[mask][~ones], codes[~ones], "o", markerfacecolor="none", color=line.get_color(),
                markersize=4)
    ax.set_xlabel("strobe")
    ax.set_ylabel("code tried (filled: cal_out 1)")
    ax.set_ylim(-2, 129)
    ax.grid(True, linewidth=0.3)
    ax.legend(fontsize=8)
    if title:
        ax.set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
