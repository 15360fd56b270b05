"""Far-end terms of the link model: the transmitter's block decks carried through the ladder's network."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import skrf

from mimet import sources, spice
from mimet.link import ladder, network, tx
from mimet.link.model import Terms

UI = tx.UI
PHASES = tx.PHASES
DT = tx.DT
POST_CODES = (0, tx.POST_SLICES)

# responses run 320 UI from their bit's slot, far beyond the channel's memory
RESPONSE_UI = 320
STEP_HZ = 20e6
STOP_HZ = 64e9

# stated, not simulated: the receiver's own noise at its input
RECEIVER_NOISE_V = 1e-3

# the far-end pads and the aggressors' near-end pads sit at the lanes' common mode, VDRV/2
PAD_BIAS_SHARE = 0.5
RECEIVER_OHM = 100.0


class FarEndError(RuntimeError):
    pass


def frequency_grid():
    return STEP_HZ * np.arange(int(round(STOP_HZ / STEP_HZ)) + 1)


def channel_network(freq):
    """The ladder's network on the grid, its dc point taken at 1 Hz."""
    found = ladder.network(np.where(freq > 0, freq, 1.0))
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=found.s, z0=found.z0[0, 0].real)


def on_grid(freq, coarse, values):
    inside = np.clip(freq, coarse[0], coarse[-1])
    return np.interp(inside, coarse, values.real) + 1j * np.interp(inside, coarse, values.imag)


def far_end_noise(freq, noise_freq, density, transfer):
    """rms at the far end of the driver's launched noise, carried as a Thevenin density."""
    launched = np.interp(freq, noise_freq, density, left=density[0], right=0.0)
    return float(np.sqrt(np.trapezoid(launched * np.abs(transfer) ** 2, freq)))


def crosstalk_error_pct(model, transient):
    """Largest gap between the model's far-end crosstalk and a transient's, in percent of the
    transient's peak, both on one grid."""
    model = np.asarray(model, dtype=float)
    transient = np.asarray(transient, dtype=float)
    if model.shape != transient.shape or model.ndim != 1 or model.size < 2:
        raise FarEndError("the two crosstalk waves need one grid")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transient))):
        raise FarEndError("a crosstalk wave holds a value that is not finite")
    peak = float(np.max(np.abs(transient)))
    if not peak > 0:
        raise FarEndError("the transient shows no crosstalk")
    return 100.0 * float(np.max(np.abs(model - transient))) / peak


def crossing(wave, level=0.0):
    """First grid time at which a rising wave passes `level`, interpolated."""
    above = np.flatnonzero(wave > level)
    if above.size == 0 or above[0] == 0:
        raise FarEndError("a near-end edge never crosses its mid level")
    j = above[0]
    return (j - 1 + (level - wave[j - 1]) / (wave[j] - wave[j - 1])) * DT


def measure(corner, header, netlist, workdir, codes, parents=None, workers=2):
    """Block decks of one corner, carried to the far end, as the model's terms."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    freq = frequency_grid()
    count = RESPONSE_UI * PHASES

    def edges(k):
        return tx.measure_edges(corner, header, netlist, workdir / f"tx_k{k}", codes, k, parents)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        launched = dict(zip(POST_CODES, pool.map(edges, POST_CODES)))

    # the driver's impedance and noise at a held 1 of each post code
    impedance, noise = {}, {}
    for k in POST_CODES:
        folder = workdir / f"held_k{k}"
        folder.mkdir(parents=True, exist_ok=True)
        for kind in tx.HELD_KINDS:
            deck = folder / f"{kind}.sp"
            tx.write_held_deck(deck, corner, header, netlist, codes, k, 1, kind, parents)
            try:
                log = spice.run_settled(deck, folder)
            except spice.SimulationError as error:
                raise FarEndError(f"held deck {kind} at post code {k}: {error}") from None
            if kind == "levels":
                tx.check_held(log, 1, corner.vdd, launched[k].high)
        impedance[k] = tx.read_impedance(folder)
        noise[k] = tx.read_noise(folder)

    # the bench ends: far-end pads and 100 ohm with the common mode open, aggressors behind
    # their 45-ohm legs and pads
    vdrv = 0.45 * corner.params["vref_scale"]
    pad = network.pad_admittance(header, netlist, workdir / "pad", freq[1:], PAD_BIAS_SHARE * vdrv)
    pad = np.concatenate([[pad[0].real], pad])
    channel = channel_network(freq)
    aggressor = network.Source(differential=2 * sources.AGGRESSOR_LEG_OHM, common=sources.AGGRESSOR_LEG_OHM / 2,
                               shunt=pad)
    far = network.Load(shunt=pad, differential=RECEIVER_OHM)

    rise = np.zeros((len(POST_CODES), tx.MUX_PHASES, count))
    fall = np.zeros_like(rise)
    lows, swings, transfers = [], [], {}
    for i, k in enumerate(POST_CODES):
        differential = on_grid(freq, impedance[k].freq, impedance[k].differential)
        common = on_grid(freq, impedance[k].freq, impedance[k].common)
        loads = {"vi_n": network.Source(differential=differential, common=common), "a1_n": aggressor,
                 "a2_n": aggressor, "a1_f": far, "vi_f": far, "a2_f": far}
        transfers[k] = network.terminate(channel, loads)

        # the launched edge was read into 100 ohm differential, so the source behind it is
        # that edge times (Zout + Zref) / Zref
        thevenin = (differential + 2 * tx.REFERENCE_OHM) / (2 * tx.REFERENCE_OHM)
        h = transfers[k].victim * thevenin
        for phase in range(tx.MUX_PHASES):
            rise[i, phase] = network.edge_response(freq, h, launched[k].rise[phase], DT, count)
            fall[i, phase] = network.edge_response(freq, h, launched[k].fall[phase], DT, count)
        step = 0.5 * (np.mean(rise[i, :, -1]) - np.mean(fall[i, :, -1]))
        if not abs(step) > 1e-4:
            raise FarEndError(f"post code {k}: the far end does not follow the data")

        # every edge ends on the same step, so that a long stream never drifts; the phases'
        # settled steps differ by a few tenths of a millivolt in the block decks
        rise[i] *= (step / rise[i, :, -1])[:, None]
        fall[i] *= (-step / fall[i, :, -1])[:, None]
        lows.append(-0.5 * float(step))
        swings.append(float(step))

    # aggressors: the bench PWL edge from 0 to vdrv on one pin and back on the other
    edge = network.ramp(DT, 4 * PHASES, 0.0, sources.AGGRESSOR_EDGE, 2 * vdrv)
    crosstalk = {}
    for name, key in (("a1", "a1"), ("a2", "a2")):
        step = network.edge_response(freq, getattr(transfers[0], key), edge, DT, count)
        crosstalk[name] = (step, -step)

    # launches at the near-end pads: the victim's from its slot at the d pins, the aggressors'
    # from the start of their PWL ramp
    victim_launch = float(np.mean([launched[k].latency for k in POST_CODES]))
    near = network.edge_response(freq, transfers[0].near["a1_n"], edge, DT, 8 * PHASES)
    aggressor_launch = crossing(near, 0.5 * near[-1])

    # noise: the driver's at the far end, and the receiver's stated own
    thevenin = (on_grid(freq, impedance[0].freq, impedance[0].differential) + 2 * tx.REFERENCE_OHM) \
        / (2 * tx.REFERENCE_OHM)
    driver_noise = far_end_noise(freq, noise[0][0], noise[0][1], transfers[0].victim * thevenin)
    far_delay = float(network.bulk_delay(freq, transfers[0].victim))
    terms = Terms(corner=corner.name, t_first_bit=tx.t_first_bit(), low=lows, swing=swings, rise=rise, fall=fall,
                  crosstalk=crosstalk, victim_launch=victim_launch, aggressor_launch=aggressor_launch,
                  far_delay=far_delay, noise_v=float(np.hypot(driver_noise, RECEIVER_NOISE_V)))
    return terms, {"driver_noise_v": driver_noise, "launched": launched, "impedance": impedance}
