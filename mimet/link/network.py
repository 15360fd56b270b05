"""The terminations of the channel's 12-port network, the pads' admittance and the edge responses."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

from mimet import spice

Z0 = 50.0
DIGITS = 15

# lane ends as port pairs (p, n) in the subcircuit's order
ENDS = {"a1_n": (0, 1), "vi_n": (2, 3), "a2_n": (4, 5), "a1_f": (6, 7), "vi_f": (8, 9), "a2_f": (10, 11)}
VICTIM = "vi_n"
AGGRESSORS = ("a1_n", "a2_n")
FAR = "vi_f"

# time domain
DELAY_BAND_HZ = 1e9
ROLL_OFF_HZ = (48e9, 64e9)


class NetworkError(RuntimeError):
    pass


def read_ac_table(path, columns, freq):
    """Complex columns of a wrdata table of one ac sweep, checked against its grid."""
    path = Path(path)
    if not path.is_file():
        raise NetworkError(f"table not found: {path}")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    width = 1 + 2 * columns
    if not rows or len(rows[0]) != width or rows[0][0].lower() != "frequency":
        raise NetworkError(f"{path} has no header of frequency and {columns} complex columns")
    if len(rows) - 1 != len(freq):
        raise NetworkError(f"{path} holds {len(rows) - 1} rows, expected {len(freq)}")
    try:
        data = np.array(rows[1:], dtype=float)
    except ValueError as error:
        raise NetworkError(f"{path}: {error}") from error
    if data.shape != (len(freq), width):
        raise NetworkError(f"{path} has rows of uneven length")
    if not np.all(np.isfinite(data)):
        raise NetworkError(f"{path} holds a non-finite value")
    if np.max(np.abs(data[:, 0] - freq)) > 1e-6 * freq[-1]:
        raise NetworkError(f"{path} is not on the expected frequency grid")
    return data[:, 1::2] + 1j * data[:, 2::2]


# pads

def uniform(freq):
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or len(freq) < 2:
        raise ValueError("the frequency grid needs two points or more")
    step = np.diff(freq)
    if step.min() <= 0 or step.max() - step.min() > 1e-9 * step.mean():
        raise ValueError("the frequency grid must rise in equal steps")
    return freq


def pad_admittance(header, netlist, folder, freq, bias_v):
    """Small-signal admittance into the pad pin of one esd_pad on vdd and ground, biased at bias_v."""
    freq = uniform(freq)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise NetworkError(f"not found: {path}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["esd_pad admittance", f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}",
             "vdd vdd 0 {vdd}", f"vpad pad 0 dc {bias_v:.6g} ac 1", "xpad pad vdd 0 esd_pad",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"set numdgt={DIGITS}",
             f"ac lin {len(freq)} {freq[0]:.12g} {freq[-1]:.12g}", "wrdata pad.txt i(vpad)",
             f"echo {spice.END_MARKER}", ".endc", ".end"]
    deck = folder / "pad.sp"
    deck.write_text("\n".join(lines) + "\n")
    try:
        spice.run(deck, folder)
    except spice.SimulationError as error:
        raise NetworkError(str(error)) from error

    # the source's branch current flows into its positive pin, out of the pad
    return -read_ac_table(folder / "pad.txt", 1, freq)[:, 0]


# terminations

@dataclass
class Source:
    """Differential Thevenin source; impedances and shunt are numbers or arrays on the grid."""
    differential: object
    common: object
    shunt: object = 0.0


@dataclass
class Load:
    """Each pin's shunt admittance to ground and a differential impedance between the pins."""
    shunt: object = 0.0
    differential: object = np.inf


@dataclass
class Transfers:
    freq: np.ndarray
    victim: np.ndarray
    a1: np.ndarray
    a2: np.ndarray
    input_impedance: np.ndarray
    near: dict = None


def on_grid(value, count, name):
    array = np.broadcast_to(np.asarray(value, dtype=complex), (count,)) if np.ndim(value) == 0 \
        else np.asarray(value, dtype=complex)
    if array.shape != (count,):
        raise ValueError(f"{name} has {array.shape} values, the network {count} frequencies")
    if np.any(np.isnan(array)):
        raise ValueError(f"{name} holds a NaN")
    return array


def inverse(value):
    with np.errstate(divide="ignore"):
        return np.where(np.isinf(value), 0.0, 1.0 / np.where(value == 0, np.nan, value))


def end_admittance(end, count, name, differential=True):
    shunt = on_grid(end.shunt, count, f"{name} shunt")
    y = shunt[:, None, None] * np.eye(2)
    if differential:
        y = y + inverse(on_grid(end.differential, count, f"{name} differential"))[:, None, None] \
            * np.array([[1, -1], [-1, 1]])
    if isinstance(end, Source):
        common = on_grid(end.common, count, f"{name} common")
        y = y + inverse(common)[:, None, None] * np.full((2, 2), 0.25)
    if np.any(np.isnan(y)):
        raise ValueError(f"{name} has a zero impedance")
    return y


def terminate(network, loads):
    """Transfers to the victim's far-end differential voltage from each near-end source's
    differential Thevenin voltage, and the victim's near-end differential input impedance
    with its own common-mode and shunt terms in place."""
    if network.nports != 12:
        raise ValueError(f"the channel has 12 ports, this network {network.nports}")
    missing = sorted(set(ENDS) - set(loads))
    if missing:
        raise ValueError(f"no termination for {', '.join(missing)}")
    for name in (VICTIM,) + AGGRESSORS:
        if not isinstance(loads[name], Source):
            raise ValueError(f"{name} must be a Source")

    z0 = network.z0
    if not np.allclose(z0, z0[0, 0]) or abs(z0[0, 0].imag) > 0:
        raise ValueError("the network needs one real reference impedance on every port")
    z0 = z0[0, 0].real
    freq = network.f
    count = len(freq)
    s = network.s
    eye = np.eye(12)
    admittance = np.zeros((count, 12, 12), dtype=complex)
    drive = np.zeros((count, 12, 4), dtype=complex)
    for name, (p, n) in ENDS.items():
        admittance[:, [[p], [n]], [p, n]] = end_admittance(loads[name], count, name)
    for column, name in enumerate((VICTIM,) + AGGRESSORS):
        p, n = ENDS[name]
        zd = inverse(on_grid(loads[name].differential, count, f"{name} differential"))
        drive[:, p, column] = zd
        drive[:, n, column] = -zd

    # nodal analysis with the network's admittance written as (I + S)^-1 (I - S) / z0, which
    # stays finite for a line that is a short or an open at dc
    p, n = ENDS[VICTIM]
    open_victim = admittance.copy()
    open_victim[:, [[p], [n]], [p, n]] = end_admittance(loads[VICTIM], count, VICTIM, differential=False)
    drive[:, p, 3] = 1.0
    drive[:, n, 3] = -1.0
    voltages = np.empty((count, 12, 4), dtype=complex)
    for columns, y in ((slice(0, 3), admittance), (slice(3, 4), open_victim)):
        system = (eye - s) + z0 * (eye + s) @ y
        try:
            voltages[:, :, columns] = np.linalg.solve(system, z0 * (eye + s) @ drive[:, :, columns])
        except np.linalg.LinAlgError as error:
            raise ValueError("the terminated network is singular at some frequency") from error

    fp, fn = ENDS[FAR]
    far = voltages[:, fp, :3] - voltages[:, fn, :3]
    zin = voltages[:, p, 3] - voltages[:, n, 3]

    # each source's own near-end differential voltage, where the lane reads its launch
    near = {}
    for column, name in enumerate((VICTIM,) + AGGRESSORS):
        sp, sn = ENDS[name]
        near[name] = voltages[:, sp, column] - voltages[:, sn, column]
    return Transfers(freq, far[:, 0], far[:, 1], far[:, 2], zin, near)


# time domain

def bulk_delay(freq, transfer):
    band = (freq > 0) & (freq <= DELAY_BAND_HZ)
    if band.sum() < 2:
        raise ValueError(f"the grid has fewer than two points up to {DELAY_BAND_HZ:g} Hz")
    phase = np.unwrap(np.angle(transfer[band]))
    return -np.polyfit(2 * np.pi * freq[band], phase, 1)[0]


def roll_off(freq, band=ROLL_OFF_HZ):
    start, stop = band
    x = np.clip((freq - start) / (stop - start), 0.0, 1.0)
    return 0.5 * (1 + np.cos(np.pi * x))


def edge_response(freq, transfer, source_edge, dt, count, delay=None):
    """Far-end response on the grid k*dt to an edge sampled on the same grid from t = 0 and
    held at its last value, the edge taken as linear between its samples."""
    freq = uniform(freq)
    transfer = np.asarray(transfer, dtype=complex)
    edge = np.asarray(source_edge, dtype=float)
    if freq[0] != 0:
        raise ValueError("the transfer must start at dc")
    if transfer.shape != freq.shape or not np.all(np.isfinite(transfer)):
        raise ValueError("the transfer must be finite on the frequency grid")
    if freq[-1] < ROLL_OFF_HZ[1] * (1 - 1e-9):
        raise ValueError(f"the transfer must reach {ROLL_OFF_HZ[1]:g} Hz")
    if 0.5 / dt <= ROLL_OFF_HZ[1]:
        raise ValueError(f"a step of {dt:g} s cannot carry {ROLL_OFF_HZ[1]:g} Hz")
    if edge.ndim != 1 or not 0 < len(edge) <= count or not np.all(np.isfinite(edge)):
        raise ValueError("the edge must be finite samples, no more than count")

    # bulk delay, a whole number of steps so that putting it back is exact
    delay = bulk_delay(freq, transfer) if delay is None else delay
    shift = int(round(delay / dt))
    flat = transfer * np.exp(2j * np.pi * freq * shift * dt)

    grid = np.fft.rfftfreq(count, dt)
    inside = grid <= freq[-1]
    response = np.zeros(len(grid), dtype=complex)
    response[inside] = np.interp(grid[inside], freq, flat.real) + 1j * np.interp(grid[inside], freq, flat.imag)
    response *= roll_off(grid)

    # the edge is linear between its samples, which is the triangle's sinc squared
    steps = np.diff(np.concatenate([[0.0], edge, np.full(count - len(edge), edge[-1])]))
    slope = np.fft.irfft(response * np.sinc(grid * dt) ** 2 * np.fft.rfft(steps), count)
    return np.cumsum(np.roll(slope, shift))


def ramp(dt, count, start, rise, amplitude=1.0):
    t = dt * np.arange(count)
    return amplitude * np.clip((t - start) / rise, 0.0, 1.0)
