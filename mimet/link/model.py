"""Bit-by-bit superposition of measured edge responses, and its eye and error-rate estimate."""

import hashlib
import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from numba import njit

from mimet import measure, prbs
from mimet.link import eyes

PHASES = 64
UI = 62.5e-12
DT = UI / PHASES
POST_SLICES = 14
MAX_LAG_BITS = 48

# long run: one whole PRBS15 period on the victim after a lead-in longer than the
# channel's memory, aggressors on their own PRBS15 seeds as in the lane
LONG_ORDER = 15
LONG_LEAD_BITS = 320
LONG_TAIL_BITS = 64
AGGRESSOR_SEEDS = {"a1": 0x1D2B, "a2": 0x5A17}
DELAY_STEPS = 16

# stated random jitter, which ngspice's devices do not produce in a transient
JITTER_PS = 0.5

# the statistical eye's FFT loses error rates below about 1e-16 in its rounding, so a rate
# is given as at most that
RESOLVED_LOG10 = -16.0


class ModelError(RuntimeError):
    pass


@dataclass
class Terms:
    """Responses on a grid of UI/64, each from the start of its bit.

    Victim responses start at the bit's slot at the d pins (t_first_bit + n UI), one for
    each mux phase, and are kept at post codes 0 and 14; any other code is their linear
    blend. Aggressor responses start where the bench driver's PWL ramp starts. noise_v is
    the rms noise at the sampler, the driver's and the receiver's.
    """
    corner: str
    t_first_bit: float
    low: list
    swing: list
    rise: np.ndarray
    fall: np.ndarray
    crosstalk: dict
    victim_launch: float
    aggressor_launch: float
    far_delay: float = 0.0
    noise_v: float = 0.0

    def victim(self, post_k):
        if not 0 <= post_k <= POST_SLICES:
            raise ModelError(f"post code {post_k} outside 0 to {POST_SLICES}")
        weight = post_k / POST_SLICES
        blend = lambda pair: (1 - weight) * pair[0] + weight * pair[1]  # noqa: E731
        return blend(self.low), blend(self.swing), blend(self.rise), blend(self.fall)

    def to_json(self, path):
        data = {key: getattr(self, key) for key in ("corner", "t_first_bit", "low", "swing",
                                                     "victim_launch", "aggressor_launch",
                                                     "far_delay", "noise_v")}
        data["rise"] = np.asarray(self.rise).tolist()
        data["fall"] = np.asarray(self.fall).tolist()
        data["crosstalk"] = {name: [np.asarray(r).tolist() for r in pair]
                             for name, pair in self.crosstalk.items()}
        Path(path).write_text(json.dumps(data))

    @classmethod
    def from_json(cls, path):
        data = json.loads(Path(path).read_text())
        data["rise"] = np.array(data["rise"])
        data["fall"] = np.array(data["fall"])
        data["crosstalk"] = {name: tuple(np.array(r) for r in pair)
                             for name, pair in data["crosstalk"].items()}
        return cls(**data)


# superposition

@njit(cache=False)
def _superpose(out, bits, first, rise, fall):
    n = out.size
    phases, length = rise.shape
    settled = np.zeros(n + 1)
    for j in range(1, bits.size):
        change = bits[j] - bits[j - 1]
        if change == 0:
            continue
        start = first + PHASES * j
        if start >= n:
            break
        response = rise[j % phases] if change > 0 else fall[j % phases]
        low = max(0, -start)
        high = min(length, n - start)
        for i in range(low, high):
            out[start + i] += response[i]
        if start + length < n:
            settled[max(start + length, 0)] += response[length - 1]
    total = 0.0
    for m in range(n):
        total += settled[m]
        out[m] += total


def superpose(count, bits, offset, rise, fall):
    """Sum of edge responses on `count` grid points, bit 0's edge `offset` seconds after the
    grid's first point. Past its end, each response holds its last value.

    rise and fall are one response, or one for each mux phase (rows), bit j taking row
    j mod the number of rows.
    """
    bits = np.asarray(bits, dtype=np.int64)
    rise = np.atleast_2d(np.asarray(rise, dtype=float))
    fall = np.atleast_2d(np.asarray(fall, dtype=float))
    if bits.ndim != 1 or bits.size < 2 or np.any((bits != 0) & (bits != 1)):
        raise ModelError("bits must be a 1-D array of 0 and 1")
    if rise.shape != fall.shape or rise.ndim != 2 or rise.shape[1] < 2:
        raise ModelError("rise and fall must be arrays of one shape, a response a row")
    if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))):
        raise ModelError("an edge response holds a non-finite value")

    # a start between grid points shifts the responses by the fraction
    first = int(np.floor(offset / DT + 1e-9))
    fraction = offset / DT - first
    if fraction > 1e-9:
        grid = np.arange(rise.shape[1]) - fraction
        rise = np.stack([np.interp(grid, np.arange(row.size), row, left=0.0) for row in rise])
        fall = np.stack([np.interp(grid, np.arange(row.size), row, left=0.0) for row in fall])
    out = np.zeros(count)
    _superpose(out, bits, first, np.ascontiguousarray(rise), np.ascontiguousarray(fall))
    return out


def victim_wave(terms, post_k, bits, count):
    low, swing, rise, fall = terms.victim(post_k)
    return low + swing * bits[0] + superpose(count, bits, 0.0, rise, fall)


def crosstalk_wave(terms, streams, count):
    """streams: name -> (bits, PWL start time)."""
    total = np.zeros(count)
    for name, (bits, t_start) in streams.items():
        if name not in terms.crosstalk:
            raise ModelError(f"no crosstalk term for aggressor {name}")
        rise, fall = terms.crosstalk[name]
        total += superpose(count, bits, t_start - terms.t_first_bit, rise, fall)
    return total


def aggressor_start(terms, delay_ui, t_first_bit=None, earliest=UI):
    """PWL start time of the aggressors for a delay in UI.

    The delay is the time from a victim bit boundary to the next aggressor bit boundary,
    both taken where the differential voltage crosses zero at the lane's near-end pads.
    The start is placed in [earliest, earliest + UI).
    """
    if not 0 <= delay_ui < 1:
        raise ModelError(f"aggressor delay {delay_ui} UI outside [0, 1)")
    t0 = terms.t_first_bit if t_first_bit is None else t_first_bit
    t = t0 + terms.victim_launch - terms.aggressor_launch + delay_ui * UI
    return float(t - np.floor((t - earliest) / UI + 1e-9) * UI)


# eye

def grid_samples(wave, nbits):
    return np.asarray(wave[:nbits * PHASES]).reshape(nbits, PHASES)


def waveform(terms, wave):
    t = terms.t_first_bit + np.arange(wave.size) * DT
    return t, wave


def measured_eye(t, v, t0, bits, lead_in, count):
    """The lane's eye code: sample, align, eye."""
    nbits = int((t[-1] - t0) / UI) - 1
    samples = measure.sample(t, v, t0, UI, nbits, PHASES)
    lag, phase = measure.align(samples, bits, MAX_LAG_BITS)
    height, width, best = measure.eye(samples, bits, lag, lead_in, count)
    return height, width, lag, samples


# long run

@dataclass
class LongRun:
    bits: np.ndarray
    count: int
    victim: dict
    aggressors: dict
    nbits: int


def long_run(terms, order=LONG_ORDER):
    period = (1 << order) - 1
    nbits = LONG_LEAD_BITS + period + LONG_TAIL_BITS
    count = (nbits + 1) * PHASES
    bits = prbs.prbs(order, nbits)
    victim = {k: victim_wave(terms, k, bits, count) for k in (0, POST_SLICES)}
    aggressors = {name: prbs.prbs(15, nbits + 64, seed=seed) for name, seed in AGGRESSOR_SEEDS.items()}
    return LongRun(bits, count, victim, aggressors, nbits)


def long_crosstalk(terms, run, delays):
    """Crosstalk of both aggressors on their own PRBS15 seeds, each at its own delay."""
    streams = {}
    for name, bits in run.aggressors.items():
        # aggressors start about 8 UI ahead of the victim's first bit, so every checked bit has them
        t_start = aggressor_start(terms, delays[name], earliest=terms.t_first_bit - 8 * UI)
        streams[name] = (bits, t_start)
    return crosstalk_wave(terms, streams, run.count)


def blend(run, post_k):
    weight = post_k / POST_SLICES
    return (1 - weight) * run.victim[0] + weight * run.victim[POST_SLICES]


def eye_delay(terms, delay_ui):
    """An aggressor delay, read at the near-end pads, as the eyes take it: from the victim
    bit's slot at the d pins to the aggressor bit's PWL start, in UI."""
    return ((terms.victim_launch - terms.aggressor_launch) / UI + delay_ui) % 1.0


def eye_terms(terms, post_k, delays=None):
    low, swing, rise, fall = terms.victim(post_k)
    delays = delays or {}
    aggressors = {name: eyes.Aggressor(pair[0], pair[1], eye_delay(terms, delays.get(name, 0.0)))
                  for name, pair in terms.crosstalk.items()}
    return eyes.EyeTerms(low, swing, rise, fall, aggressors)


def pick(heights):
    """Post code whose worst delay pair gives the highest eye, and that pair; the first on ties.

    A code whose heights are NaN has no eye and is never picked."""
    heights = np.asarray(heights, dtype=float)
    worst = heights.reshape(heights.shape[0], -1).min(axis=1)
    if np.all(np.isnan(worst)):
        raise ModelError("no post code has an eye")
    post_k = int(np.argmax(np.where(np.isnan(worst), -np.inf, worst)))
    pair = np.unravel_index(int(np.argmin(heights[post_k])), heights.shape[1:])
    return post_k, tuple(int(j) for j in pair)


@dataclass
class Training:
    post_k: int
    delays_ui: dict
    heights_by_code: list
    heights_by_delay: list
    worst_case_mv: float
    worst_case_width_ui: float
    eye_height_mv: float
    eye_width_ui: float
    eye_height_1e12_mv: float
    eye_width_1e12_ui: float
    log10_ber: float
    bathtub: tuple
    lag: int


def train(terms, jitter_ps=JITTER_PS, order=LONG_ORDER):
    """Post code and each aggressor's delay on the worst-case eye, then the three eyes there."""
    delays = [j / DELAY_STEPS for j in range(DELAY_STEPS)]
    names = list(terms.crosstalk)
    grid = [eye_delay(terms, d) for d in delays]
    # a code whose far-end step is not positive, as a broken driver's can be, carries the data
    # inverted or not at all: it has no eye, and its heights stay NaN
    heights = np.full((POST_SLICES + 1,) + (DELAY_STEPS,) * len(names), np.nan)
    for k in range(POST_SLICES + 1):
        if terms.victim(k)[1] > 0:
            heights[k] = eyes.worst_case_heights(eye_terms(terms, k), grid)
    post_k, pair = pick(heights)
    chosen = {name: delays[j] for name, j in zip(names, pair)}
    trained = eye_terms(terms, post_k, chosen)
    worst = eyes.worst_case_eye(trained)
    statistical = eyes.statistical_eye(trained, terms.noise_v, jitter_ps * 1e-12)

    # the long run goes through the lane's own eye code
    run = long_run(terms, order)
    period = (1 << order) - 1
    wave = blend(run, post_k) + long_crosstalk(terms, run, chosen)
    t, v = waveform(terms, wave)
    height, width, lag, _ = measured_eye(t, v, terms.t_first_bit, run.bits, LONG_LEAD_BITS, period)

    # bathtub at the statistical eye's best level, centred on the middle of its opening at
    # 1e-12, or on its best phase where it has none; not on the first of the many phases that
    # reach the floor
    curve = np.maximum(statistical.bathtub, RESOLVED_LOG10)
    if statistical.width_ui > 0:
        middle = int(np.rint(0.5 * sum(statistical.opening_ui) * curve.size)) % curve.size
    else:
        middle = int(statistical.best)
    centred = np.roll(curve, curve.size // 2 - middle)
    offset = np.arange(curve.size) / curve.size - 0.5
    # both aggressors at one delay, at the trained code, for the margin scans
    shared = [float(heights[post_k][(j,) * len(names)]) * 1e3 for j in range(DELAY_STEPS)]
    return Training(post_k, chosen, (heights.reshape(POST_SLICES + 1, -1).min(axis=1) * 1e3).tolist(), shared,
                    worst.height * 1e3, worst.width_ui, height * 1e3, width,
                    statistical.height * 1e3, statistical.width_ui, float(curve.min()), (offset, centred), lag)


OFFSETS_FILE = Path(__file__).with_name("phase_offsets.json")

# what the serializer's phase errors depend on: its cells, the slice, its sources and its deck
ROOT = Path(__file__).resolve().parents[2]
SERIALIZER_INPUTS = ["cells/clkbuf.sp", "cells/latch.sp", "cells/sel2.sp", "cells/flop.sp", "cells/qsel.sp",
                     "cells/retimer8to4.sp", "cells/mux4to1.sp", "cells/predriver.sp", "cells/sst_driver.sp",
                     "cells/tx_slice.sp", "mimet/sources.py", "mimet/serializer.py"]


def serializer_digest(root=ROOT):
    digest = hashlib.sha256()
    for name in SERIALIZER_INPUTS:
        path = Path(root) / name
        if not path.is_file():
            raise ModelError(f"{name}, an input of the serializer's phase errors, not found")
        digest.update(name.encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()


def phase_offsets(path=OFFSETS_FILE):
    """The worst mismatch seed's per-phase timing errors less the nominal ones, in seconds, as the
    serializer bench wrote them, and the run that made them."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        offsets = [float(x) * 1e-12 for x in data["offsets_ps"]]
        run = str(data["run"])
        inputs = str(data["inputs_sha256"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ModelError(f"{path.name}: {error}") from None
    if inputs != serializer_digest():
        raise ModelError(f"{path.name} was measured on other serializer cells or another deck; run make serializer")
    if len(offsets) != eyes.MUX_PHASES or not all(np.isfinite(offsets)):
        raise ModelError(f"{path.name}: expected {eyes.MUX_PHASES} finite offsets")
    if abs(sum(offsets)) > 1e-15:
        raise ModelError(f"{path.name}: the offsets sum to {sum(offsets) * 1e12:.3g} ps, not 0")
    return offsets, run


def mismatch_width(terms, post_k, delays, offsets_s, jitter_ps=JITTER_PS):
    """Width at 1e-12 of the statistical eye with fixed per-phase timing offsets."""
    return eyes.statistical_eye(eye_terms(terms, post_k, delays), terms.noise_v, jitter_ps * 1e-12,
                                offsets_s=offsets_s).width_ui


# the lane's own stimulus

def lane_wave(terms, post_k, victim_bits, streams, t_stop):
    count = int((t_stop - terms.t_first_bit) / DT + 1e-6) + 1
    bits = np.asarray(victim_bits)
    return waveform(terms, victim_wave(terms, post_k, bits, count) + crosstalk_wave(terms, streams, count))


def error_pct(model_mv, transistor_mv):
    if not transistor_mv > 0:
        raise ModelError(f"transistor eye height {transistor_mv:.4g} mV is not open")
    return 100.0 * abs(model_mv - transistor_mv) / transistor_mv
