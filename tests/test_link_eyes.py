import itertools

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.special import logsumexp
from scipy.stats import norm

from mimet.link import eyes
from mimet.link.eyes import Aggressor, EyeError, EyeTerms
from mimet.link.model import DT, PHASES, UI

DELAY_UI = 3
LENGTH_UI = 10


def step_from_pulse(cursors, delay_ui=DELAY_UI, length_ui=LENGTH_UI):
    """Flat-topped step whose pulse has the given cursors, one per UI."""
    step = np.zeros(length_ui * PHASES)
    for j, level in enumerate(np.cumsum(cursors)):
        step[(delay_ui + j) * PHASES:] = level
    return step


def symmetric(step, low=-0.05, aggressors=None):
    return EyeTerms(low, step[-1], np.stack([step] * 4), np.stack([-step] * 4), aggressors or {})


def ramp(start, length=8 * PHASES, swing=0.4, points=PHASES):
    """Linear edge of one UI from `start` grid points, which may be fractional."""
    return swing * np.clip((np.arange(length) - start) / points, 0.0, 1.0)


def knotted(knots, swing, length=6 * PHASES):
    """Piecewise linear response through (UI, fraction of swing) knots, settled after the last."""
    times, values = zip(*knots)
    return swing * np.interp(np.arange(length) / PHASES, times, values, left=0.0)


def unequal_terms(low=-0.21):
    """Rise and fall of different shapes, and four phases that differ from each other."""
    swing = 0.42
    rise = np.stack([knotted([(1.6 + 0.05 * p, 0), (2.3, 0.7), (2.9, 1.12), (3.6, 0.95), (4.4, 1)],
                             swing) for p in range(4)])
    fall = np.stack([-knotted([(1.7 + 0.03 * p, 0), (2.5, 0.6), (3.1, 1.05), (3.9, 0.97), (4.6, 1)],
                              swing) for p in range(4)])
    return EyeTerms(low, swing, rise, fall)


def direct_level(terms, p, m, bits, newest):
    """The received level by summing edge responses: bits oldest first, bit `newest` places
    the sampled bit, launched by phase p, at the end of the list."""
    count = len(bits)
    level = terms.low + terms.swing * bits[0]
    for i in range(1, count):
        if bits[i] == bits[i - 1]:
            continue
        k = count - 1 - newest - i
        q = (p - k) % 4
        response = terms.rise[q] if bits[i] else terms.fall[q]
        index = m + PHASES * k
        if index >= 0:
            level += response[min(index, response.size - 1)]
    return level


def direct_levels(terms, p, m, older, newer):
    """Levels of a sampled 1 and a sampled 0 over every pattern of the neighbouring bits."""
    ones, zeros = [], []
    for before in itertools.product((0, 1), repeat=older + 1):
        for after in itertools.product((0, 1), repeat=newer):
            for bit, out in ((1, ones), (0, zeros)):
                out.append(direct_level(terms, p, m, list(before) + [bit] + list(after), newer))
    return np.array(ones), np.array(zeros)


def log_error_rate(ones, zeros, level, sigma):
    terms = np.concatenate((norm.logsf((ones - level) / sigma) - np.log(2 * ones.size),
                            norm.logsf((level - zeros) / sigma) - np.log(2 * zeros.size)))
    return logsumexp(terms)


def contour(ones, zeros, sigma, ber=1e-12):
    """Decision levels where the error rate of Gaussian-smeared levels equals ber."""
    def gap(level):
        return log_error_rate(ones, zeros, level, sigma) - np.log(ber)

    middle = 0.5 * (zeros.max() + ones.min())
    return brentq(gap, zeros.max(), middle, xtol=1e-9), brentq(gap, middle, ones.min(), xtol=1e-9)


# worst case

def test_peak_distortion_of_a_known_pulse():
    terms = symmetric(step_from_pulse([0.1, 0.02, -0.01, 0.005]))
    for cursors in (12, 2):
        eye = eyes.worst_case_eye(terms, cursors=cursors)
        assert eye.height == pytest.approx(0.1 - 0.02 - 0.01 - 0.005, abs=1e-9)
        assert eye.one == pytest.approx(np.full(PHASES, -0.05 + 0.1 - 0.01), abs=1e-9)
        assert eye.zero == pytest.approx(np.full(PHASES, -0.05 + 0.02 + 0.005), abs=1e-9)
        assert eye.width_ui == pytest.approx(1.0)
        assert eye.phases[0] == DELAY_UI * PHASES


def test_sign_of_a_cursor_does_not_change_the_worst_case():
    first = eyes.worst_case_eye(symmetric(step_from_pulse([0.1, 0.02, -0.01, 0.005])))
    second = eyes.worst_case_eye(symmetric(step_from_pulse([0.1, -0.02, -0.01, 0.005])))
    assert second.height == pytest.approx(first.height, abs=1e-9)


def test_eye_follows_the_worst_phase():
    base = step_from_pulse([0.1, 0.02, -0.01, 0.005])
    worse = step_from_pulse([0.1, 0.04, -0.03, 0.005])
    terms = symmetric(base)
    terms.rise[2], terms.fall[2] = worse, -worse
    eye = eyes.worst_case_eye(terms)
    assert eye.height < 0.065 - 0.01
    assert np.allclose(eye.one, eye.one_by_phase.min(axis=0))
    assert np.allclose(eye.zero, eye.zero_by_phase.max(axis=0))
    heights = (eye.one_by_phase - eye.zero_by_phase)[:, eye.best]
    assert eye.height == pytest.approx(heights.min(), abs=1e-12)

    for p in range(4):
        ones, zeros = direct_levels(terms, p, eye.phases[eye.best], older=5, newer=1)
        assert eye.one_by_phase[p, eye.best] == pytest.approx(ones.min(), abs=1e-9)
        assert eye.zero_by_phase[p, eye.best] == pytest.approx(zeros.max(), abs=1e-9)


def test_unequal_edges_and_phases_match_the_direct_sum():
    terms = unequal_terms()
    exact = eyes.worst_case_eye(terms, cursors=8, precursors=3)
    bounded = eyes.worst_case_eye(terms, cursors=2, precursors=0)
    for w in (0, 20, 40, 63):
        m = exact.phases[w]
        for p in range(4):
            ones, zeros = direct_levels(terms, p, m, older=5, newer=3)
            assert exact.one_by_phase[p, w] == pytest.approx(ones.min(), abs=1e-9)
            assert exact.zero_by_phase[p, w] == pytest.approx(zeros.max(), abs=1e-9)
            assert bounded.one_by_phase[p, w] <= ones.min() + 1e-12
            assert bounded.zero_by_phase[p, w] >= zeros.max() - 1e-12


def bump(levels, delay_ui=2, length_ui=6):
    """Crosstalk edge response, one level a UI from the delay, then zero."""
    response = np.zeros(length_ui * PHASES)
    for j, level in enumerate(levels):
        response[(delay_ui + j) * PHASES:(delay_ui + j + 1) * PHASES] = level
    return response


def test_aggressor_adds_its_peak_distortion():
    victim = step_from_pulse([0.1, 0.02, -0.01, 0.005])
    quiet = eyes.worst_case_eye(symmetric(victim))

    # an edge of +6 then -2 mV gives a bit the cursors +6, -8 and +2 mV
    crosstalk = bump([0.006, -0.002])
    eye = eyes.worst_case_eye(symmetric(victim, aggressors={"a1": Aggressor(crosstalk, -crosstalk, 0.0)}))
    assert eye.height == pytest.approx(quiet.height - 0.016, abs=1e-9)
    assert eye.one == pytest.approx(quiet.one - 0.008, abs=1e-9)
    assert eye.zero == pytest.approx(quiet.zero + 0.008, abs=1e-9)

    both = eyes.worst_case_eye(symmetric(victim, aggressors={
        "a1": Aggressor(crosstalk, -crosstalk, 0.0), "a2": Aggressor(crosstalk / 2, -crosstalk / 2, 0.5)}))
    assert both.height == pytest.approx(quiet.height - 0.024, abs=1e-9)


def test_aggressor_delay_moves_its_cursors():
    victim = step_from_pulse([0.1, 0.02, -0.01, 0.005])
    triangle = 0.006 * np.interp(np.arange(6 * PHASES) / PHASES, [2, 3, 4], [0, 1, 0])
    start = eyes.worst_case_eye(symmetric(victim)).phases[0]

    def crosstalk_part(delay_ui, first):
        quiet = eyes.worst_case_eye(symmetric(victim), start=first)
        aggressor = Aggressor(triangle, -triangle, delay_ui)
        eye = eyes.worst_case_eye(symmetric(victim, aggressors={"a1": aggressor}), start=first)
        return eye.one - quiet.one, eye.zero - quiet.zero

    at_zero = crosstalk_part(0.0, start - 16)
    at_quarter = crosstalk_part(0.25, start)
    assert at_quarter[0] == pytest.approx(at_zero[0], abs=1e-12)
    assert at_quarter[1] == pytest.approx(at_zero[1], abs=1e-12)
    assert not np.allclose(crosstalk_part(0.0, start)[1], at_quarter[1])

    # a whole UI only renames the aggressor's bits
    assert crosstalk_part(1.25, start)[1] == pytest.approx(at_quarter[1], abs=1e-12)


def test_delay_sweep_matches_single_eyes():
    rise = ramp(200.5)
    triangle = 0.02 * np.interp(np.arange(6 * PHASES) / PHASES, [2, 2.5, 3], [0, 1, 0])
    edge = bump([0.01, -0.003])

    def terms(first, second):
        aggressors = {"a1": Aggressor(triangle, -triangle, first), "a2": Aggressor(edge, -0.8 * edge, second)}
        return EyeTerms(-0.2, 0.4, np.stack([rise] * 4), np.stack([-rise] * 4), aggressors)

    delays = np.arange(4) / 4
    heights = eyes.worst_case_heights(terms(0.0, 0.0), delays)
    assert heights.shape == (4, 4)
    for i, j in ((0, 0), (1, 3), (2, 1), (3, 2)):
        single = eyes.worst_case_eye(terms(delays[i], delays[j]))
        assert heights[i, j] == pytest.approx(single.height, abs=1e-12)
    assert np.ptp(heights) > 1e-3
    quiet = EyeTerms(-0.2, 0.4, np.stack([rise] * 4), np.stack([-rise] * 4))
    alone = eyes.worst_case_eye(quiet).height
    assert eyes.worst_case_heights(quiet, delays) == pytest.approx(alone, abs=1e-12)


def test_worst_case_offset_delays_the_left_edge_of_the_eye():
    rise = ramp(200.5)
    terms = EyeTerms(-0.20005, 0.4, np.stack([rise] * 4), np.stack([-rise] * 4))
    plain = eyes.worst_case_eye(terms)
    late = eyes.worst_case_eye(terms, offsets_s=[0.0, 5e-12, 0.0, 0.0], start=plain.phases[0])
    assert plain.width_ui == pytest.approx(1.0, abs=1e-9)
    assert (plain.width_ui - late.width_ui) * UI == pytest.approx(5e-12, abs=1e-15)
    assert (late.opening_ui[0] - plain.opening_ui[0]) * UI == pytest.approx(5e-12, abs=1e-15)
    assert late.opening_ui[1] == pytest.approx(plain.opening_ui[1], abs=1e-9)


# statistical

def test_two_cursor_height_with_noise_has_its_closed_form():
    main, post, low, sigma = 0.1, 0.02, -0.05, 1e-3
    terms = symmetric(step_from_pulse([main, post]), low=low)
    eye = eyes.statistical_eye(terms, sigma, 0.0, ber=1e-12)
    ones = low + main + np.array([0.0, post])
    zeros = low + np.array([0.0, post])
    bottom, top = contour(ones, zeros, sigma)
    assert eye.height == pytest.approx(top - bottom, abs=1e-4)
    assert eye.level == pytest.approx(0.5 * (top + bottom), abs=1e-4)

    # the dominant terms alone: a quarter of the bits at Q(x) = 4e-12
    assert top - bottom == pytest.approx(main - post - 2 * sigma * norm.isf(4e-12), abs=2e-6)
    assert np.allclose(eye.one.sum(axis=1), 1.0, atol=1e-9)
    assert np.allclose(eye.zero.sum(axis=1), 1.0, atol=1e-9)


def test_tail_convolution_agrees_with_enumeration():
    post = [0.03, -0.012, 0.008, 0.004, -0.002, 0.001]
    terms = symmetric(step_from_pulse([0.1] + post))
    enumerated = eyes.statistical_eye(terms, 1e-3, 0.0, cursors=8, precursors=0)
    convolved = eyes.statistical_eye(terms, 1e-3, 0.0, cursors=2, precursors=0)
    assert convolved.height == pytest.approx(enumerated.height, abs=2e-5)
    patterns = np.array(list(itertools.product((0, 1), repeat=6)))
    ones = -0.05 + 0.1 + patterns @ post
    zeros = ones - 0.1
    bottom, top = contour(ones, zeros, 1e-3)
    assert enumerated.height == pytest.approx(top - bottom, abs=1e-4)


def test_unequal_edges_and_phases_match_the_gaussian_mixture():
    terms = unequal_terms()
    sigma = 2e-3
    eye = eyes.statistical_eye(terms, sigma, 0.0, cursors=8, precursors=3)
    m = eye.phases[eye.best]
    ones, zeros = [], []
    for p in range(4):
        one, zero = direct_levels(terms, p, m, older=5, newer=3)
        ones.append(one)
        zeros.append(zero)
    ones, zeros = np.concatenate(ones), np.concatenate(zeros)
    bottom, top = contour(ones, zeros, sigma)
    assert eye.height == pytest.approx(top - bottom, abs=1e-4)
    for level in (bottom - 2 * sigma, bottom, top, top + 2 * sigma):
        column = int(np.argmin(np.abs(eye.levels - level)))
        expected = log_error_rate(ones, zeros, eye.levels[column], sigma) / np.log(10)
        assert eye.log10_error[eye.best, column] == pytest.approx(expected, abs=0.02)


def test_chain_matches_enumeration():
    rng = np.random.default_rng(7)
    values = rng.normal(0.0, 2e-3, (5, 3))
    older = values.copy()
    older[:, 1] = 0.0
    newer = values.copy()
    newer[:, 0] = 0.0
    step = 2 * np.pi / 0.05
    omega = step * np.arange(40)
    for chain, own in ((older, 0), (newer, 1)):
        expected = np.zeros((2, omega.size), dtype=complex)
        for bits in itertools.product((0, 1), repeat=chain.shape[0] + 1):
            # bits[j] is the state a step leaves, bits[j - 1] the state before it
            total = 0.0
            for j, (alpha, beta, gamma) in enumerate(chain):
                left, entered = bits[j + 1], bits[j]
                total += alpha * left + beta * entered + gamma * left * entered
            expected[bits[-1]] += np.exp(-1j * omega * total) / 2 ** chain.shape[0]
        zero, one, shift = eyes._chain(np.ascontiguousarray(chain), omega.size, step)
        assert shift == 0.0
        assert np.max(np.abs(zero - expected[0])) < 1e-12
        assert np.max(np.abs(one - expected[1])) < 1e-12

    # negligible steps leave only their mean
    tiny = np.array([[4e-7, 0.0, -8e-7], [0.0, 6e-7, 2e-7]])
    zero, one, shift = eyes._chain(tiny, omega.size, step)
    assert shift == pytest.approx(0.5 * 4e-7 - 0.25 * 8e-7 + 0.5 * 6e-7 + 0.25 * 2e-7, abs=1e-15)
    assert np.allclose(zero, 1.0) and np.allclose(one, 1.0)


def test_unequal_edges_with_long_tails_need_no_enumeration():
    t = np.arange(8 * PHASES) / PHASES

    def edge(tau):
        shape = np.where(t > 1, 1 - np.exp(-np.maximum(t - 1, 0) / tau), 0.0)
        return shape / shape[-1]

    terms = EyeTerms(-0.2, 0.4, np.stack([0.4 * edge(0.5)] * 4), np.stack([-0.4 * edge(0.8)] * 4))
    exact = eyes.statistical_eye(terms, 1e-3, 0.0, cursors=10, precursors=1)
    for cursors, precursors in ((1, 0), (2, 1), (3, 1)):
        chained = eyes.statistical_eye(terms, 1e-3, 0.0, cursors=cursors, precursors=precursors,
                                       start=exact.phases[0])
        assert chained.height == pytest.approx(exact.height, abs=2e-5)
        assert chained.best == exact.best
        mean = lambda eye: (eye.one[eye.best] * eye.cells).sum()  # noqa: E731
        assert mean(chained) == pytest.approx(mean(exact), abs=1e-9)


def test_slow_precursors_need_no_enumeration():
    rise = knotted([(0.2, 0), (1.2, 0.1), (2.2, 0.3), (3.0, 0.9), (3.6, 1.05), (4.4, 1)], 0.4)
    fall = -knotted([(0.3, 0), (1.4, 0.15), (2.5, 0.35), (3.2, 0.95), (3.8, 1.02), (4.6, 1)], 0.4)
    terms = EyeTerms(-0.2, 0.4, np.stack([rise] * 4), np.stack([fall] * 4))
    exact = eyes.statistical_eye(terms, 1e-3, 0.0, cursors=10, precursors=5)
    chained = eyes.statistical_eye(terms, 1e-3, 0.0, cursors=1, precursors=0, start=exact.phases[0])
    assert chained.height == pytest.approx(exact.height, abs=2e-5)
    assert exact.height < 0.35


def test_unequal_crosstalk_matches_the_direct_sum():
    victim = step_from_pulse([0.1, 0.02])
    rise, fall = bump([0.006, 0.003]), -bump([0.002, 0.005, 0.001])
    terms = symmetric(victim, aggressors={"a1": Aggressor(rise, fall, 0.0)})
    eye = eyes.statistical_eye(terms, 1e-3, 0.0, cursors=4, precursors=1)
    m = eye.phases[eye.best]

    # every pattern of the aggressor bits that reach the sampled instant
    crosstalk = []
    for bits in itertools.product((0, 1), repeat=6):
        total = 0.0
        for i in range(1, 6):
            if bits[i] != bits[i - 1]:
                index = m + PHASES * (5 - i) - 2 * PHASES
                response = rise if bits[i] else fall
                total += response[index] if 0 <= index < response.size else 0.0
        crosstalk.append(total)
    ones = (-0.05 + 0.1 + np.add.outer([0.0, 0.02], crosstalk)).ravel()
    zeros = ones - 0.1
    bottom, top = contour(ones, zeros, 1e-3)
    assert eye.height == pytest.approx(top - bottom, abs=1e-4)
    column = int(np.argmin(np.abs(eye.levels - (bottom - 1e-3))))
    expected = log_error_rate(ones, zeros, eye.levels[column], 1e-3) / np.log(10)
    assert eye.log10_error[eye.best, column] == pytest.approx(expected, abs=0.02)


def linear_edge_width(sigma, opening, closing, ber=1e-12):
    """Width in grid steps of the bathtub of linear edges under Gaussian jitter, each edge
    given as (position, share of the bits)."""
    def gap(t):
        left = sum(share * norm.sf((t - a) / sigma) for a, share in opening)
        right = sum(share * norm.sf((b - t) / sigma) for b, share in closing)
        return np.log(0.5 * (left + right)) - np.log(ber)

    middle = 0.5 * (opening[0][0] + closing[0][0])
    return brentq(gap, middle, closing[0][0] + 20 * sigma) - brentq(gap, opening[0][0] - 20 * sigma, middle)


def test_jitter_width_on_a_linear_edge():
    jitter = 1.5e-12
    rise = ramp(200.5)
    terms = EyeTerms(-0.20005, 0.4, np.stack([rise] * 4), np.stack([-rise] * 4))
    eye = eyes.statistical_eye(terms, 5e-4, jitter)
    a, b = 200.5 + 32, 200.5 + 96
    sigma = jitter / DT
    expected = linear_edge_width(sigma, [(a, 1.0)], [(b, 1.0)]) / PHASES
    assert eye.width_ui == pytest.approx(expected, abs=0.005)
    assert eye.level == pytest.approx(-0.00005, abs=1e-9)

    # the bathtub itself, at phases inside the edges
    for w in (4, 10, 54, 60):
        t = eye.phases[w]
        rate = 0.5 * (norm.sf((t - a) / sigma) + norm.sf((b - t) / sigma))
        assert eye.bathtub[w] == pytest.approx(np.log10(rate), abs=0.05)


def test_phase_offset_narrows_the_statistical_width():
    jitter = 1e-12
    rise = ramp(200.5)
    terms = EyeTerms(-0.20005, 0.4, np.stack([rise] * 4), np.stack([-rise] * 4))
    plain = eyes.statistical_eye(terms, 5e-4, jitter)
    late = eyes.statistical_eye(terms, 5e-4, jitter, offsets_s=[0.0, 5e-12, 0.0, 0.0],
                                start=plain.phases[0])
    assert (plain.width_ui - late.width_ui) * UI == pytest.approx(5e-12, abs=0.5e-12)
    assert late.opening_ui[0] > plain.opening_ui[0] + 4e-12 / UI

    # a quarter of the bits open late and a quarter close late, to within half a grid step
    a, b, shift, sigma = 200.5 + 32, 200.5 + 96, 5e-12 / DT, jitter / DT
    expected = linear_edge_width(sigma, [(a, 0.75), (a + shift, 0.25)], [(b, 0.75), (b + shift, 0.25)])
    assert late.width_ui * PHASES == pytest.approx(expected, abs=0.5)
    assert late.opening_ui[1] == pytest.approx(plain.opening_ui[1], abs=0.2e-12 / UI)

    # an earlier phase instead opens its own bits early and closes the bits before it early
    early = eyes.statistical_eye(terms, 5e-4, jitter, offsets_s=[0.0, -5e-12, 0.0, 0.0],
                                 start=plain.phases[0])
    assert early.opening_ui[1] < plain.opening_ui[1] - 4e-12 / UI


def test_aggressor_spreads_the_statistical_eye():
    victim = step_from_pulse([0.1, 0.02])
    crosstalk = bump([0.006])
    quiet = eyes.statistical_eye(symmetric(victim), 1e-3, 0.0)
    loud = eyes.statistical_eye(symmetric(victim, aggressors={"a1": Aggressor(crosstalk, -crosstalk, 0.0)}),
                                1e-3, 0.0)

    # the aggressor's bits give +6 and -6 mV cursors: 0, +6, -6 or 0 mV
    spread = np.array([0.0, 0.006, -0.006, 0.0])
    ones = (-0.05 + 0.1 + np.add.outer([0.0, 0.02], spread)).ravel()
    zeros = ones - 0.1
    bottom, top = contour(ones, zeros, 1e-3)
    assert loud.height == pytest.approx(top - bottom, abs=1e-4)
    assert 0.0112 < quiet.height - loud.height < 0.012


# inputs

def good_terms():
    return symmetric(step_from_pulse([0.1, 0.02, -0.01, 0.005]))


def test_phase_count_other_than_four_fails():
    terms = good_terms()
    terms.rise, terms.fall = terms.rise[:3], terms.fall[:3]
    with pytest.raises(EyeError, match="mux phases"):
        eyes.worst_case_eye(terms)


def test_wrong_shapes_fail():
    terms = good_terms()
    terms.rise = terms.rise[0]
    with pytest.raises(EyeError, match="dimensions"):
        eyes.worst_case_eye(terms)
    terms = good_terms()
    terms.fall = terms.fall[:, :-5]
    with pytest.raises(EyeError, match="differ in shape"):
        eyes.worst_case_eye(terms)
    terms = good_terms()
    terms.rise, terms.fall = terms.rise[:, :100], terms.fall[:, :100]
    with pytest.raises(EyeError, match="shorter"):
        eyes.worst_case_eye(terms)


def test_unsettled_responses_fail():
    terms = good_terms()
    terms.rise[1, -10:] += 0.01
    with pytest.raises(EyeError, match="rise of phase 1 does not settle"):
        eyes.worst_case_eye(terms)
    terms = good_terms()
    terms.fall[3, -1] += 1e-5
    with pytest.raises(EyeError, match="fall of phase 3 and the swing leave"):
        eyes.worst_case_eye(terms)
    crosstalk = bump([0.006])
    crosstalk[-PHASES:] = 1e-4
    aggressor = Aggressor(crosstalk, -0.5 * crosstalk, 0.0)
    terms = symmetric(step_from_pulse([0.1, 0.02]), aggressors={"a1": aggressor})
    with pytest.raises(EyeError, match="aggressor a1 leave"):
        eyes.worst_case_eye(terms)
    terms = good_terms()
    terms.fall = -terms.fall
    with pytest.raises(EyeError, match="fall of phase 0 does not settle"):
        eyes.statistical_eye(terms, 1e-3, 0.0)
    crosstalk = step_from_pulse([0.006], delay_ui=2, length_ui=6)
    terms = symmetric(step_from_pulse([0.1, 0.02]), aggressors={"a1": Aggressor(crosstalk, -crosstalk, 0.0)})
    with pytest.raises(EyeError, match="aggressor a1 does not settle"):
        eyes.worst_case_eye(terms)


def test_a_tiny_swing_is_judged_against_its_edges():
    # main and post slices nearly cancel: the step ends at 10 uV after a 100 mV pulse, and the
    # victim's residue of 0.9 mV and the aggressor's of 0.4 mV are under 1% of their peaks but
    # 90 and 40 swings
    length = 8 * PHASES
    edge = np.zeros(length)
    edge[2 * PHASES:3 * PHASES] = 0.1
    edge[3 * PHASES:] = 1e-5
    wobble = np.sin(np.linspace(0.0, np.pi, PHASES))
    edge[-PHASES:] += 0.9e-3 * wobble
    crosstalk = bump([0.05], length_ui=8)
    crosstalk[-PHASES:] = 0.4e-3 * wobble
    terms = EyeTerms(-0.05, 1e-5, np.stack([edge] * 4), np.stack([-edge] * 4),
                     {"a1": Aggressor(crosstalk, -crosstalk, 0.0)})
    eyes.checked(terms)
    # twice those residues are too much against the peaks as well
    terms.rise = terms.rise + np.concatenate((np.zeros(length - PHASES), 0.9e-3 * wobble))
    with pytest.raises(EyeError, match="rise of phase 0 does not settle"):
        eyes.checked(terms)
    terms = EyeTerms(-0.05, 1e-5, np.stack([edge] * 4), np.stack([-edge] * 4),
                     {"a1": Aggressor(2 * crosstalk - bump([0.05], length_ui=8), -crosstalk, 0.0)})
    with pytest.raises(EyeError, match="aggressor a1 does not settle"):
        eyes.checked(terms)


def test_non_finite_values_fail():
    terms = good_terms()
    terms.rise[2, 300] = np.nan
    with pytest.raises(EyeError, match="not finite"):
        eyes.worst_case_eye(terms)
    terms = good_terms()
    terms.low = np.inf
    with pytest.raises(EyeError, match="low is not finite"):
        eyes.worst_case_eye(terms)
    with pytest.raises(EyeError, match="not finite"):
        eyes.statistical_eye(good_terms(), 1e-3, 0.0, offsets_s=[0.0, np.nan, 0.0, 0.0])


def test_missing_or_garbled_terms_fail():
    with pytest.raises(EyeError):
        eyes.worst_case_eye(None)
    terms = good_terms()
    terms.fall = None
    with pytest.raises(EyeError):
        eyes.worst_case_eye(terms)
    terms = good_terms()
    terms.rise = "rise"
    with pytest.raises(EyeError, match="not a numeric array"):
        eyes.worst_case_eye(terms)
    crosstalk = bump([0.006])
    terms = symmetric(step_from_pulse([0.1]), aggressors={"a1": Aggressor(crosstalk, None, 0.0)})
    with pytest.raises(EyeError, match="aggressor a1"):
        eyes.worst_case_eye(terms)
    terms = symmetric(step_from_pulse([0.1]), aggressors={"a1": (crosstalk, -crosstalk)})
    with pytest.raises(EyeError, match="not an Aggressor"):
        eyes.worst_case_eye(terms)
    terms = symmetric(step_from_pulse([0.1]), aggressors={"a1": Aggressor(crosstalk, -crosstalk, "late")})
    with pytest.raises(EyeError, match="delay"):
        eyes.worst_case_eye(terms)


def test_noise_jitter_offsets_and_rate_are_checked():
    terms = good_terms()
    for noise in (0.0, -1e-3, np.nan):
        with pytest.raises(EyeError, match="noise"):
            eyes.statistical_eye(terms, noise, 0.0)
    with pytest.raises(EyeError, match="too small"):
        eyes.statistical_eye(terms, 1e-6, 0.0)
    with pytest.raises(EyeError, match="jitter"):
        eyes.statistical_eye(terms, 1e-3, -1e-12)
    with pytest.raises(EyeError, match="phase offsets"):
        eyes.statistical_eye(terms, 1e-3, 0.0, offsets_s=[0.0, 1e-12, 0.0])
    with pytest.raises(EyeError, match="error rate"):
        eyes.statistical_eye(terms, 1e-3, 0.0, ber=0.0)
    with pytest.raises(EyeError, match="swing"):
        eyes.worst_case_eye(EyeTerms(-0.05, 0.0, terms.rise, terms.fall))
    with pytest.raises(EyeError, match="cursors"):
        eyes.worst_case_eye(terms, cursors=20)
