import numpy as np

MIN_BITS_EACH = 8
MIN_ALIGN_BITS = 16
PLATEAU_V = 1e-9


def _bits(sent) -> np.ndarray:
    sent = np.asarray(sent)
    if sent.ndim != 1 or sent.size == 0:
        raise ValueError("sent bits must be a non-empty 1-D array")
    if not np.all((sent == 0) | (sent == 1)):
        raise ValueError("sent bits must be 0 or 1")
    return sent.astype(bool)


def _samples(samples) -> np.ndarray:
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or samples.shape[0] == 0 or samples.shape[1] == 0:
        raise ValueError("samples must be a 2-D array of bits by phases")
    if not np.all(np.isfinite(samples)):
        raise ValueError("samples hold a non-finite value")
    return samples


def _whole(name, value, low=0):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < low:
        raise ValueError(f"{name} must be an integer >= {low}, got {value!r}")
    return int(value)


def _runs(mask: np.ndarray) -> list[tuple[int, int]]:
    """(start, length) of every run of True, in order."""
    padded = np.concatenate(([False], mask, [False])).astype(np.int8)
    edges = np.diff(padded)
    starts = np.flatnonzero(edges == 1)
    stops = np.flatnonzero(edges == -1)
    return [(int(a), int(b - a)) for a, b in zip(starts, stops)]


def _widest_circular_run(mask: np.ndarray) -> tuple[int, int]:
    """(start, length) of the longest run of True, letting it wrap round."""
    if mask.all():
        return 0, mask.size
    if not mask.any():
        return 0, 0
    # start just after a False so that no run is split by the wrap
    shift = int(np.flatnonzero(~mask)[0]) + 1
    start, length = max(_runs(np.roll(mask, -shift)), key=lambda run: run[1])
    return (start + shift) % mask.size, length


def sample(t, v, t0, ui, nbits, phases=64) -> np.ndarray:
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("t and v must be 1-D arrays of the same length, at least 2 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("t or v holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must increase strictly")
    if not ui > 0:
        raise ValueError(f"ui must be positive, got {ui}")
    nbits = _whole("nbits", nbits, 1)
    phases = _whole("phases", phases, 1)

    offsets = np.arange(nbits)[:, None] + np.arange(phases)[None, :] / phases
    times = t0 + offsets * ui
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError(f"sample times {times.min():.4g} .. {times.max():.4g} s "
                         f"lie outside the waveform {t[0]:.4g} .. {t[-1]:.4g} s")
    return np.interp(times, t, v)


def align(samples, sent, max_lag) -> tuple[int, int]:
    samples = _samples(samples)
    sent = _bits(sent)
    max_lag = _whole("max_lag", max_lag)
    nbits, phases = samples.shape
    count = min(sent.size, nbits - max_lag)
    if count < MIN_ALIGN_BITS:
        raise ValueError(f"only {count} bits to align over with max_lag {max_lag}, "
                         f"need {MIN_ALIGN_BITS}")

    # an inverted bit is a mismatch, so an inverted waveform never aligns
    received = samples > 0
    agreement = np.empty((max_lag + 1, phases), dtype=int)
    for lag in range(max_lag + 1):
        agreement[lag] = (received[lag:lag + count] == sent[:count, None]).sum(axis=0)

    # lag and phase taken together as one offset in phase steps, so a run may
    # cross from the last phase of one lag into the first phase of the next
    flat = agreement.ravel()
    runs = _runs(flat == flat.max())
    start, length = max(runs, key=lambda run: run[1])
    centre = start + (length - 1) // 2
    return centre // phases, centre % phases


def compare(samples, sent, lag, phase, lead_in, count) -> tuple[int, int]:
    samples = _samples(samples)
    sent = _bits(sent)
    nbits, phases = samples.shape
    lag = _whole("lag", lag)
    phase = _whole("phase", phase)
    lead_in = _whole("lead_in", lead_in)
    count = _whole("count", count, 1)
    if phase >= phases:
        raise ValueError(f"phase {phase} out of range, samples have {phases} phases")
    if lead_in + count > sent.size:
        raise ValueError(f"bits {lead_in} .. {lead_in + count - 1} requested, {sent.size} sent")
    if lead_in + lag + count > nbits:
        raise ValueError(f"waveform holds {nbits} bits, comparison needs {lead_in + lag + count}")

    received = samples[lead_in + lag:lead_in + lag + count, phase] > 0
    errors = int(np.count_nonzero(received != sent[lead_in:lead_in + count]))
    return errors, count


def _eye_bounds(samples, sent, lag, first, count):
    samples = _samples(samples)
    sent = _bits(sent)
    nbits, phases = samples.shape
    lag = _whole("lag", lag)
    first = _whole("first", first)
    count = _whole("count", count, 1)
    if first + count > sent.size:
        raise ValueError(f"bits {first} .. {first + count - 1} requested, {sent.size} sent")
    labels = sent[first:first + count]
    ones, zeros = int(labels.sum()), int(count - labels.sum())
    if min(ones, zeros) < MIN_BITS_EACH:
        raise ValueError(f"{ones} ones and {zeros} zeros, need {MIN_BITS_EACH} of each")
    if first + lag + count > nbits:
        raise ValueError(f"waveform holds {nbits} bits, eye needs {first + lag + count}")

    # each phase is read against the bit under it (lag - 1, lag or lag + 1),
    # because the eye is seldom centred in the sampling frame and one fixed
    # lag would cut it at the frame edge
    opening = np.full(phases, -np.inf)
    sliceable = np.zeros(phases, dtype=bool)
    for shift in (-1, 0, 1):
        start = first + lag + shift
        if start < 0 or start + count > nbits:
            continue
        rows = samples[start:start + count]
        low_one = rows[labels].min(axis=0)
        high_zero = rows[~labels].max(axis=0)
        opening = np.maximum(opening, low_one - high_zero)
        sliceable |= (low_one > 0) & (high_zero < 0)
    return opening, sliceable


def openings(samples, sent, lag, first, count) -> np.ndarray:
    """min(v | bit 1) - max(v | bit 0) at each phase."""
    return _eye_bounds(samples, sent, lag, first, count)[0]


def eye(samples, sent, lag, first, count) -> tuple[float, float, int]:
    opening, sliceable = _eye_bounds(samples, sent, lag, first, count)
    phases = opening.size

    # a flat top is common on clean signals, so take the middle of it
    start, length = _widest_circular_run(opening >= opening.max() - PLATEAU_V)
    best_phase = (start + (length - 1) // 2) % phases

    # width counts phases that a 0 V slicer reads without error, so a sliver
    # of opening off the slicing level near an edge is left out
    width = _widest_circular_run(sliceable & (opening > 0))[1] / phases
    return float(opening[best_phase]), float(width), int(best_phase)


def energy_pj_per_bit(t, current, volts, t_start, t_stop, bitrate) -> float:
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.ndim != 1 or t.size < 2 or current.shape != t.shape:
        raise ValueError("t and current must be 1-D arrays of the same length, at least 2 points")
    volts = np.broadcast_to(np.asarray(volts, dtype=float), t.shape)
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(current)) and np.all(np.isfinite(volts))):
        raise ValueError("t, current or volts holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must increase strictly")
    if not t_stop > t_start:
        raise ValueError(f"t_stop {t_stop} must follow t_start {t_start}")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"interval {t_start:.4g} .. {t_stop:.4g} s lies outside "
                         f"the waveform {t[0]:.4g} .. {t[-1]:.4g} s")
    if not bitrate > 0:
        raise ValueError(f"bitrate must be positive, got {bitrate}")

    power = volts * current
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, power)], power[inside],
                             [np.interp(t_stop, t, power)]))
    joules = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))
    bits = bitrate * (t_stop - t_start)
    result = joules / bits * 1e12
    if result < 0:
        raise ValueError(f"energy {result:.4g} pJ/bit is negative, check the current's sign")
    return result
