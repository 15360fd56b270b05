"""Transmitter block decks: tx_slice from its d pins into a reference load, with no channel."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mimet import merge, spice, sources


UI = sources.UI
PHASES = 64
DT = UI / PHASES
MUX_PHASES = 4
POST_SLICES = sources.POST_SLICES
TIME_STEP = 2e-12

# each pad through 50 ohm to a node held at VDRV/2, which keeps the driver at the operating
# point that the channel's 100 ohm differential load gives it
REFERENCE_OHM = 50.0

# a rising and a falling edge leave each of the four mux phases, 4 or 5 UI apart; the
# transmitter alone settles within 2 UI of an edge at full de-emphasis
LEAD_BITS = 8
EDGE_GAPS = (4, 5, 4, 5, 4, 5, 4)

# an edge leaves the pads 7.2 UI after its slot at the d pins at tt, and about 3 UI later at
# ss, where d is launched 250 ps after ck2
LATENCY_ALLOWANCE_BITS = 12
SETTLE_BITS = 3
SETTLED_UI = 1.0
# a cut's last UI, and the UI before its edge leaves, may drift by a tenth of its step: the
# response is held at its last level beyond the cut, and rows model_agreement_* measure what
# that costs against the lane; a driver that settles slowly, as a broken one can, is then
# measured rather than refused (the healthy slice drifted under 1% of its step at every
# corner in CI)
FLATNESS = 0.1

COLUMNS = ["v(txp)", "v(txn)", "v(xdut.vdrv)", "vdd#branch"]


class TxError(RuntimeError):
    pass


@dataclass
class Edge:
    bit: int
    phase: int
    rising: bool


def edge_plan():
    """Bits of one deck and its eight edges, each phase rising once and falling once."""
    positions = LEAD_BITS + np.concatenate(([0], np.cumsum(EDGE_GAPS)))
    # the d pins hold their last word, which the serializer then repeats, so a word of the
    # last level follows the edges
    nbits = int(positions[-1]) + 1
    nbits += (-nbits) % 8 + 8
    bits = np.zeros(nbits, dtype=np.uint8)
    edges = []
    for k, bit in enumerate(positions):
        rising = k % 2 == 0
        if rising:
            bits[bit:] = 1
        else:
            bits[bit:] = 0
        edges.append(Edge(int(bit), int(bit) % MUX_PHASES, rising))
    for phase in range(MUX_PHASES):
        if sorted(edge.rising for edge in edges if edge.phase == phase) != [False, True]:
            raise TxError(f"edge plan: phase {phase} lacks a rising or a falling edge")
    return bits, edges


def t_first_bit():
    return sources.CK4_START + sources.CK2_AFTER_CK4


def reference_level(corner):
    """The held node of the reference load: half the VDRV that the regulator is set to."""
    return 0.5 * 0.45 * corner.params["vref_scale"]


def slice_deck(title, corner, header, netlist, codes, post_k, words, t_stop, parents):
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {parent}" for parent in parents]
    lines += ["", "vdd vdd 0 {vdd}"]
    sources.slice_sources(lines, corner, codes, post_k, words, t_first_bit(), t_stop)
    lines += ["", "* reference load",
              f"vcm cm 0 {reference_level(corner):.6g}",
              f"rrefp txp cm {REFERENCE_OHM:g}",
              f"rrefn txn cm {REFERENCE_OHM:g}"]
    return lines


def write_edge_deck(path, corner, header, netlist, codes, post_k, parents=None):
    """The eight edges of one post code; returns the bits, the edges and the stop time."""
    path = Path(path)
    if parents is None:
        parents = merge.folded_parents(path.parent, netlist, post_k)
    bits, edges = edge_plan()
    t_stop = t_first_bit() + (edges[-1].bit + LATENCY_ALLOWANCE_BITS + SETTLE_BITS) * UI
    lines = slice_deck(f"mimet link model, transmitter edges at post code {post_k}", corner, header, netlist,
                       codes, post_k, bits.reshape(-1, 8), t_stop, parents)
    lines.append(".save " + " ".join(COLUMNS))
    # the slice's operating point settles only on source stepping, with the 1 Tohm shunts at ff
    lines.append(".option klu gminsteps=0 rshunt=1e12")
    lines.append(f".tran {TIME_STEP:.3e} {t_stop:.6e} 0 {TIME_STEP:.3e}")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {path.stem}.txt " + " ".join(COLUMNS), "echo mimet_done", ".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")
    return bits, edges, t_stop


# reading

def on_grid(t, v, t_start, count):
    times = t_start + np.arange(count) * DT
    if times[0] < t[0] or times[-1] > t[-1] * (1 + 1e-9):
        raise TxError(f"grid {times[0]:.4g} .. {times[-1]:.4g} s lies outside the run")
    return np.interp(times, t, v)


@dataclass
class Launched:
    """Launched edges into the reference load, from each bit's slot at the d pins, per phase.

    rise[p] and fall[p] start at 0 and settle to the step of that edge.
    """
    post_k: int
    low: float
    high: float
    rise: np.ndarray
    fall: np.ndarray
    vdrv: float
    latency: float


def crossing(t, v, level, after):
    """First time after `after` that v crosses `level`, either way."""
    start = int(np.searchsorted(t, after))
    side = v[start:] > level
    flips = np.flatnonzero(side[1:] != side[:-1])
    if flips.size == 0:
        raise TxError(f"no crossing of {level * 1e3:.2f} mV after {after * 1e12:.1f} ps")
    j = start + int(flips[0])
    return t[j] + (level - v[j]) / (v[j + 1] - v[j]) * (t[j + 1] - t[j])


def launched_edges(t, v, vdrv, bits, edges, t0):
    """Each edge of the differential launched wave, from its slot at the d pins.

    A cut runs until the next edge is about to leave the pads, so it holds the whole
    transition of its own edge, and must have settled by its end.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise TxError("launched wave: time and voltage must be 1-D arrays of one length")
    if not np.all(np.isfinite(v)):
        raise TxError("launched wave holds a non-finite value")
    if len(edges) != 2 * MUX_PHASES:
        raise TxError(f"{len(edges)} edges, expected {2 * MUX_PHASES}")

    # the pipeline's latency, from the first edge's slot to its mid-level crossing at the pads
    first = t0 + edges[0].bit * UI
    baseline = on_grid(t, v, first - 2 * UI, 2 * PHASES)
    if np.ptp(baseline) > 1e-3:
        raise TxError(f"the launched wave moves {np.ptp(baseline) * 1e3:.2f} mV before its first edge")
    window = (t > first) & (t < first + LATENCY_ALLOWANCE_BITS * UI)
    excursion = v[window] - float(np.mean(baseline))
    peak = float(excursion[np.argmax(np.abs(excursion))])
    latency = crossing(t, v, float(np.mean(baseline)) + 0.5 * peak, first) - first
    if not 2 * UI < latency < (LATENCY_ALLOWANCE_BITS - 2) * UI:
        raise TxError(f"latency {latency * 1e12:.1f} ps from the d pins to the pads is out of range")

    # an edge leaves the pads `latency` after its slot, while the edge before it is still
    # within its own latency, so each cut starts one UI before its edge leaves and the
    # response is zero before that
    guard = latency - UI
    lead = int(np.ceil(guard / DT))
    settled = int(SETTLED_UI * PHASES)
    ends = [t0 + edge.bit * UI + guard for edge in edges[1:]] + [t[-1] - DT]
    cuts = []
    for edge, end in zip(edges, ends):
        start = t0 + edge.bit * UI
        wave = on_grid(t, v, start, int((end - start) / DT))
        held = wave[lead - settled:lead]
        before = float(np.mean(held))
        after = float(np.mean(wave[-settled:]))
        step = after - before
        # a driver that inverts is measured with its sign
        if abs(step) < 1e-3:
            raise TxError(f"edge at bit {edge.bit}: the launched wave steps {step * 1e3:+.2f} mV")

        if np.ptp(held) > FLATNESS * abs(step):
            raise TxError(f"edge at bit {edge.bit}: the wave moves {np.ptp(held) * 1e3:.2f} mV before it leaves")
        if np.ptp(wave[-settled:]) > FLATNESS * abs(step):
            raise TxError(f"edge at bit {edge.bit}: the launched wave has not settled "
                          f"{(end - start) * 1e12:.0f} ps after its slot")
        response = wave - before
        response[:lead] = 0.0
        cuts.append((edge, response, step))

    length = max(wave.size for _, wave, _ in cuts)
    rise = np.zeros((MUX_PHASES, length))
    fall = np.zeros((MUX_PHASES, length))
    for edge, wave, step in cuts:
        (rise if edge.rising else fall)[edge.phase] = np.concatenate((wave, np.full(length - wave.size, step)))
    highs = [float(np.mean(baseline)) + rise[p, -1] for p in range(MUX_PHASES)]
    low = float(np.mean(baseline))
    return low, float(np.mean(highs)), rise, fall, float(np.mean(vdrv)), latency


def measure_edges(corner, header, netlist, folder, codes, post_k, parents=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = f"tx_edges_k{post_k}"
    bits, edges, t_stop = write_edge_deck(folder / f"{name}.sp", corner, header, netlist, codes, post_k, parents)
    try:
        spice.run_settled(folder / f"{name}.sp", folder)
        table = spice.read_table(folder / f"{name}.txt", ["time"] + COLUMNS, t_end=t_stop)
    except spice.SimulationError as error:
        raise TxError(f"{name}: {error}") from None
    launched = table["v(txp)"] - table["v(txn)"]
    low, high, rise, fall, vdrv, latency = launched_edges(table["time"], launched, table["v(xdut.vdrv)"], bits,
                                                          edges, t_first_bit())
    return Launched(post_k, low, high, rise, fall, vdrv, latency)


# small signal at a held data state

# the driver's impedance and noise are smooth in frequency, so a coarse grid serves and the
# model interpolates it
AC_STEP_HZ = 250e6
AC_STOP_HZ = 64e9


# the driver's inputs from the mux, and the pads
HELD_NODES = ("xdut.dm", "xdut.dmb", "xdut.dp", "xdut.dpb", "txp", "txn")
RAIL_SHARE = 0.05
# the edge deck's level is read at the end of a cut, which may still drift by FLATNESS of
# its step; a latch between its states at DC misses by far more, and by its inputs' rails
LEVEL_SHARE = FLATNESS


def ac_points():
    return int(round(AC_STOP_HZ / AC_STEP_HZ))


HELD_KINDS = ("levels", "differential", "common", "noise")


def write_held_deck(path, corner, header, netlist, codes, post_k, bit, kind, parents=None):
    """The slice settled on a held bit, with test currents into its pads, and one analysis.

    Each deck runs one analysis, because a second operating point after a first one failed on
    source stepping at ss and ff where the first had converged. `levels` prints the driver's
    inputs and pads, `differential` and `common` sweep the impedance with 1 A between the pads
    or 0.5 A into each, and `noise` gives the differential output noise, without KLU, which
    ngspice's noise analysis does not take.
    """
    if kind not in HELD_KINDS:
        raise TxError(f"no held deck of kind {kind}")
    path = Path(path)
    if parents is None:
        parents = merge.folded_parents(path.parent, netlist, post_k)
    words = np.full((2, 8), bit, dtype=np.uint8)
    lines = slice_deck(f"mimet link model, transmitter {kind} held at {bit}, post code {post_k}", corner, header,
                       netlist, codes, post_k, words, 1e-9, parents)
    differential, common = (1, 0) if kind != "common" else (0, 0.5)
    sweep = f"lin {ac_points()} {AC_STEP_HZ:.6g} {AC_STOP_HZ:.6g}"
    lines += ["", "* test currents into the pads",
              f"idiff txn txp dc 0 ac {differential}",
              f"icmp 0 txp dc 0 ac {common}",
              f"icmn 0 txn dc 0 ac {common}",
              ".option gminsteps=0 rshunt=1e12" + ("" if kind == "noise" else " klu"),
              ".control", "set wr_singlescale", "set wr_vecnames"]
    if kind == "levels":
        lines.append("op")
        for node in HELD_NODES:
            lines += [f"let level = v({node})", f'echo "{node.replace("xdut.", "")}_v = $&level"']
    elif kind == "noise":
        lines += [f"noise v(txp, txn) idiff {sweep}", "setplot noise1", f"wrdata {path.stem}.txt onoise_spectrum"]
    else:
        lines += [f"ac {sweep}", f"wrdata {path.stem}.txt v(txp) v(txn)"]
    lines += ["echo mimet_done", ".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")


def check_held(log, bit, vdd, launched_v):
    """The operating point of a held deck must hold the bit on the driver's inputs and launch
    the level that the edge deck settled at, or a latch sat between its states at DC."""
    try:
        levels = {node: spice.measure(log, f"{node.replace('xdut.', '')}_v") for node in HELD_NODES}
    except spice.SimulationError as error:
        raise TxError(f"held deck: {error}") from None
    expected = {"xdut.dm": bit, "xdut.dmb": 1 - bit, "xdut.dp": 1 - bit, "xdut.dpb": bit}
    for node, high in expected.items():
        rail = vdd if high else 0.0
        if abs(levels[node] - rail) > RAIL_SHARE * vdd:
            raise TxError(f"held deck: {node} sits at {levels[node]:.3f} V, not at its rail")
    level = levels["txp"] - levels["txn"]
    if abs(level - launched_v) > LEVEL_SHARE * abs(launched_v):
        raise TxError(f"held deck: {level * 1e3:.2f} mV launched against {launched_v * 1e3:.2f} mV in the edge deck")
    return level


def read_sweep(path, names, complex_values=True):
    """Frequency and named columns of a sweep written by wrdata; a complex column is written
    as its real and imaginary parts in turn."""
    path = Path(path)
    if not path.is_file():
        raise TxError(f"{path.name} not found")
    lines = path.read_text().splitlines()
    header = lines[0].split() if lines else []
    width = 2 if complex_values else 1
    if header[:1] != ["frequency"] or header[1:] != [name for name in names for _ in range(width)]:
        raise TxError(f"{path.name}: columns {header} are not frequency and {names}")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise TxError(f"{path.name}: a row is not numbers") from None
    if data.ndim != 2 or data.shape[0] != ac_points() or data.shape[1] != 1 + width * len(names):
        raise TxError(f"{path.name}: {data.shape} is not {ac_points()} rows of {1 + width * len(names)} numbers")
    if not np.all(np.isfinite(data)):
        raise TxError(f"{path.name} holds a non-finite value")
    if complex_values:
        columns = {name: data[:, 1 + 2 * i] + 1j * data[:, 2 + 2 * i] for i, name in enumerate(names)}
    else:
        columns = {name: data[:, 1 + i] for i, name in enumerate(names)}
    return data[:, 0], columns


@dataclass
class Impedance:
    freq: np.ndarray
    differential: np.ndarray
    common: np.ndarray


def driver_impedance(freq, total_differential, total_common):
    """The driver's own impedance, with the reference load taken out of what the test currents saw."""
    differential = 1 / (1 / total_differential - 1 / (2 * REFERENCE_OHM))
    common = 1 / (1 / total_common - 2 / REFERENCE_OHM)
    if np.any(differential.real <= 0) or np.any(common.real <= 0):
        raise TxError("the driver's impedance has a real part at or below zero")
    return Impedance(np.asarray(freq), differential, common)


def read_impedance(folder):
    freq, diff = read_sweep(Path(folder) / "differential.txt", ["v(txp)", "v(txn)"])
    freq_cm, common = read_sweep(Path(folder) / "common.txt", ["v(txp)", "v(txn)"])
    if not np.array_equal(freq, freq_cm):
        raise TxError(f"{Path(folder).name}: the two sweeps have different frequencies")
    return driver_impedance(freq, diff["v(txp)"] - diff["v(txn)"], 0.5 * (common["v(txp)"] + common["v(txn)"]))


def read_noise(folder):
    """Differential output noise density at the pads with the reference load, in V^2/Hz."""
    freq, columns = read_sweep(Path(folder) / "noise.txt", ["onoise_spectrum"], complex_values=False)
    density = columns["onoise_spectrum"] ** 2
    return freq, density
