"""Worst-case and statistical eyes of the four-phase transmitter from its edge responses."""

from dataclasses import dataclass, field
from math import cos, sin

import numpy as np
from numba import njit
from scipy import fft
from scipy.special import ndtr

from mimet.sources import UI

PHASES = 64
DT = UI / PHASES

MUX_PHASES = 4
CURSORS = 12
PRECURSORS = 1
MAX_CURSORS = 14
VOLTAGE_STEP = 1e-4
CELLS_PER_SIGMA = 4
MAX_CELLS = 1 << 17
SETTLE_TOLERANCE = 0.01
FINAL_TOLERANCE = 1e-5
MAX_JITTER = 0.1 * UI

# the voltage grid reaches this many noise sigmas past the extreme levels, the spectrum
# this many in frequency, and the jitter kernel this many in time
GRID_SIGMAS = 12.0
SPECTRUM_SIGMAS = 9.0
JITTER_SIGMAS = 9.0

# tail contributions below 1% of a cell are folded into a fixed shift by their mean; the
# variance that this drops is far below the noise's
NEGLIGIBLE_V = 1e-6
TIE_V = 1e-9
LOG_FLOOR = 1e-300

# phasors advanced by rotation are restarted from an exact value this often, which keeps
# their rounding error near 1e-14
RESYNC = 64


class EyeError(ValueError):
    pass


@dataclass
class Aggressor:
    """Crosstalk at the victim's sampler of one aggressor edge, from the aggressor bit's slot."""
    rise: np.ndarray
    fall: np.ndarray
    delay_ui: float


@dataclass
class EyeTerms:
    """Victim edge responses of each mux phase, (4, n) on the DT grid from the bit's slot.

    A long run of zeros sits at `low`; a rising response settles to +swing and a falling one
    to -swing.
    """
    low: float
    swing: float
    rise: np.ndarray
    fall: np.ndarray
    aggressors: dict = field(default_factory=dict)


@dataclass
class WorstCaseEye:
    """Levels and heights in volts; phases are grid indices from the sampled bit's slot."""
    height: float
    width_ui: float
    opening_ui: tuple
    best: int
    phases: np.ndarray
    one: np.ndarray
    zero: np.ndarray
    one_by_phase: np.ndarray
    zero_by_phase: np.ndarray


@dataclass
class StatisticalEye:
    """Error rates against sampling phase (rows) and decision level (columns).

    `levels` are the decision levels, each between two cells of `cells`, the centres of the
    voltage grid that carries `one` and `zero`, the probabilities of the received 1 and 0 after
    the jitter.
    """
    height: float
    width_ui: float
    opening_ui: tuple
    best: int
    level: float
    ber: float
    phases: np.ndarray
    levels: np.ndarray
    log10_error: np.ndarray
    bathtub: np.ndarray
    heights: np.ndarray
    cells: np.ndarray
    one: np.ndarray
    zero: np.ndarray


# input checks

def _array(name, value, ndim):
    try:
        array = np.array(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise EyeError(f"{name} is not a numeric array") from error
    if array.ndim != ndim:
        raise EyeError(f"{name} has {array.ndim} dimensions, not {ndim}")
    if not np.all(np.isfinite(array)):
        raise EyeError(f"{name} holds a value that is not finite")
    return array


def _scalar(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise EyeError(f"{name} is not a number") from error
    if not np.isfinite(number):
        raise EyeError(f"{name} is not finite")
    return number


def _check_settled(name, response, final, scale):
    # judged against the larger of the swing and the response's own peak: a post code at
    # which the main and post slices nearly cancel has a tiny swing but edges and crosstalk
    # as large as any other code's, and their truncation costs the same
    scale = max(scale, float(np.max(np.abs(response))))
    spread = np.max(np.abs(response[-PHASES:] - final))
    if spread > SETTLE_TOLERANCE * scale:
        raise EyeError(f"{name} does not settle: its last UI lies {spread * 1e3:.3g} mV from "
                       f"{final * 1e3:.4g} mV")


def _check_ends(name, residue, scale):
    # every older bit adds the residue, so a few hundred of them would add a visible drift
    if abs(residue) > FINAL_TOLERANCE * scale:
        raise EyeError(f"{name} leave {residue * 1e3:.3g} mV at their ends, and a long stream "
                       f"would drift by that much a bit")


def checked(terms):
    """The terms as float arrays, or EyeError."""
    if not isinstance(terms, EyeTerms):
        raise EyeError("terms must be EyeTerms")
    low = _scalar("low", terms.low)
    swing = _scalar("swing", terms.swing)
    if not swing > 0:
        raise EyeError(f"swing {swing:.4g} V is not positive")
    rise = _array("rise", terms.rise, 2)
    fall = _array("fall", terms.fall, 2)
    if rise.shape[0] != MUX_PHASES or fall.shape[0] != MUX_PHASES:
        raise EyeError(f"{rise.shape[0]} rising and {fall.shape[0]} falling responses, "
                       f"not one of each for {MUX_PHASES} mux phases")
    if rise.shape != fall.shape:
        raise EyeError(f"rise {rise.shape} and fall {fall.shape} differ in shape")
    if rise.shape[1] < 2 * PHASES:
        raise EyeError(f"responses of {rise.shape[1]} points are shorter than 2 UI")
    for p in range(MUX_PHASES):
        _check_settled(f"rise of phase {p}", rise[p], swing, swing)
        _check_settled(f"fall of phase {p}", fall[p], -swing, swing)
        _check_ends(f"the rise of phase {p} less the swing", rise[p, -1] - swing, swing)
        _check_ends(f"the fall of phase {p} and the swing", fall[p, -1] + swing, swing)

    if not isinstance(terms.aggressors, dict):
        raise EyeError("aggressors must be a dict of Aggressor")
    aggressors = {}
    for name, aggressor in terms.aggressors.items():
        if not isinstance(aggressor, Aggressor):
            raise EyeError(f"aggressor {name} is not an Aggressor")
        a_rise = _array(f"rise of aggressor {name}", aggressor.rise, 1)
        a_fall = _array(f"fall of aggressor {name}", aggressor.fall, 1)
        if a_rise.shape != a_fall.shape or a_rise.size < 2 * PHASES:
            raise EyeError(f"aggressor {name}: rise and fall must be of one length, at least 2 UI")
        _check_settled(f"rise of aggressor {name}", a_rise, 0.0, swing)
        _check_settled(f"fall of aggressor {name}", a_fall, 0.0, swing)
        _check_ends(f"the rise and fall of aggressor {name}", a_rise[-1] + a_fall[-1], swing)
        delay = _scalar(f"delay of aggressor {name}", aggressor.delay_ui)
        aggressors[name] = Aggressor(a_rise, a_fall, delay)
    return EyeTerms(low, swing, rise, fall, aggressors)


def _offsets(offsets_s):
    if offsets_s is None:
        return np.zeros(MUX_PHASES)
    offsets = _array("offsets", offsets_s, 1)
    if offsets.size != MUX_PHASES:
        raise EyeError(f"{offsets.size} phase offsets, not {MUX_PHASES}")
    if np.max(np.abs(offsets)) >= UI:
        raise EyeError("a phase offset of a UI or more")
    return offsets


def _window(cursors, precursors):
    if not 1 <= int(cursors) <= MAX_CURSORS or int(cursors) != cursors:
        raise EyeError(f"cursors {cursors} outside 1 to {MAX_CURSORS}")
    if not 0 <= int(precursors) < cursors or int(precursors) != precursors:
        raise EyeError(f"precursors {precursors} outside 0 to {cursors - 1}")
    return int(cursors), int(precursors)


# pulses

def _shifted(response, points, length):
    """The response `points` grid steps later, zero before its start and held past its end."""
    grid = np.arange(length) - points
    return np.interp(grid, np.arange(response.size), response, left=0.0, right=response[-1])


def victim_pulses(rise, fall, offsets):
    """Pulse of a lone 1 launched by each phase, and the pair term of two successive 1s.

    A bit n contributes b_n·h + b_n·b_(n-1)·g, with h = R_p(t) + F_(p+1)(t − UI) and
    g = −(R_p + F_p), which is exactly the sum of its rising and falling edges.
    """
    length = rise.shape[1] + PHASES
    shift = offsets / DT
    r = np.stack([_shifted(rise[p], shift[p], length) for p in range(MUX_PHASES)])
    f = np.stack([_shifted(fall[p], shift[p], length) for p in range(MUX_PHASES)])
    h = r.copy()
    h[:, PHASES:] += np.roll(f, -1, axis=0)[:, :-PHASES]
    return h, -(r + f)


def aggressor_pulses(aggressor):
    # a whole UI of delay only renames the aggressor's independent bits
    points = (aggressor.delay_ui % 1.0) * PHASES
    length = aggressor.rise.size + 2 * PHASES
    r = _shifted(aggressor.rise, points, length)
    f = _shifted(aggressor.fall, points, length)
    h = r.copy()
    h[PHASES:] += f[:-PHASES]
    return h, -(r + f)


def default_start(h):
    """First phase of the one-UI window centred between the half-peak crossings of the mean pulse."""
    pulse = h.mean(axis=0)
    above = np.flatnonzero(pulse >= 0.5 * pulse.max())
    return int(np.floor((above[0] + above[-1] + 1) / 2)) - PHASES // 2


def _cursor_table(pulse, phases, ks):
    index = phases[:, None] + PHASES * ks[None, :]
    inside = (index >= 0) & (index < pulse.size)
    return np.where(inside, pulse[np.clip(index, 0, pulse.size - 1)], 0.0)


def _victim_tables(h, g, phases, span):
    """Cursors (4 phases, sampling phases, k) of bit n−k when bit n is launched by phase p."""
    k_low = min(-int(np.ceil((phases.max() + 1) / PHASES)), -span)
    k_high = max(int((h.shape[1] - phases.min()) // PHASES) + 1, span)
    ks = np.arange(k_low, k_high + 1)
    shape = (MUX_PHASES, phases.size, ks.size)
    h_table, g_table = np.zeros(shape), np.zeros(shape)
    for p in range(MUX_PHASES):
        for q in range(MUX_PHASES):
            columns = (p - ks) % MUX_PHASES == q
            h_table[p][:, columns] = _cursor_table(h[q], phases, ks[columns])
            g_table[p][:, columns] = _cursor_table(g[q], phases, ks[columns])
    return ks, h_table, g_table


def _aggressor_tables(pulses, phases):
    tables = []
    for h, g in pulses:
        k_low = -int(np.ceil((phases.max() + 1) / PHASES))
        ks = np.arange(k_low, int((h.size - phases.min()) // PHASES) + 2)
        tables.append((_cursor_table(h, phases, ks), _cursor_table(g, phases, ks)))
    return tables


@dataclass
class _Split:
    """Levels of the enumerated bits and the chains of the rest.

    A chain holds (alpha, beta, gamma) for each bit it passes, in the order it is walked: older
    (4, sampling phases, n, 3) runs from the oldest bit to the pair term of the oldest enumerated
    bit, newer from the newest bit to the one after the newest enumerated bit, and each
    aggressor's (sampling phases, n, 3) from its oldest bit to its newest.
    """
    one_levels: np.ndarray
    zero_levels: np.ndarray
    one_ends: np.ndarray
    zero_ends: np.ndarray
    older: np.ndarray
    newer: np.ndarray
    aggressors: list


def _chain_table(alpha, beta, gamma):
    return np.stack(np.broadcast_arrays(alpha, beta, gamma), axis=-1)


def _split(terms, phases, offsets, cursors, precursors):
    """Enumerated levels and the tail's chains at each mux phase and sampling phase."""
    h, g = victim_pulses(terms.rise, terms.fall, offsets)
    ks, h_table, g_table = _victim_tables(h, g, phases, cursors)
    oldest = cursors - 1 - precursors
    enumerated = (ks >= -precursors) & (ks <= oldest)
    paired = (ks >= -precursors) & (ks < oldest)

    # all patterns of the enumerated bits, newest first
    codes = np.arange(1 << cursors)
    patterns = ((codes[:, None] >> np.arange(cursors)[None, :]) & 1).astype(float)
    pairs = patterns[:, :-1] * patterns[:, 1:]
    levels = np.einsum("bk,pmk->bpm", patterns, h_table[:, :, enumerated])
    if cursors > 1:
        levels += np.einsum("bk,pmk->bpm", pairs, g_table[:, :, paired])
    levels += terms.low
    main = patterns[:, precursors] > 0
    ends = 2 * patterns[:, -1].astype(int) + patterns[:, 0].astype(int)

    # a bit's own term goes with the state it leaves (alpha) on the older side and with the
    # state it is summed over (beta) on the newer side
    older = np.flatnonzero(ks > oldest)[::-1]
    zero = np.zeros((MUX_PHASES, phases.size, 1))
    older = _chain_table(np.concatenate((h_table[:, :, older], zero), axis=2), 0.0,
                         np.concatenate((g_table[:, :, older], g_table[:, :, ks == oldest]), axis=2))
    newer = np.flatnonzero(ks < -precursors)
    newer = _chain_table(0.0, h_table[:, :, newer], g_table[:, :, newer])

    aggressors = []
    for h_table, g_table in _aggressor_tables([aggressor_pulses(a) for a in terms.aggressors.values()],
                                              phases):
        aggressors.append(_chain_table(h_table[:, ::-1], 0.0, g_table[:, ::-1]))
    return _Split(levels[main], levels[~main], ends[main], ends[~main], older, newer, aggressors)


def _bounds(chain):
    return np.minimum(chain, 0.0).sum(axis=(-2, -1)), np.maximum(chain, 0.0).sum(axis=(-2, -1))


def _tail_bounds(split):
    """Peak-distortion bounds (4, sampling phases) on everything that is not enumerated."""
    low, high = _bounds(split.older)
    for chain in [split.newer] + split.aggressors:
        chain_low, chain_high = _bounds(chain)
        low, high = low + chain_low, high + chain_high
    return low, high


# crossings

def _runs(mask):
    edges = np.diff(np.concatenate(([0], mask.astype(int), [0])))
    return list(zip(np.flatnonzero(edges == 1), np.flatnonzero(edges == -1) - 1))


def _run_around(mask, index):
    for first, last in _runs(mask):
        if first <= index <= last:
            return first, last
    return None


def _crossing(values, inside, outside, threshold):
    """Point between neighbouring indices where `values` crosses the threshold, linearly."""
    a, b = values[outside], values[inside]
    if a == b:
        return float(inside)
    return outside + (inside - outside) * (a - threshold) / (a - b)


def _open_span(values, threshold, index=None, above=True):
    """Extent (first, last) in grid units of the run where values pass the threshold, with
    crossings interpolated and a run that meets an end taken half a step past it. The run is
    the one through `index`, or the widest."""
    mask = values > threshold if above else values <= threshold
    if index is None:
        runs = _runs(mask)
        run = max(runs, key=lambda r: r[1] - r[0]) if runs else None
    else:
        run = _run_around(mask, index)
    if run is None:
        return None
    first, last = run
    left = first - 0.5 if first == 0 else _crossing(values, first, first - 1, threshold)
    right = last + 0.5 if last == values.size - 1 else _crossing(values, last, last + 1, threshold)
    return left, right


def _opening(span):
    """Width and the (left, right) edges in UI from the window's first phase."""
    if span is None:
        return 0.0, (np.nan, np.nan)
    return float((span[1] - span[0]) / PHASES), (span[0] / PHASES, span[1] / PHASES)


def _best(heights):
    top = np.flatnonzero(heights >= heights.max() - TIE_V)
    run = _run_around(np.isin(np.arange(heights.size), top), top[0])
    return int((run[0] + run[1]) // 2)


# worst case

def worst_case_eye(terms, cursors=CURSORS, precursors=PRECURSORS, offsets_s=None, start=None):
    """Peak-distortion eye: the lowest 1 and highest 0 at each sampling phase of one UI.

    The `cursors` bits around the sampled one (`precursors` of them later) are enumerated at
    every mux phase; everything else, both aggressors included, adds its peak-distortion bound.
    """
    terms = checked(terms)
    cursors, precursors = _window(cursors, precursors)
    offsets = _offsets(offsets_s)
    if start is None:
        start = default_start(victim_pulses(terms.rise, terms.fall, np.zeros(MUX_PHASES))[0])
    phases = int(start) + np.arange(PHASES)

    split = _split(terms, phases, offsets, cursors, precursors)
    low, high = _tail_bounds(split)
    one_by_phase = split.one_levels.min(axis=0) + low
    zero_by_phase = split.zero_levels.max(axis=0) + high
    one, zero = one_by_phase.min(axis=0), zero_by_phase.max(axis=0)

    heights = one - zero
    best = _best(heights)
    span = _open_span(heights, 0.0, best) if heights[best] > 0 else None
    width, opening = _opening(span)
    return WorstCaseEye(float(heights[best]), width, opening, best, phases, one, zero,
                        one_by_phase, zero_by_phase)


def worst_case_heights(terms, delays_ui, cursors=CURSORS, precursors=PRECURSORS, offsets_s=None,
                       start=None):
    """Worst-case eye height at its best phase for every combination of aggressor delays.

    Each aggressor takes each of `delays_ui` in turn, in place of its own delay. The result
    has one axis for each aggressor, in the order of `terms.aggressors`.
    """
    terms = checked(terms)
    cursors, precursors = _window(cursors, precursors)
    offsets = _offsets(offsets_s)
    delays = _array("delays", delays_ui, 1)
    if start is None:
        start = default_start(victim_pulses(terms.rise, terms.fall, np.zeros(MUX_PHASES))[0])
    phases = int(start) + np.arange(PHASES)

    # the victim's part is shared by every delay, and each aggressor's bound adds to it
    quiet = EyeTerms(terms.low, terms.swing, terms.rise, terms.fall, {})
    split = _split(quiet, phases, offsets, cursors, precursors)
    low, high = _tail_bounds(split)
    one = (split.one_levels.min(axis=0) + low).min(axis=0)
    gap = one - (split.zero_levels.max(axis=0) + high).max(axis=0)
    count = len(terms.aggressors)
    for axis, aggressor in enumerate(terms.aggressors.values()):
        closing = np.zeros((delays.size, PHASES))
        for j, delay in enumerate(delays):
            h, g = aggressor_pulses(Aggressor(aggressor.rise, aggressor.fall, delay))
            (h_table, g_table), = _aggressor_tables([(h, g)], phases)
            chain_low, chain_high = _bounds(_chain_table(h_table, 0.0, g_table))
            closing[j] = chain_low - chain_high
        shape = [1] * count + [PHASES]
        shape[axis] = delays.size
        gap = gap + closing.reshape(shape)
    return gap.max(axis=-1)


# statistical

@njit(cache=False, fastmath=True)
def _chain(chain, count, step):
    """Characteristic functions at frequencies k·step, k < count, of the sum over a chain of
    equiprobable, independent bits, given the state it ends on.

    Each step leaves state s from state s' with the term alpha·s + beta·s' + gamma·s·s' and
    probability 1/2 for s'; one of alpha and beta is always zero. Steps whose terms are all
    negligible only forget the state, and their mean is returned as a shift.
    """
    zero_re, zero_im = np.ones(count), np.zeros(count)
    one_re, one_im = np.ones(count), np.zeros(count)
    shift = 0.0
    forgotten = True
    for j in range(chain.shape[0]):
        alpha, beta, gamma = chain[j, 0], chain[j, 1], chain[j, 2]
        if abs(alpha) < NEGLIGIBLE_V and abs(beta) < NEGLIGIBLE_V and abs(gamma) < NEGLIGIBLE_V:
            shift += 0.5 * (alpha + beta) + 0.25 * gamma
            if not forgotten:
                for k in range(count):
                    zero_re[k] = one_re[k] = 0.5 * (zero_re[k] + one_re[k])
                    zero_im[k] = one_im[k] = 0.5 * (zero_im[k] + one_im[k])
                forgotten = True
            continue
        forgotten = False

        # phasors of the two terms that move, restarted from exact values now and then
        first = alpha if beta == 0.0 else beta
        second = gamma + beta
        turn_first_re, turn_first_im = cos(step * first), -sin(step * first)
        turn_second_re, turn_second_im = cos(step * second), -sin(step * second)
        for k0 in range(0, count, RESYNC):
            first_re, first_im = cos(k0 * step * first), -sin(k0 * step * first)
            second_re, second_im = cos(k0 * step * second), -sin(k0 * step * second)
            for k in range(k0, min(k0 + RESYNC, count)):
                a_re, a_im, b_re, b_im = zero_re[k], zero_im[k], one_re[k], one_im[k]
                if beta == 0.0:
                    sum_re = a_re + b_re * second_re - b_im * second_im
                    sum_im = a_im + b_re * second_im + b_im * second_re
                    zero_re[k] = 0.5 * (a_re + b_re)
                    zero_im[k] = 0.5 * (a_im + b_im)
                    one_re[k] = 0.5 * (first_re * sum_re - first_im * sum_im)
                    one_im[k] = 0.5 * (first_re * sum_im + first_im * sum_re)
                else:
                    zero_re[k] = 0.5 * (a_re + b_re * first_re - b_im * first_im)
                    zero_im[k] = 0.5 * (a_im + b_re * first_im + b_im * first_re)
                    one_re[k] = 0.5 * (a_re + b_re * second_re - b_im * second_im)
                    one_im[k] = 0.5 * (a_im + b_re * second_im + b_im * second_re)
                first_re, first_im = (first_re * turn_first_re - first_im * turn_first_im,
                                      first_re * turn_first_im + first_im * turn_first_re)
                second_re, second_im = (second_re * turn_second_re - second_im * turn_second_im,
                                        second_re * turn_second_im + second_im * turn_second_re)
    return zero_re + 1j * zero_im, one_re + 1j * one_im, shift


def _walk(chain, count, step):
    ends_zero, ends_one, shift = _chain(np.ascontiguousarray(chain), count, step)
    turn = np.exp(-1j * step * shift * np.arange(count))
    return ends_zero * turn, ends_one * turn


def _histograms(levels, groups, count, origin, size, resolution):
    """Atoms of weight 1/n on the grid, one row for each group, each atom split between its
    two nearest cells."""
    position = (levels - origin) / resolution
    cell = np.floor(position).astype(np.int64)
    fraction = position - cell
    index = groups * (size + 1) + cell
    weight = 1.0 / levels.size
    rows = (np.bincount(index, (1 - fraction) * weight, count * (size + 1))
            + np.bincount(index + 1, fraction * weight, count * (size + 1)))
    return rows[:count * (size + 1)].reshape(count, size + 1)[:, :size]


def _jitter_weights(jitter_s):
    if jitter_s == 0:
        return np.ones(1)
    sigma = jitter_s / DT
    reach = int(np.ceil(JITTER_SIGMAS * sigma + 0.5))
    edges = (np.arange(-reach, reach + 2) - 0.5) / sigma
    weights = np.diff(ndtr(edges))
    return weights / weights.sum()


def _log10(values):
    return np.log10(np.maximum(values, LOG_FLOOR))


def statistical_eye(terms, noise_v, jitter_s, offsets_s=None, ber=1e-12, cursors=CURSORS,
                    precursors=PRECURSORS, start=None):
    """Error rate against sampling phase and decision level with independent, equiprobable bits.

    The enumerated bits give equally likely levels. Every other victim and aggressor bit is
    convolved in as a two-valued contribution along its chain, then the Gaussian noise, and
    random jitter mixes the distributions of neighbouring sampling phases.
    """
    terms = checked(terms)
    cursors, precursors = _window(cursors, precursors)
    offsets = _offsets(offsets_s)
    noise = _scalar("noise", noise_v)
    jitter = _scalar("jitter", jitter_s)
    ber = _scalar("ber", ber)
    if not noise > 0:
        raise EyeError(f"noise {noise:.4g} V is not positive")
    if not 0 <= jitter <= MAX_JITTER:
        raise EyeError(f"jitter {jitter:.4g} s outside 0 to {MAX_JITTER:.4g} s")
    if not 0 < ber < 0.5:
        raise EyeError(f"error rate {ber:.4g} outside (0, 0.5)")

    if start is None:
        start = default_start(victim_pulses(terms.rise, terms.fall, np.zeros(MUX_PHASES))[0])
    weights = _jitter_weights(jitter)
    reach = weights.size // 2
    phases = int(start) - reach + np.arange(PHASES + 2 * reach)
    split = _split(terms, phases, offsets, cursors, precursors)

    # one grid length serves every distribution, so the tail spectra are shared; noise of
    # less than a few cells would ring, so such noise gets a finer grid
    resolution = min(VOLTAGE_STEP, noise / CELLS_PER_SIGMA)
    low, high = _tail_bounds(split)
    margin = GRID_SIGMAS * noise
    bottom = np.stack([(split.one_levels.min(axis=0) + low).min(axis=0),
                       (split.zero_levels.min(axis=0) + low).min(axis=0)]) - margin
    top = np.stack([(split.one_levels.max(axis=0) + high).max(axis=0),
                    (split.zero_levels.max(axis=0) + high).max(axis=0)]) + margin
    floor = np.floor(bottom.min() / resolution) * resolution
    offset = np.floor((bottom - floor) / resolution).astype(np.int64)
    size = fft.next_fast_len(int(np.ceil((top - bottom).max() / resolution)) + 2, real=True)
    if size > MAX_CELLS:
        raise EyeError(f"a voltage grid of {size} cells of {resolution * 1e6:.3g} uV; the noise of "
                       f"{noise * 1e3:.3g} mV is too small against a spread of "
                       f"{(top - bottom).max() * 1e3:.4g} mV")
    cells = int(offset.max()) + size
    step = 2 * np.pi / (size * resolution)
    count = min(size // 2 + 1, int(np.ceil(SPECTRUM_SIGMAS / (noise * step))) + 1)
    omega = step * np.arange(count)
    gaussian = np.exp(-0.5 * (noise * omega) ** 2)

    # the enumerated bits at either end pick the chains' conditional spectra
    ends = [np.unique(split.one_ends, return_inverse=True), np.unique(split.zero_ends, return_inverse=True)]
    one = np.zeros((phases.size, cells))
    zero = np.zeros((phases.size, cells))
    for m in range(phases.size):
        shared = gaussian.astype(complex)
        for chain in split.aggressors:
            shared *= 0.5 * sum(_walk(chain[m], count, step))
        walks = [(_walk(split.older[p, m], count, step), _walk(split.newer[p, m], count, step))
                 for p in range(MUX_PHASES)]
        for value, atoms, out in ((0, split.one_levels, one), (1, split.zero_levels, zero)):
            kinds, groups = ends[value]
            conditional = np.array([[older[kind >> 1] * newer[kind & 1] for kind in kinds]
                                    for older, newer in walks])
            rows = groups[:, None] + kinds.size * np.arange(MUX_PHASES)[None, :]
            origin = floor + offset[value, m] * resolution
            histograms = _histograms(atoms[:, :, m].ravel(), rows.ravel(), MUX_PHASES * kinds.size,
                                     origin, size, resolution)
            spectra = fft.rfft(histograms, axis=1)[:, :count].reshape(MUX_PHASES, kinds.size, count)
            spectrum = np.zeros(size // 2 + 1, dtype=complex)
            spectrum[:count] = shared * (spectra * conditional).sum(axis=(0, 1))
            out[m, offset[value, m]:offset[value, m] + size] = fft.irfft(spectrum, size)

    # random jitter mixes the distributions of neighbouring sampling phases
    one_jittered = np.zeros((PHASES, cells))
    zero_jittered = np.zeros((PHASES, cells))
    for k, weight in enumerate(weights):
        one_jittered += weight * one[k:k + PHASES]
        zero_jittered += weight * zero[k:k + PHASES]

    # error rate at a level between cells i and i+1
    below = np.cumsum(one_jittered, axis=1)
    above = np.cumsum(zero_jittered[:, ::-1], axis=1)[:, ::-1]
    above = np.concatenate((above[:, 1:], np.zeros((PHASES, 1))), axis=1)
    log_error = _log10(np.maximum(0.5 * (below + above), 0.0))
    levels = floor + (np.arange(cells) + 0.5) * resolution

    # height of each phase's open interval, and the phase and level at its best
    limit = np.log10(ber)
    heights = np.zeros(PHASES)
    centres = np.full(PHASES, -1.0)
    for m in range(PHASES):
        row = log_error[m]
        span = _open_span(row, limit, above=False)
        if span is not None:
            heights[m] = (span[1] - span[0]) * resolution
            centres[m] = 0.5 * (span[0] + span[1])
    if heights.max() > 0:
        best = _best(heights)
        level_index = int(np.rint(centres[best]))
    else:
        best = int(np.argmin(log_error.min(axis=1)))
        level_index = int(np.argmin(log_error[best]))
    bathtub = log_error[:, level_index]
    span = _open_span(bathtub, limit, best, above=False) if bathtub[best] <= limit else None
    width, opening = _opening(span)

    cell_centres = floor + np.arange(cells) * resolution
    return StatisticalEye(float(heights[best]), width, opening, best, float(levels[level_index]), ber,
                          phases[reach:reach + PHASES], levels, log_error, bathtub, heights,
                          cell_centres, one_jittered, zero_jittered)
