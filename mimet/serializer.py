"""Width of each mux phase's UI at the driver's gates, over threshold mismatch."""

import argparse
import json
import math
import multiprocessing
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from mimet import merge, spice
from mimet.corner import Corner, signoff_files
from mimet.chain import cpu_seconds
from mimet.link.model import OFFSETS_FILE, serializer_digest
from mimet.sources import (CK2_AFTER_CK4, CK2_PERIOD, CK4_PERIOD, CK4_START, D_LAUNCH, SOURCE_OHM, UI, clock_source,
                           pwl_points, static_level, waveform_source)
from mimet.mismatch_netlist import Draws, NetlistError, logical_lines, read_cells, transform

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"

SEEDS = tuple(range(1, 21))
WORKERS = 8

PHASES = 4
WORD_BITS = 8
POST_SLICES = 14
LOAD_OHM = 100.0

# the codes set only the pad swing, which no figure here reads, so both legs sit at the tt trip
PU_CODE = 58
PD_CODE = 58
CMP_TRIM = 64

# in ck4 periods from the first gate edge of phase 0: one ck2 cycle lets the clock buffers
# and the pipeline leave the operating point, and four are measured
SETTLE_PERIODS = 2
MEASURED_PERIODS = 8
TAIL = 60e-12
# on seed 1 a 4 ps ceiling moved a UI by 0.11 ps at most against 1 ps, and the seed's errors
# less nominal by 0.03 ps, at 41% of the CPU time
TIME_STEP = 4e-12

# delay from a bench ck4 rising edge to the gate edge of the UI that its phase launches; an
# edge more than a quarter UI off this grid fails the run
LAUNCH_DELAY = 80e-12

GATES = ("gupm", "gunm")
PADS = ("txp", "txn")
TABLE = "serializer.txt"
RESULT_FILE = "result.json"

# the blocks that make the phases carry a draw on every transistor; the driver's legs, the
# regulator, the replica and the comparator carry none and keep their multipliers
DRAWN = {"xclk": "clock", "xret": "retimer", "xmux": "mux", "xpre": "predriver"}

# driver ports on the predriver side and on the leg side, by prefix
GATE_PORTS = ("dm", "dp", "post", "idle")
LEG_PORTS = ("pu", "pd", "tx", "vdrv")


class SerializerError(RuntimeError):
    pass


# measurement

def crossings(time, signal):
    """Times where the signal crosses zero, by linear interpolation, and whether it rises there."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    above = signal >= 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = signal[index] / (signal[index] - signal[index + 1])
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times, signal[index + 1] > signal[index]


def grid_edges(times, rising, t_origin, start, cycles):
    """Edges of `cycles` whole ck4 periods from the first phase-0 edge after start.

    Each edge is numbered by the UI slot of the grid t_origin + n UI that it lies nearest to.
    Returns the edge times, 4 * cycles + 1 of them, and their offsets from the grid.
    """
    times = np.asarray(times, dtype=float)
    rising = np.asarray(rising, dtype=bool)
    kept = times >= start
    times, rising = times[kept], rising[kept]
    if times.size < 2:
        raise SerializerError(f"{times.size} crossings after {start * 1e12:.1f} ps")

    slots = np.rint((times - t_origin) / UI).astype(int)
    offsets = times - t_origin - slots * UI
    if np.any(np.abs(offsets) > UI / 4):
        worst = offsets[np.argmax(np.abs(offsets))]
        raise SerializerError(f"a crossing lies {worst * 1e12:.1f} ps off the UI grid")
    gaps = np.diff(slots)
    if np.any(gaps != 1):
        slot = slots[np.argmax(gaps != 1)]
        raise SerializerError(f"crossing missing or doubled after UI slot {slot}")
    if np.any(rising[1:] == rising[:-1]):
        raise SerializerError("the pattern does not toggle every UI")

    first = int(np.argmax(slots % PHASES == 0))
    if slots[first] % PHASES:
        raise SerializerError("no edge of phase 0 after the settling time")
    count = PHASES * cycles + 1
    if first + count > times.size:
        raise SerializerError(f"{times.size - first} edges from the first phase-0 edge, need {count}")
    return times[first:first + count], offsets[first:first + count]


def phase_figures(times, rising, t_origin, start, cycles=MEASURED_PERIODS):
    """Width of the UI that each phase launches and each phase's timing error, in ps.

    A phase's timing error is its start edge against the grid, less the mean of the four,
    so the errors sum to zero.
    """
    edges, offsets = grid_edges(times, rising, t_origin, start, cycles)
    widths = np.diff(edges).reshape(cycles, PHASES).mean(axis=0)
    errors = offsets[:-1].reshape(cycles, PHASES).mean(axis=0)
    return 1e12 * widths, 1e12 * (errors - errors.mean())


def following_edges(gate_times, times, rising, cycles=MEASURED_PERIODS):
    """Pad edges numbered as the gate edges that they follow, each within half a UI."""
    gate_times = np.asarray(gate_times, dtype=float)
    times = np.asarray(times, dtype=float)
    kept = times >= gate_times[0]
    times, rising = times[kept], np.asarray(rising, dtype=bool)[kept]
    if times.size < gate_times.size:
        raise SerializerError(f"{times.size} pad crossings after the first measured gate edge, need "
                              f"{gate_times.size}")
    delays = times[:gate_times.size] - gate_times
    if np.any(delays < 0) or np.any(delays > UI / 2):
        raise SerializerError("a pad crossing does not follow its gate edge within half a UI")
    if np.any(rising[1:gate_times.size] == rising[:gate_times.size - 1]):
        raise SerializerError("the pads do not toggle every UI")
    widths = np.diff(times[:gate_times.size]).reshape(cycles, PHASES).mean(axis=0)
    return 1e12 * widths


# summary over seeds

def worst_seed(widths):
    """Seed whose UI lies farthest from the nominal UI, the lowest seed on a tie."""
    if not widths:
        raise SerializerError("no seeds to pick from")
    ui_ps = UI * 1e12
    return min(widths, key=lambda seed: (-max(abs(w - ui_ps) for w in widths[seed]), seed))


def extreme(widths, pick):
    """(width, seed) of the lowest or highest UI over seeds and phases, the lowest seed on a tie."""
    pairs = [(w, seed) for seed in sorted(widths) for w in widths[seed]]
    if not pairs:
        raise SerializerError("no widths to pick from")
    return pick(pairs, key=lambda pair: pair[0])


def summarize(nominal, seeds):
    """Figures over the seeds; nominal and each seed give ui_ps, offset_ps and pad_ui_ps."""
    widths = {seed: result["ui_ps"] for seed, result in seeds.items()}
    figures = {}
    figures["ui_min_ps"], figures["ui_min_seed"] = extreme(widths, min)
    figures["ui_max_ps"], figures["ui_max_seed"] = extreme(widths, max)
    worst = worst_seed(widths)
    figures["worst_seed"] = worst
    for phase in range(PHASES):
        figures[f"worst_offset{phase}_ps"] = seeds[worst]["offset_ps"][phase] - nominal["offset_ps"][phase]
    values = np.array([w for seed in sorted(widths) for w in widths[seed]])
    figures["spread_ps"] = float(values.std(ddof=1)) if values.size > 1 else 0.0
    differences = [abs(p - g) for result in [nominal, *seeds.values()]
                   for p, g in zip(result["pad_ui_ps"], result["ui_ps"])]
    figures["pad_gate_difference_max_ps"] = max(differences)
    return figures


# deck

def tx_slice():
    cells, _ = read_cells(logical_lines((CELLS / "tx_slice.sp").read_text()), "tx_slice")
    return cells["tx_slice"]


def split_driver():
    """The driver as two cells: its predrivers, and its legs with the code buffer.

    The gate nets between them become ports of both, and the gate wire loads go with the
    predrivers. Returns the text of both cells, the gate nets and the driver's ports.
    """
    cells, _ = read_cells(logical_lines((CELLS / "sst_driver.sp").read_text()), "sst_driver")
    driver = cells["sst_driver"]
    gates_lines, legs_lines, gate_nets = [], [], []
    for line in driver.lines:
        name = line.split()[0].lower()
        if name.startswith("xpre"):
            gates_lines.append(line)
            gate_nets += line.split()[5:7]
        elif name.startswith("cw_g"):
            gates_lines.append(line)
        else:
            legs_lines.append(line)
    inputs = [port for port in driver.ports if port.startswith(GATE_PORTS)]
    outputs = [port for port in driver.ports if port.startswith(LEG_PORTS)]
    gates = [".subckt driver_gates " + " ".join(inputs + gate_nets + ["vdd", "vss"])] + gates_lines
    legs = [".subckt driver_legs " + " ".join(gate_nets + outputs + ["vdd", "vss"])] + legs_lines
    return ("\n".join(gates + [".ends driver_gates", ""]), "\n".join(legs + [".ends driver_legs", ""]), gate_nets,
            driver.ports)


def instance(line, ports, nets, name, cell):
    """An instance line of cell on the nets that the driver's ports are given in line."""
    words = line.split()
    bound = dict(zip([p.lower() for p in ports], words[1:1 + len(ports)]))
    return " ".join([name] + [bound.get(net.lower(), net) for net in nets] + [cell])


def decks(header, netlist, folder):
    """Text of the drawn part and the plain part of the deck, with the cells they include."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    gates_text, legs_text, gate_nets, driver_ports = split_driver()
    (folder / "driver_gates.sp").write_text(gates_text)
    (folder / "driver_legs.sp").write_text(legs_text)
    scalable = merge.multiplier_cells(Path(netlist).read_text())
    (folder / "replica_folded.sp").write_text(merge.fold((CELLS / "replica.sp").read_text(), [], scalable))

    slice_cell = tx_slice()

    drawn = ["mimet serializer, clocks to the driver's gates over threshold mismatch",
             f".include {header}", f".include {netlist}",
             f".include {CELLS / 'retimer8to4.sp'}", f".include {CELLS / 'mux4to1.sp'}",
             f".include {folder / 'driver_gates.sp'}", ""]
    plain = ["", "* driver legs, pads, regulator, replica and comparator, without draws",
             f".include {netlist}", f".include {folder / 'driver_legs.sp'}",
             f".include {folder / 'replica_folded.sp'}"]
    for line in slice_cell.lines:
        name = line.split()[0].lower()
        if name == "xdrv":
            inputs = [port for port in driver_ports if port.startswith(GATE_PORTS)]
            drawn.append(instance(line, driver_ports, inputs + gate_nets + ["vdd", "vss"], "xpre",
                                  "driver_gates"))
            outputs = [port for port in driver_ports if port.startswith(LEG_PORTS)]
            plain.append(instance(line, driver_ports, gate_nets + outputs + ["vdd", "vss"], "xlegs",
                                  "driver_legs"))
        elif name in DRAWN or name.startswith("cw_"):
            drawn.append(line)
        else:
            plain.append(line)
    return "\n".join(drawn) + "\n", plain


def stimulus_lines(corner, t_stop):
    """Bench sources on the slice's pins, as the lane drives them."""
    vdd = corner.vdd
    lines = ["vdd vdd 0 {vdd}", "vvss vss 0 0", ""]
    for phase in (0, 90, 180, 270):
        clock_source(f"ck4_{phase}", f"ck4_{phase}", CK4_START + phase / 360 * CK4_PERIOD, CK4_PERIOD, vdd,
                     t_stop, lines)
    t_ck2 = CK4_START + CK2_AFTER_CK4
    clock_source("ck2", "ck2", t_ck2, CK2_PERIOD, vdd, t_stop, lines)
    clock_source("ck2b", "ck2b", t_ck2 + CK2_PERIOD / 2, CK2_PERIOD, vdd, t_stop, lines)

    # 1010 in serial order, bit 0 first, so every word is the same
    words = int(t_stop / CK2_PERIOD) + 1
    for bit in range(WORD_BITS):
        levels = np.full(words, 1 - bit % 2)
        waveform_source(f"d{bit}", f"d{bit}_src", pwl_points(levels, t_ck2 + D_LAUNCH, CK2_PERIOD, 0.0, vdd), lines)
        lines.append(f"rd{bit} d{bit}_src d{bit} {SOURCE_OHM}")

    for name, width, code in (("pu", 7, PU_CODE), ("pd", 7, PD_CODE), ("cmp_trim", 7, CMP_TRIM)):
        for bit in range(width):
            static_level(f"{name}{bit}", f"{name}{bit}", (code >> bit) & 1, vdd, lines)
    for bit in range(POST_SLICES):
        static_level(f"post{bit}", f"post{bit}", 0, vdd, lines)
    for name in ("idle", "cal_en", "cal_sel0", "cal_sel1", "cal_sel2", "cal_clk"):
        static_level(name, name, 0, vdd, lines)
    lines.append(f"vref vref_src 0 {0.45 * corner.params['vref_scale']:.6g}")
    lines.append("rvref vref_src vref 1k")
    lines.append("rcal rcal 0 {50*rcal_scale}")
    lines.append(f"rload txp txn {LOAD_OHM:g}")
    return lines


def t_stop():
    return CK4_START + LAUNCH_DELAY + (SETTLE_PERIODS + MEASURED_PERIODS) * CK4_PERIOD + TAIL


def write_deck(path, corner, header, netlist, draws):
    path = Path(path).resolve()
    drawn, plain = decks(header, netlist, path.parent)
    text = transform(drawn, DRAWN, draws, path.parent)
    nodes = " ".join(f"v({node})" for node in GATES + PADS)
    lines = plain + [""] + stimulus_lines(corner, t_stop()) + [
        "",
        f".save {nodes}",
        ".option klu gminsteps=0 rshunt=1e12",
        f".tran {TIME_STEP:.3e} {t_stop():.6e} 0 {TIME_STEP:.3e}",
        ".control", "set wr_singlescale", "set wr_vecnames", "run",
        f"wrdata {TABLE} {nodes}", "echo mimet_done", ".endc", ".end"]
    path.write_text(text + "\n".join(lines) + "\n")
    return draws.count


def evaluate(table):
    """Figures of one run from its table of gate and pad voltages."""
    t = table["time"]
    t_origin = CK4_START + LAUNCH_DELAY
    start = t_origin + SETTLE_PERIODS * CK4_PERIOD - UI / 2
    gate_times, gate_rising = crossings(t, table["v(gupm)"] - table["v(gunm)"])
    ui_ps, offset_ps = phase_figures(gate_times, gate_rising, t_origin, start)
    edges, _ = grid_edges(gate_times, gate_rising, t_origin, start, MEASURED_PERIODS)
    pad_times, pad_rising = crossings(t, table["v(txp)"] - table["v(txn)"])
    pad_ui_ps = following_edges(edges, pad_times, pad_rising)
    return {"ui_ps": ui_ps.tolist(), "offset_ps": offset_ps.tolist(), "pad_ui_ps": pad_ui_ps.tolist()}


def run_one(seed, corner, header, netlist, folder):
    """One run, seed None for no draws; the result is written to its folder too."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    result = {"seed": seed}
    try:
        deck = folder / "serializer.sp"
        result["devices"] = write_deck(deck, corner, header, netlist, Draws(seed))
        (folder / TABLE).unlink(missing_ok=True)
        log = spice.run_settled(deck, folder)
        result["cpu_s"] = spice.cpu_seconds(log)
        table = spice.read_table(folder / TABLE, ["time"] + [f"v({node})" for node in GATES + PADS], t_end=t_stop())
        result.update(evaluate(table))
    except (spice.SimulationError, NetlistError, SerializerError, OSError) as error:
        result["error"] = str(error)
    (folder / RESULT_FILE).write_text(json.dumps(result, indent=1) + "\n")
    return result


def read_result(path):
    """A run's result file, refused when missing, garbled, failed or short of a figure."""
    path = Path(path)
    if not path.is_file():
        raise SerializerError(f"result {path} missing")
    try:
        result = json.loads(path.read_text())
    except ValueError as error:
        raise SerializerError(f"result {path} is not JSON ({error})") from None
    if not isinstance(result, dict) or "seed" not in result:
        raise SerializerError(f"result {path} names no seed")
    if "error" in result:
        raise SerializerError(f"result {path}: {result['error']}")
    for name in ("ui_ps", "offset_ps", "pad_ui_ps"):
        values = result.get(name)
        if (not isinstance(values, list) or len(values) != PHASES
                or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values)):
            raise SerializerError(f"result {path}: {name} is {values!r}")
    return result


def show(name, value):
    if isinstance(value, int):
        return f"{name} = {value}"
    return f"{name} = {value:.4f}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mimet.serializer")
    parser.add_argument("--seeds", type=int, metavar="N",
                        help="development only: run the first N seeds, not a sign-off result")
    parser.add_argument("--workers", type=int, default=WORKERS, help="development only: runs at a time")
    args = parser.parse_args(argv)

    header, netlist, workdir = signoff_files("serializer")
    corner = Corner.from_env("serializer")
    started = cpu_seconds()
    wall = time.monotonic()

    seeds = SEEDS
    if args.seeds is not None:
        seeds = SEEDS[:args.seeds]
        print(f"serializer: {len(seeds)} seed(s) only, not a sign-off result", file=sys.stderr)

    runs = {None: workdir / "nominal"}
    runs.update({seed: workdir / f"seed{seed}" for seed in seeds})
    context = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(max_workers=args.workers, mp_context=context) as pool:
        jobs = [pool.submit(run_one, seed, corner, header, netlist, folder) for seed, folder in runs.items()]
        for job in jobs:
            job.result()

    results, failed = {}, False
    for seed, folder in runs.items():
        try:
            results[seed] = read_result(folder / RESULT_FILE)
        except SerializerError as error:
            print(f"serializer: FAIL: {'nominal run' if seed is None else f'seed {seed}'}: {error}",
                  file=sys.stderr)
            failed = True
    if failed:
        return 1

    nominal = results.pop(None)
    figures = {}
    for phase in range(PHASES):
        figures[f"nominal_ui{phase}_ps"] = nominal["ui_ps"][phase]
    for phase in range(PHASES):
        figures[f"nominal_pad_ui{phase}_ps"] = nominal["pad_ui_ps"][phase]
    for seed, result in results.items():
        for phase in range(PHASES):
            figures[f"seed{seed}_ui{phase}_ps"] = result["ui_ps"][phase]
        for phase in range(PHASES):
            figures[f"seed{seed}_pad_ui{phase}_ps"] = result["pad_ui_ps"][phase]
    figures.update(summarize(nominal, results))
    figures["devices_drawn"] = nominal["devices"]
    figures["cpu_run_max_s"] = max(result["cpu_s"] for result in [nominal, *results.values()])
    figures["cpu_s"] = cpu_seconds() - started
    figures["wall_s"] = time.monotonic() - wall
    for name, value in figures.items():
        print(show(name, value))

    # the link model takes these at ss; make serializer copies them into the model package
    offsets = [figures[f"worst_offset{phase}_ps"] for phase in range(PHASES)]
    mean = sum(offsets) / PHASES
    record = {"generated_by": "python3 -m mimet.serializer, bench serializer under signoff sim, copied by "
                              "make serializer; do not edit by hand",
              "run": f"bench serializer at {corner.name}, schematic, {len(results)} seeds",
              "worst_seed": figures["worst_seed"],
              "offsets_ps": [round(x - mean, 4) for x in offsets],
              "inputs_sha256": serializer_digest()}
    (workdir / OFFSETS_FILE.name).write_text(json.dumps(record, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
