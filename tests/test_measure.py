import numpy as np
import pytest

from mimet import measure
from mimet.prbs import prbs7

UI = 62.5e-12
PHASES = 64
AMPLITUDE = 0.1


def nrz(bits, delay, rise, amplitude=AMPLITUDE, post=0.0, rise_lag=0.0, pad_bits=4):
    """Piecewise-linear NRZ: bit k's edge starts at delay + k*UI and lasts rise.

    post adds a post-cursor of post*amplitude from the previous bit; rise_lag
    delays rising edges only, which spreads the crossings by that much.
    """
    symbols = 2.0 * np.asarray(bits, dtype=float) - 1.0
    levels = amplitude * (symbols + post * np.concatenate(([-1.0], symbols[:-1])))
    t = [-pad_bits * UI]
    v = [-amplitude * (1 + post)]
    for k, level in enumerate(levels):
        start = delay + k * UI + (rise_lag if level > v[-1] else 0.0)
        t += [start, start + rise]
        v += [v[-1], level]
    t.append(delay + (len(levels) + pad_bits) * UI)
    v.append(v[-1])
    return np.array(t), np.array(v)


def lane_samples(bits, delay, rise, nbits=None, **kwargs):
    t, v = nrz(bits, delay, rise, **kwargs)
    nbits = len(bits) if nbits is None else nbits
    return measure.sample(t, v, 0.0, UI, nbits, PHASES)


# sampling

def test_sample_grid_and_interpolation():
    t = np.array([0.0, 1e-9])
    v = np.array([0.0, 1.0])
    samples = measure.sample(t, v, 100e-12, 100e-12, 3, phases=4)
    assert samples.shape == (3, 4)
    assert samples[0, 0] == pytest.approx(0.1)
    assert samples[0, 1] == pytest.approx(0.125)
    assert samples[1, 0] == pytest.approx(0.2)
    assert samples[2, 3] == pytest.approx(0.375)


@pytest.mark.parametrize("t0, nbits", [(-1e-12, 2), (0.0, 11)])
def test_sample_outside_waveform_raises(t0, nbits):
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        measure.sample(t, np.zeros_like(t), t0, 100e-12, nbits, phases=4)


def test_sample_garbled_input_raises():
    t = np.linspace(0, 1e-9, 11)
    v = np.zeros_like(t)
    with pytest.raises(ValueError):
        measure.sample(t[::-1], v, 0, 50e-12, 2)
    with pytest.raises(ValueError):
        measure.sample(t, v[:-1], 0, 50e-12, 2)
    bad = v.copy()
    bad[3] = np.nan
    with pytest.raises(ValueError):
        measure.sample(t, bad, 0, 50e-12, 2)


# alignment and bit comparison

@pytest.mark.parametrize("delay_ui", [0.0, 3.3, 5.75, 17.05])
def test_align_recovers_delay(delay_ui):
    bits = prbs7(160)
    rise = 0.2 * UI
    samples = lane_samples(bits, delay_ui * UI, rise, nbits=160 - 20)

    lag, phase = measure.align(samples, bits, max_lag=20)

    # eye centre is half a UI after the crossing, which is half the edge in
    centre = delay_ui + 0.5 * rise / UI + 0.5
    assert abs(lag * PHASES + phase - centre * PHASES) <= 1.0
    errors, checked = measure.compare(samples, bits, lag, phase, lead_in=0, count=110)
    assert (errors, checked) == (0, 110)


def test_inverted_waveform_counts_as_errors():
    bits = prbs7(160)
    t, v = nrz(bits, 2.3 * UI, 0.2 * UI)
    inverted = measure.sample(t, -v, 0.0, UI, 150, PHASES)
    upright = measure.sample(t, v, 0.0, UI, 150, PHASES)

    lag, phase = measure.align(upright, bits, max_lag=10)
    assert measure.compare(inverted, bits, lag, phase, 10, 127) == (127, 127)

    lag, phase = measure.align(inverted, bits, max_lag=10)
    errors, checked = measure.compare(inverted, bits, lag, phase, 10, 127)
    assert errors > 0.3 * checked

    height, width, _ = measure.eye(inverted, bits, 2, 10, 127)
    assert height < 0
    assert width == 0


def test_compare_counts_planted_errors():
    bits = prbs7(140)
    samples = lane_samples(bits, 1.0 * UI, 0.1 * UI)
    received = bits.copy()
    flipped = [30, 31, 77]
    received[flipped] ^= 1
    samples_flipped = lane_samples(received, 1.0 * UI, 0.1 * UI)
    lag, phase = measure.align(samples, bits, max_lag=4)
    assert lag == 1
    assert measure.compare(samples_flipped, bits, lag, phase, 10, 100) == (3, 100)
    # the same errors fall outside a window that ends before them
    assert measure.compare(samples_flipped, bits, lag, phase, 0, 29) == (0, 29)


def make_phase_profile(bits, profile):
    symbols = 2.0 * bits - 1.0
    return symbols[:, None] * np.asarray(profile)[None, :]


@pytest.mark.parametrize("first, second, expected", [
    ((2, 3), (8, 6), 10),   # longer run second
    ((1, 6), (10, 3), 3),   # longer run first
])
def test_align_takes_centre_of_widest_run(first, second, expected):
    bits = prbs7(100)
    profile = -np.ones(16)
    for start, length in (first, second):
        profile[start:start + length] = 1.0
    samples = make_phase_profile(bits, profile)
    assert measure.align(samples, bits, max_lag=0) == (0, expected)


@pytest.mark.parametrize("true_lag", [2, 13])
def test_align_picks_best_lag(true_lag):
    bits = prbs7(120)
    samples = make_phase_profile(np.concatenate((np.zeros(true_lag), bits)), np.ones(8))
    lag, _ = measure.align(samples, bits, max_lag=15)
    assert lag == true_lag


def test_compare_outside_waveform_raises():
    bits = prbs7(100)
    samples = make_phase_profile(bits, np.ones(8))
    with pytest.raises(ValueError):
        measure.compare(samples, bits, 5, 0, 10, 90)
    with pytest.raises(ValueError):
        measure.compare(samples, bits[:50], 0, 0, 10, 60)
    with pytest.raises(ValueError):
        measure.compare(samples, bits, 0, 8, 0, 10)


def test_align_garbled_input_raises():
    bits = prbs7(100)
    samples = make_phase_profile(bits, np.ones(8))
    garbled = bits.astype(int)
    garbled[5] = 2
    with pytest.raises(ValueError):
        measure.align(samples, garbled, 4)
    with pytest.raises(ValueError):
        measure.align(samples, bits, 95)
    with pytest.raises(ValueError):
        measure.align(samples[:, :, None], bits, 4)


# eye

@pytest.mark.parametrize("delay_ui", [0.0, 2.4, 4.8])
def test_clean_eye_height_and_edge_slope(delay_ui):
    bits = prbs7(150)
    rise = 0.25 * UI
    samples = lane_samples(bits, delay_ui * UI, rise)
    lag, phase = measure.align(samples, bits, max_lag=8)

    height, width, best = measure.eye(samples, bits, lag, 8, 127)
    assert height == pytest.approx(2 * AMPLITUDE, rel=0.01)
    assert abs(width - 1.0) <= 1.0 / PHASES

    # the flat top runs from one edge's end to the next edge's start
    centre = (delay_ui + 0.5 * rise / UI + 0.5) * PHASES
    assert abs((best - centre + PHASES / 2) % PHASES - PHASES / 2) <= 1.0

    # inside the edge the opening grows as 4A per rise time from the crossing
    opening = measure.openings(samples, bits, lag, 8, 127)
    crossing = (delay_ui + 0.5 * rise / UI) * PHASES
    for steps in (2, 5):
        p = int(np.ceil(crossing)) + steps
        tau = (p - crossing) / PHASES * UI
        assert opening[p % PHASES] == pytest.approx(4 * AMPLITUDE * tau / rise, rel=0.01)


@pytest.mark.parametrize("skew_ui", [0.1, 0.3])
def test_eye_width_from_crossing_spread(skew_ui):
    bits = prbs7(150)
    samples = lane_samples(bits, 1.6 * UI, 0.1 * UI, rise_lag=skew_ui * UI)
    lag, _ = measure.align(samples, bits, max_lag=8)
    height, width, _ = measure.eye(samples, bits, lag, 8, 127)
    assert height == pytest.approx(2 * AMPLITUDE, rel=0.01)
    assert abs(width - (1 - skew_ui)) <= 1.0 / PHASES


@pytest.mark.parametrize("post", [0.2, 0.35])
def test_isi_closes_eye_by_known_amount(post):
    bits = prbs7(150)
    samples = lane_samples(bits, 3.1 * UI, 0.2 * UI, post=post)
    lag, phase = measure.align(samples, bits, max_lag=8)
    height, _, best = measure.eye(samples, bits, lag, 8, 127)
    assert height == pytest.approx(2 * AMPLITUDE * (1 - post), rel=0.01)
    assert measure.compare(samples, bits, lag, phase, 8, 127) == (0, 127)


@pytest.mark.parametrize("runs, height, width, best", [
    ([(2, 3, 0.05), (9, 6, 0.03)], 0.10, 6 / 16, 3),    # tall narrow run first
    ([(2, 6, 0.03), (11, 3, 0.05)], 0.10, 6 / 16, 12),  # tall narrow run second
    ([(14, 3, 0.05), (5, 6, 0.02)], 0.10, 6 / 16, 15),  # tall run wraps round
])
def test_eye_picks_largest_height_and_widest_run(runs, height, width, best):
    bits = prbs7(100)
    profile = np.full(16, -0.05)
    for start, length, level in runs:
        for i in range(length):
            profile[(start + i) % 16] = level * (1.0 if i == length // 2 else 0.8)
    samples = make_phase_profile(bits, profile)
    measured_height, measured_width, measured_best = measure.eye(samples, bits, 0, 0, 90)
    assert measured_height == pytest.approx(height)
    assert measured_width == pytest.approx(width)
    assert measured_best == best


def test_eye_wrapping_run_wins_when_longer():
    bits = prbs7(100)
    profile = np.full(16, -0.05)
    profile[[13, 14, 15, 0, 1]] = 0.02
    profile[6:9] = 0.04
    samples = make_phase_profile(bits, profile)
    height, width, best = measure.eye(samples, bits, 0, 0, 90)
    assert width == pytest.approx(5 / 16)
    assert height == pytest.approx(0.08)
    assert best == 7


def test_eye_needs_both_bit_values():
    bits = np.ones(60, dtype=np.uint8)
    bits[:5] = 0
    samples = make_phase_profile(bits, np.ones(8))
    with pytest.raises(ValueError):
        measure.eye(samples, bits, 0, 0, 60)


def test_eye_outside_waveform_raises():
    bits = prbs7(100)
    samples = make_phase_profile(bits, np.ones(8))
    with pytest.raises(ValueError):
        measure.eye(samples, bits, 10, 0, 95)
    with pytest.raises(ValueError):
        measure.eye(samples, bits[:40], 0, 0, 60)


# energy

def test_energy_of_constant_current():
    t = np.sort(np.concatenate(([0.0, 20e-9], np.random.default_rng(7).uniform(0, 20e-9, 300))))
    current = np.full_like(t, 1e-3)
    energy = measure.energy_pj_per_bit(t, current, 0.7, 3.3e-9, 13.3e-9, 16e9)
    assert energy == pytest.approx(0.04375, rel=1e-9)
    array_volts = measure.energy_pj_per_bit(t, current, np.full_like(t, 0.7), 3.3e-9, 13.3e-9, 16e9)
    assert array_volts == pytest.approx(energy, rel=1e-12)


def test_energy_of_ramp_uses_interval_ends():
    # current ramps 0 to 2 mA over 0 .. 10 ns; window 2.5 .. 7.5 ns averages 1 mA
    t = np.array([0.0, 1e-9, 4e-9, 9e-9, 10e-9])
    current = 2e-3 * t / 10e-9
    energy = measure.energy_pj_per_bit(t, current, 0.7, 2.5e-9, 7.5e-9, 16e9)
    assert energy == pytest.approx(0.04375, rel=1e-9)
    later = measure.energy_pj_per_bit(t, current, 0.7, 5e-9, 10e-9, 16e9)
    assert later == pytest.approx(0.04375 * 1.5, rel=1e-9)


def test_energy_swapped_sign_raises():
    t = np.linspace(0, 20e-9, 101)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(t, np.full_like(t, -1e-3), 0.7, 0, 10e-9, 16e9)


@pytest.mark.parametrize("t_start, t_stop", [(5e-9, 5e-9), (6e-9, 5e-9), (-1e-9, 5e-9),
                                             (5e-9, 21e-9)])
def test_energy_bad_interval_raises(t_start, t_stop):
    t = np.linspace(0, 20e-9, 101)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(t, np.full_like(t, 1e-3), 0.7, t_start, t_stop, 16e9)


def test_energy_garbled_input_raises():
    t = np.linspace(0, 20e-9, 101)
    current = np.full_like(t, 1e-3)
    current[40] = np.nan
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(t, current, 0.7, 0, 10e-9, 16e9)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(t, current[:-1], 0.7, 0, 10e-9, 16e9)


# plots

def test_plots_write_png(tmp_path):
    from matplotlib.image import imread

    from mimet import plots

    bits = prbs7(64)
    t, v = nrz(bits, 0.3 * UI, 0.2 * UI)
    plots.eye_plot((t, v), UI, tmp_path / "eye.png", title="synthetic")
    image = imread(tmp_path / "eye.png")
    assert image.shape[:2] == (400, 640)

    samples = measure.sample(t, v, 0.0, UI, 60, 16)
    plots.eye_plot(samples, UI, tmp_path / "eye_samples.png")
    plots.bathtub_plot(measure.openings(samples, bits, 0, 0, 58), tmp_path / "bathtub.png")
    assert (tmp_path / "bathtub.png").stat().st_size > 1000

    with pytest.raises(ValueError):
        plots.eye_plot((t, v[:-1]), UI, tmp_path / "bad.png")
    with pytest.raises(ValueError):
        plots.bathtub_plot([np.nan, 1.0], tmp_path / "bad.png")
