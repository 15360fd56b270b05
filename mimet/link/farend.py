"""Far-end terms of the link model: the transmitter's block decks carried through the ladder's network."""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mimet import sources
from mimet.link import ladder, network, tx

UI = tx.UI
PHASES = tx.PHASES
DT = tx.DT
POST_CODES = (0, tx.POST_SLICES)

# responses run 320 UI from their bit's slot; the channel's memory is shorter
RESPONSE_UI = 320
STEP_HZ = 20e6
STOP_HZ = 64e9

# stated, not simulated: the receiver's own input noise
RECEIVER_NOISE_V = 1e-3

# the bench's far-end pads and the aggressors' near-end pads sit at the lanes' common mode
PAD_BIAS_SHARE = 0.5


class FarEndError(RuntimeError):
    pass


@dataclass
class FarEnd:
    """Everything the eyes and the long run take from one corner.

    rise[k][p] and fall[k][p] are the victim's far-end edge responses at post code k (0 and 14)
    for mux phase p, from the bit's slot at the d pins; crosstalk[name] holds the rising and falling
    responses to that aggressor's bench edge from the start of its PWL ramp.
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
    noise_v: float
    far_delay: float


def frequency_grid():
    count = int(round(STOP_HZ / STEP_HZ))
    return STEP_HZ * np.arange(count + 1)


def channel_network(freq):
    """The ladder's network on the grid, with its dc point taken just above 0 Hz."""
    points = np.where(freq > 0, freq, 1.0)
    found = ladder.network(points)
    found.frequency._f = np.asarray(freq, dtype=float)
    return found


def impedance_on(freq, impedance):
    """The driver's impedance, measured on the coarse grid, on the model's grid."""
    inside = np.clip(freq, impedance.freq[0], impedance.freq[-1])
    differential = np.interp(inside, impedance.freq, impedance.differential.real) \
        + 1j * np.interp(inside, impedance.freq, impedance.differential.imag)
    common = np.interp(inside, impedance.freq, impedance.common.real) \
        + 1j * np.interp(inside, impedance.freq, impedance.common.imag)
    return differential, common


def far_end_noise(freq, noise_freq, density, transfer, thevenin):
    """Far-end rms noise of the driver, its launched density carried as a Thevenin source."""
    launched = np.interp(freq, noise_freq, density, left=density[0], right=0.0)
    far = launched * np.abs(thevenin * transfer) ** 2
    return float(np.sqrt(np.trapezoid(far, freq)))


def measure(corner, header, netlist, workdir, codes, workers=2):
    """Block decks of one corner, carried to the far end."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    freq = frequency_grid()
    count = RESPONSE_UI * PHASES

    def edges(k):
        return tx.measure_edges(corner, header, netlist, workdir / f"tx_k{k}", codes, k)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        launched = dict(zip(POST_CODES, pool.map(edges, POST_CODES)))

    # impedance and noise at a held 1, each post code
    impedance, noise = {}, {}
    for k in POST_CODES:
        folder = workdir / f"held_k{k}"
        folder.mkdir(parents=True, exist_ok=True)
        for kind in ("impedance", "noise"):
            deck = folder / f"{kind}.sp"
            tx.write_held_deck(deck, corner, header, netlist, codes, k, 1, noise=kind == "noise")
            log = tx.spice.run_settled(deck, folder)
            tx.check_held(log, 1, corner.vdd, launched[k].high)
        impedance[k] = tx.read_impedance(folder, "impedance")
        noise[k] = tx.read_noise(folder, "noise")

    # pads of the bench ends, then the terminated ladder
    vdrv = 0.45 * corner.params["vref_scale"]
    pad = network.pad_admittance(header, netlist, workdir / "pad", freq[1:], PAD_BIAS_SHARE * vdrv)
    pad = np.concatenate([[pad[0].real], pad])
    channel = channel_network(freq)
    aggressor = network.Source(differential=2 * sources.AGGRESSOR_LEG_OHM, common=sources.AGGRESSOR_LEG_OHM / 2,
                               shunt=pad)
    far = network.Load(shunt=pad, differential=100.0)

    rise = np.zeros((len(POST_CODES), tx.MUX_PHASES, count))
    fall = np.zeros_like(rise)
    lows, swings = [], []
    transfers = {}
    for i, k in enumerate(POST_CODES):
        differential, common = impedance_on(freq, impedance[k])
        loads = {"vi_n": network.Source(differential=differential, common=common), "a1_n": aggressor,
                 "a2_n": aggressor, "a1_f": far, "vi_f": far, "a2_f": far}
        transfers[k] = network.terminate(channel, loads)

        # the launched edge was read into 100 ohm differential, so the source behind it is
        # that edge times (Zout + Zref) / Zref
        thevenin = (differential + 2 * tx.REFERENCE_OHM) / (2 * tx.REFERENCE_OHM)
        h = transfers[k].victim * thevenin
        for p in range(tx.MUX_PHASES):
            rise[i, p] = network.edge_response(freq, h, launched[k].rise[p], DT, count)
            fall[i, p] = network.edge_response(freq, h, launched[k].fall[p], DT, count)
        lows.append(None)
        swings.append(float(0.5 * (np.mean(rise[i, :, -1]) - np.mean(fall[i, :, -1]))))

    # aggressors: the bench PWL edge from 0 to vdrv on one pin and back on the other
    edge = network.ramp(DT, 4 * PHASES, 0.0, sources.AGGRESSOR_EDGE, 2 * vdrv)
    crosstalk = {}
    for name, key in (("a1", "a1"), ("a2", "a2")):
        transfer = getattr(transfers[0], key)
        step = network.edge_response(freq, transfer, edge, DT, count)
        crosstalk[name] = (step, -step)

    held = noise[POST_CODES[0]]
    thevenin = (impedance_on(freq, impedance[0])[0] + 2 * tx.REFERENCE_OHM) / (2 * tx.REFERENCE_OHM)
    driver_noise = far_end_noise(freq, held[0], held[1], transfers[0].victim, thevenin)
    return launched, impedance, rise, fall, swings, crosstalk, float(np.hypot(driver_noise, RECEIVER_NOISE_V))
