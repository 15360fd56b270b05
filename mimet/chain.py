"""Model of the trim chain for the logic, characterised on transistor decks of the joined chain."""

import json
import math
import re
import resource
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import MISSING, dataclass, field, fields, replace
from pathlib import Path
from typing import Callable

import numpy as np

from mimet import merge, spice

ROOT = Path(__file__).resolve().parents[1]

BITS = 7
CODES = 1 << BITS
CENTRE = 64

CHAIN_OHM = 50.0
LEVEL_OHM = 1000.0
CLOCK_OHM = 50.0
VREF = 0.45
EDGE = 15e-12

# the comparator deck copies the replica's tap and divider as sources
TAP_OHM = 50.0
DIVIDER_OHM = 4e3
HOLD_FARAD = 2e-12

# two strobes a deck, and only the second is read: a strobe from the operating point
# trips about 0.35 mV away from every later one, whatever the time between strobes
FIRST_EDGE = 10e-12
STROBE_PERIOD = 600e-12
STROBE_HIGH = 335e-12
READ_SPAN = 330e-12
KICK_SPAN = 250e-12
# early ends for the benches' own characterisations, each run again to the full span when
# a strobe or window is still open: the second kickback window closes about 90 ps after its edge
SHORT_READ_SPAN = 250e-12
SHORT_KICK_SPAN = 140e-12
CHAIN_STEP = 4e-12
COMPARATOR_STEP = 2e-12

# the decision window runs from the clock edge until either regeneration node passes
# WINDOW_END of vdd, and the read and resolution levels are shares of vdd as well
WINDOW_END = 0.1
READ_LEVEL = 0.25
RESOLVED = 0.5

NOMINAL_TRIM_STEP_MV = 1.7
COARSE_CODES = (0, CENTRE, CODES - 1)
COARSE_TOLERANCE_MV = 1.0
COARSE_DECKS = 10
LINEAR_READ = 0.15
FINE_SPREAD_MV = (-0.6, -0.2, 0.2, 0.6)
FINE_ZONE_MV = 0.6
FINE_DECKS = 14
FINE_STEP_MV = 0.3
FINE_REACH_MV = 1.5

# Newton fails in this chain after any change of code, and the gmin stepping that follows
# takes about 600 iterations, so the decks go straight to dynamic source stepping. Stepping
# in 20 fixed steps failed at ss.
SOURCE_STEPPING = ".option noopiter gminsteps=0 srcsteps=1"
# same steps as SOURCE_STEPPING with the transient fallback off, so a failed point fails in
# seconds rather than after a long transient
NO_TRANSIENT_OP = "optran 0 0 1 0 1n 0"
OP_FAILED = re.compile(r"operating point could not|transient op failed|dc solution failed", re.IGNORECASE)

GENERATOR = ("mimet.chain.characterize on the joined transistor chain; the copies in tests/cases "
             "come from make chain-cases")


class ChainError(RuntimeError):
    pass


# levels and decks

def code_bits(prefix, code):
    return {f"{prefix}{i}": (code >> i) & 1 for i in range(BITS)}


def setting_levels(pu, pd, trim, sel0, sel1, sel2, cal_en=1):
    levels = {"cal_en": cal_en, "cal_sel0": sel0, "cal_sel1": sel1, "cal_sel2": sel2}
    levels.update(code_bits("pu", pu))
    levels.update(code_bits("pd", pd))
    levels.update(code_bits("trim", trim))
    return levels


@dataclass
class Files:
    header: Path
    netlist: Path
    workdir: Path
    replica: Path = ROOT / "cells" / "replica.sp"
    # rewrites each deck in place after it is written, for the mismatch bench's draws
    prepare: Callable | None = None
    # end of the offset decks after their second edge, run again to READ_SPAN when a strobe
    # has not resolved by then
    read_span: float = READ_SPAN
    klu: bool = False


def write_deck(files, path, text):
    path.write_text(text)
    if files.prepare is not None:
        files.prepare(path)


def folded_replica(netlist, folder):
    """The replica with the 24 slices of each leg folded into one instance.

    The chain decks apply no mismatch, so the slices are identical and the folded cell has
    the same operating point at a quarter of the CPU time. A deck that applies mismatch must
    include cells/replica.sp as drawn.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "replica_folded.sp"
    source = (ROOT / "cells" / "replica.sp").read_text()
    path.write_text(merge.fold(source, (), merge.multiplier_cells(Path(netlist).read_text())))
    return path


def chain_deck(files, params, levels, control, strobes=0, title="trim chain"):
    """Joined chain: regulator, replica with its switches and divider, rcal on its pad, StrongARM."""
    lines = [
        f"* {title}",
        f".include {files.header}",
        f".include {files.netlist}",
        f".include {files.replica}",
        "",
        "Vdd vdd 0 {vdd}",
        f"Vref vref_src 0 {VREF * params['vref_scale']:.6g}",
        f"Rref vref_src vref {LEVEL_OHM:g}",
        "Vidle idle_src 0 {vdd}",
        f"Ridle idle_src idle {LEVEL_OHM:g}",
        f"Rcal rcal 0 {CHAIN_OHM * params['rcal_scale']:.6g}",
        "Xpad rcal vdd 0 esd_pad",
        "Xreg vref idle vdrv vdd 0 regulator",
        SOURCE_STEPPING,
    ]
    if files.klu:
        lines.append(".option klu")
    for pin, level in levels.items():
        lines.append(f"V{pin} {pin}_src 0 {'{vdd}' if level else 0}")
        lines.append(f"R{pin} {pin}_src {pin} {LEVEL_OHM:g}")
    if strobes:
        width = STROBE_HIGH - EDGE
        lines.append(f"Vclk clk_src 0 pulse(0 {{vdd}} {FIRST_EDGE:.4g} {EDGE:.4g} {EDGE:.4g} "
                     f"{width:.4g} {STROBE_PERIOD:.4g})")
    else:
        lines.append("Vclk clk_src 0 0")
    lines += [
        f"Rclk clk_src clk {CLOCK_OHM:g}",
        "Xrep vdrv rcal cal_en cal_sel0 cal_sel1 cal_sel2 " + " ".join(f"pu{i}" for i in range(BITS))
        + " " + " ".join(f"pd{i}" for i in range(BITS)) + " inp inn vdd 0 replica",
        "Xcmp inp inn clk cal_en " + " ".join(f"trim{i}" for i in range(BITS)) + " cal_out vdd 0 strongarm",
    ]
    lines += ["", ".control"] + control + ["echo mimet_done", ".endc", ".end", ""]
    return "\n".join(lines)


def comparator_deck(files, params, jobs, common_mode, span=READ_SPAN):
    """One StrongARM a job, the tap-like source on inp and the divider on inn.

    Each job is (trim code, source difference in volts). Every comparator has its own clock
    resistor and its own enable and trim resistors, as in the chain, because a clock edge
    slowed by a shared load moved the offset by a few tenths of a millivolt.
    """
    width = STROBE_HIGH - EDGE
    lines = [
        "* strongarm offset against trim, tap and divider sources",
        f".include {files.header}",
        f".include {files.netlist}",
        "",
        SOURCE_STEPPING,
        "Vdd vdd 0 {vdd}",
        "Ven en_src 0 {vdd}",
        "Vhi hi 0 {vdd}",
        f"Vclk clk_src 0 pulse(0 {{vdd}} {FIRST_EDGE:.4g} {EDGE:.4g} {EDGE:.4g} {width:.4g} {STROBE_PERIOD:.4g})",
    ]
    for k, (code, delta) in enumerate(jobs):
        trims = []
        for i in range(BITS):
            lines.append(f"Rt{k}_{i} {'hi' if (code >> i) & 1 else '0'} t{k}_{i} {LEVEL_OHM:g}")
            trims.append(f"t{k}_{i}")
        lines += [
            f"Rclk{k} clk_src clk{k} {CLOCK_OHM:g}",
            f"Ren{k} en_src en{k} {LEVEL_OHM:g}",
            f"Vp{k} p{k}_src 0 {common_mode + delta:.9g}",
            f"Rp{k} p{k}_src inp{k} {{{TAP_OHM:g}*res_scale}}",
            f"Cp{k} inp{k} 0 {{{HOLD_FARAD:.4g}*cap_scale}}",
            f"Vn{k} n{k}_src 0 {2 * common_mode:.9g}",
            f"Rnh{k} n{k}_src inn{k} {{{DIVIDER_OHM:g}*res_scale}}",
            f"Rnl{k} inn{k} 0 {{{DIVIDER_OHM:g}*res_scale}}",
            f"Cn{k} inn{k} 0 {{{HOLD_FARAD:.4g}*cap_scale}}",
            f"Xcmp{k} inp{k} inn{k} clk{k} en{k} {' '.join(trims)} out{k} vdd 0 strongarm",
        ]
    columns = ["v(clk0)"] + [f"v(inp{k}) v(inn{k}) v(xcmp{k}.xp) v(xcmp{k}.xn)" for k in range(len(jobs))]
    stop = FIRST_EDGE + STROBE_PERIOD + span
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {stop:.4g} 0 {COMPARATOR_STEP:.3g}",
              "wrdata strobes.txt " + " ".join(columns),
              "echo mimet_done", ".endc", ".end", ""]
    return "\n".join(lines)


def run_deck(path, folder, log, partial=False):
    """Log of a deck, run again with gmin stepping if an operating point fails with source stepping.

    With partial, such a deck returns None instead and its caller reads what the log holds.
    """
    started = time.monotonic()
    try:
        text = spice.run(path, folder)
    except spice.SimulationError as error:
        deck = path.read_text()
        if SOURCE_STEPPING not in deck or not OP_FAILED.search(str(error)):
            raise
        if partial:
            log.append(f"{path.name}: a point failed with source stepping, {time.monotonic() - started:.1f} s")
            return None
        log.append(f"{path.name}: failed with source stepping, run again with gmin stepping")
        path.write_text(deck.replace(SOURCE_STEPPING + "\n", "").replace(NO_TRANSIENT_OP + "\n", ""))
        text = spice.run(path, folder)
    log.append(f"{path.name}: {time.monotonic() - started:.1f} s")
    return text


# readers

def read_columns(path, columns, min_rows=2):
    """Columns of a wrdata table with its vector names, the scale first."""
    path = Path(path)
    if not path.is_file():
        raise ChainError(f"table {path} missing")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not rows:
        raise ChainError(f"table {path} is empty")
    header = [name.lower() for name in rows[0]]
    missing = [name for name in columns if name.lower() not in header]
    if missing:
        raise ChainError(f"column(s) {missing} missing from {path}")
    body = rows[1:]
    if len(body) < min_rows:
        raise ChainError(f"{path} holds {len(body)} row(s), need {min_rows}")
    try:
        data = np.array(body, dtype=float)
    except ValueError:
        raise ChainError(f"{path} holds a row that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise ChainError(f"{path} holds a short row or a non-finite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ChainError(f"the scale of {path} is not increasing")
    table = {name: data[:, header.index(name.lower())] for name in columns}
    table["scale"] = data[:, 0]
    return table


# strobe analysis

def rising_edges(time_s, clock, vdd):
    above = clock > vdd / 2
    index = np.flatnonzero(~above[:-1] & above[1:])
    edges = []
    for i in index:
        fraction = (vdd / 2 - clock[i]) / (clock[i + 1] - clock[i])
        edges.append(time_s[i] + fraction * (time_s[i + 1] - time_s[i]))
    return edges


def first_crossing(time_s, signal, level, start):
    """First time after start at which signal reaches level, interpolated; None if never."""
    after = np.flatnonzero((time_s > start) & (signal >= level))
    if after.size == 0:
        return None
    i = after[0]
    if i == 0 or time_s[i - 1] < start or signal[i - 1] >= level:
        return time_s[i]
    fraction = (level - signal[i - 1]) / (signal[i] - signal[i - 1])
    return time_s[i - 1] + fraction * (time_s[i] - time_s[i - 1])


@dataclass
class Strobe:
    difference: float   # v(inp) - v(inn) averaged over the decision window, volts
    window_s: float
    read: float         # xp - xn when their mean reaches READ_LEVEL of vdd
    decision: int | None
    resolve_s: float | None


def analyse_strobe(time_s, inp, inn, xp, xn, edge, vdd):
    end = first_crossing(time_s, np.maximum(xp, xn), WINDOW_END * vdd, edge)
    if end is None or end <= edge:
        raise ChainError(f"comparator never left reset after the edge at {edge * 1e12:.1f} ps")
    grid = np.linspace(edge, end, 257)
    difference = float(np.mean(np.interp(grid, time_s, inp - inn)))
    read_at = first_crossing(time_s, (xp + xn) / 2, READ_LEVEL * vdd, edge)
    read = float(np.interp(read_at, time_s, xp - xn)) if read_at is not None else math.nan
    split = xp - xn
    resolve = first_crossing(time_s, np.abs(split), RESOLVED * vdd, edge)
    decision = None
    if resolve is not None:
        decision = int(np.interp(resolve, time_s, split) > 0)
    return Strobe(difference, end - edge, read, decision, None if resolve is None else resolve - edge)


# offset against trim

def log_law_trip(differences, resolve_times, decisions):
    """Trip of a comparator from decision times near it, t = t0 - tau*ln|d - trip|.

    Needs a decision of each sign; returns (trip, t0, tau).
    """
    d = np.asarray(differences, dtype=float)
    t = np.asarray(resolve_times, dtype=float)
    s = np.asarray(decisions)
    lows, highs = d[s == 0], d[s == 1]
    if lows.size == 0 or highs.size == 0 or len(d) < 3:
        raise ChainError("the decisions do not bracket the trip")
    low, high = lows.max(), highs.min()
    if low >= high:
        raise ChainError("the decisions are not monotonic in the input")

    def fit(trip):
        x = np.log(np.abs(d - trip))
        slope, intercept = np.polyfit(x, t, 1)
        return float(np.sum((t - (intercept + slope * x)) ** 2)), intercept, -slope

    span = high - low
    candidates = np.linspace(low + 1e-4 * span, high - 1e-4 * span, 201)
    for _ in range(3):
        errors = [fit(c)[0] for c in candidates]
        best = int(np.argmin(errors))
        left = candidates[max(best - 1, 0)]
        right = candidates[min(best + 1, len(candidates) - 1)]
        candidates = np.linspace(left, right, 41)
    trip = float(candidates[int(np.argmin([fit(c)[0] for c in candidates]))])
    _, t0, tau = fit(trip)
    if not tau > 0:
        raise ChainError("decision times do not grow towards the trip")
    return trip, t0, tau


def next_guess(points, tolerance, linear):
    """Regula falsi on the read differential against the window difference.

    points are (difference, read) pairs in volts, and reads beyond linear are taken as
    saturated; returns the next difference and whether a point already lies within
    tolerance of it.
    """
    points = sorted(points)
    below = [p for p in points if p[1] < 0]
    above = [p for p in points if p[1] > 0]
    if any(p[1] == 0 for p in points):
        return next(p[0] for p in points if p[1] == 0), True
    if below and above:
        low, high = max(below), min(above)
        width = high[0] - low[0]
        if abs(low[1]) > linear and abs(high[1]) > linear:
            estimate = (low[0] + high[0]) / 2
        else:
            estimate = low[0] - low[1] * width / (high[1] - low[1])
            estimate = min(max(estimate, low[0] + 0.05 * width), high[0] - 0.05 * width)
        done = width < tolerance or min(abs(estimate - p[0]) for p in points) < tolerance / 4
        return estimate, done
    closest = min(points, key=lambda p: abs(p[1]))
    direction = -1 if closest[1] > 0 else 1
    step = 0.004 if abs(closest[1]) < linear else 0.02
    if len(points) >= 2 and points[-1][0] != points[0][0]:
        slope = (points[-1][1] - points[0][1]) / (points[-1][0] - points[0][0])
        if slope > 0 and abs(closest[1]) < linear:
            step = 1.5 * abs(closest[1] / slope)
        else:
            step = 2 * (points[-1][0] - points[0][0])
    return closest[0] + direction * min(max(step, tolerance), 0.05), False


def comparator_offsets(files, params, vdd, log):
    """Input-referred offset in mV at a few trim codes, positive towards cal_out = 1."""
    common_mode = VREF * params["vref_scale"] / 2
    counter = iter(range(1000))

    def strobes(jobs, name, span):
        folder = files.workdir / "comparator"
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{name}.sp"
        write_deck(files, path, comparator_deck(files, params, jobs, common_mode, span))
        run_deck(path, folder, log)
        table_path = folder / f"{name}.txt"
        (folder / "strobes.txt").replace(table_path)
        columns = ["v(clk0)"]
        for k in range(len(jobs)):
            columns += [f"v(inp{k})", f"v(inn{k})", f"v(xcmp{k}.xp)", f"v(xcmp{k}.xn)"]
        table = read_columns(table_path, columns)
        if span < READ_SPAN:
            # the step onto the early stop differs from that of the full deck, so only the
            # points before it are read, and they match the full deck's row for row
            table = {column: values[:-1] for column, values in table.items()}
        edges = rising_edges(table["scale"], table["v(clk0)"], vdd)
        if len(edges) < 2:
            raise ChainError(f"{path.name}: {len(edges)} clock edge(s), expected 2")
        return [analyse_strobe(table["scale"], table[f"v(inp{k})"], table[f"v(inn{k})"],
                               table[f"v(xcmp{k}.xp)"], table[f"v(xcmp{k}.xn)"], edges[1], vdd)
                for k in range(len(jobs))]

    def run(jobs):
        index = next(counter)
        name = f"comparator_{index}"
        results = None
        if files.read_span < READ_SPAN:
            try:
                results = strobes(jobs, name, files.read_span)
            except ChainError as error:
                log.append(f"{name}: {error}")
            if results is not None and not all(s.resolve_s is not None and math.isfinite(s.read) for s in results):
                results = None
            if results is None:
                log.append(f"{name}: a strobe unresolved {files.read_span * 1e12:.0f} ps after its edge, "
                           f"run again to {READ_SPAN * 1e12:.0f} ps")
                name += "_full"
        if results is None:
            results = strobes(jobs, name, READ_SPAN)
        for (code, delta), strobe in zip(jobs, results):
            log.append(f"comparator deck {index}: trim {code} source {1e3 * delta:+.4f} mV "
                       f"window {1e3 * strobe.difference:+.4f} mV read {1e3 * strobe.read:+.2f} mV "
                       f"decision {strobe.decision} resolve "
                       f"{'-' if strobe.resolve_s is None else f'{strobe.resolve_s * 1e12:.2f} ps'}")
        return results

    # coarse offsets
    trips = {}
    points = {code: [] for code in COARSE_CODES}
    guesses = {code: -NOMINAL_TRIM_STEP_MV * 1e-3 * (code - (CENTRE - 0.5)) for code in COARSE_CODES}
    shift = {code: 0.0 for code in COARSE_CODES}
    for _ in range(COARSE_DECKS):
        pending = [code for code in COARSE_CODES if code not in trips]
        if not pending:
            break
        jobs = [(code, guesses[code] + shift[code]) for code in pending]
        for (code, delta), strobe in zip(jobs, run(jobs)):
            if not math.isfinite(strobe.read):
                raise ChainError(f"trim {code}: regeneration never reached the read level")
            # the source-to-window shift is the deck's own kickback, carried to the next guess
            shift[code] = delta - strobe.difference
            points[code].append((strobe.difference, strobe.read))
            estimate, done = next_guess(points[code], COARSE_TOLERANCE_MV * 1e-3, LINEAR_READ * vdd)
            guesses[code] = estimate
            if done:
                trips[code] = estimate
    if len(trips) != len(COARSE_CODES):
        missing = sorted(set(COARSE_CODES) - set(trips))
        raise ChainError(f"coarse comparator trips at trim {missing} not found in {COARSE_DECKS} decks")

    # fine offsets near zero
    # the trip falls as the code rises, so it crosses zero above CENTRE when positive there
    slope = (trips[0] - trips[CODES - 1]) / (CODES - 1)
    zero = CENTRE + trips[CENTRE] / slope
    if not 2 <= zero <= CODES - 3:
        raise ChainError(f"offset trim reaches zero at code {zero:.1f}, outside the range")
    base = int(math.floor(zero))
    fine = [base - 1, base, base + 1, base + 2]
    anchor = int(round(zero))
    estimate = {code: trips[CENTRE] - slope * (code - CENTRE) for code in fine}
    shift = {code: shift[CENTRE] for code in fine}
    samples = {code: [] for code in fine}
    law = None
    fine_trips = {}
    for _ in range(FINE_DECKS):
        jobs = []
        if law is None:
            jobs += [(anchor, estimate[anchor] + shift[anchor] + 1e-3 * s) for s in FINE_SPREAD_MV]
        jobs += [(code, estimate[code] + shift[code]) for code in fine
                 if code not in fine_trips and (code != anchor or law is not None)]
        if not jobs:
            break
        for (code, delta), strobe in zip(jobs, run(jobs)):
            shift[code] = delta - strobe.difference
            if strobe.decision is not None:
                samples[code].append((strobe.difference, strobe.resolve_s, strobe.decision))
            else:
                # a strobe still open at the end of the deck sits on the trip
                fine_trips.setdefault(code, strobe.difference)
        if law is None:
            try:
                trip, t0, tau = log_law_trip(*zip(*samples[anchor]))
            except (ChainError, TypeError, ValueError):
                decisions = {s for _, _, s in samples[anchor]}
                step = 2 * max(abs(s) for s in FINE_SPREAD_MV) * 1e-3
                if decisions == {1}:
                    estimate = {c: e - step for c, e in estimate.items()}
                elif decisions == {0}:
                    estimate = {c: e + step for c, e in estimate.items()}
                samples[anchor] = []
                continue
            law = (t0, tau)
            fine_trips[anchor] = trip
        t0, tau = law
        for code in fine:
            if code in fine_trips or not samples[code]:
                continue
            highs = [(d, t) for d, t, s in samples[code] if s == 1]
            lows = [(d, t) for d, t, s in samples[code] if s == 0]
            if highs and lows and min(highs)[0] > max(lows)[0]:
                # one strobe each side: the ratio of their distances needs tau only, and t0
                # moves from code to code by more than tau at ff
                (above, t_above), (below, t_below) = min(highs), max(lows)
                ratio = math.exp((t_above - t_below) / tau)
                trip = (below + ratio * above) / (1 + ratio)
                width = above - below
                if width <= 2 * FINE_ZONE_MV * 1e-3:
                    fine_trips[code] = trip
                else:
                    # a far strobe has lost its log law, so keep the guess off the bracket ends
                    estimate[code] = min(max(trip, below + width / 4), above - width / 4)
                continue
            difference, resolve, decision = min(samples[code], key=lambda s: s[0] if s[2] else -s[0])
            distance = math.exp((t0 - resolve) / tau)
            if len(samples[code]) > 1:
                # t0 of another code can hold the guess in place, and a backward trim step puts
                # a code millivolts off the line, so the step doubles until a strobe lands on
                # the other side
                distance = max(distance, FINE_STEP_MV * 1e-3 * 2 ** min(len(samples[code]) - 2, 5))
            trip = difference - (1 if decision else -1) * distance
            if distance <= FINE_ZONE_MV * 1e-3 and len(samples[code]) == 1:
                fine_trips[code] = trip
            else:
                estimate[code] = trip

        # widen past both dhi/dlo inputs
        if set(fine_trips) == set(fine):
            lowest, highest = min(fine), max(fine)
            local = (fine_trips[lowest] - fine_trips[highest]) / (highest - lowest)
            added = []
            if -fine_trips[lowest] > -FINE_REACH_MV * 1e-3 and lowest > 1:
                added.append((lowest - 1, fine_trips[lowest] + local))
            if -fine_trips[highest] < FINE_REACH_MV * 1e-3 and highest < CODES - 2:
                added.append((highest + 1, fine_trips[highest] - local))
            if not added:
                break
            for code, guess in added:
                fine.append(code)
                estimate[code] = guess
                shift[code] = shift[anchor]
                samples[code] = []
    if set(fine_trips) != set(fine):
        missing = sorted(set(fine) - set(fine_trips))
        raise ChainError(f"fine comparator trips at trim {missing} not found in {FINE_DECKS} decks")

    table = dict(fine_trips)
    for code in (0, CODES - 1):
        table[code] = trips[code]
    if min(abs(CENTRE - code) for code in fine) > 4:
        table[CENTRE] = trips[CENTRE]
    codes = sorted(table)
    offsets = [-1e3 * table[code] for code in codes]
    falls = [f"{a}-{b}" for a, b, x, y in zip(codes, codes[1:], offsets, offsets[1:]) if y <= x]
    if falls:
        log.append(f"comparator offset falls from trim {', '.join(falls)}")
    nearest = min(fine, key=lambda code: abs(fine_trips[code]))
    return codes, offsets, nearest


# chain decks

LEG_CODES = (0, 32, 64, 96, CODES - 1)
LEG_NODES = ("v(vdrv)", "v(inp)", "v(inn)", "v(xrep.pu_pad)", "v(xrep.top)", "v(xrep.tap)", "v(rcal)",
             "v(xrep.pd_pad)", "v(xrep.div)", "v(xrep.xup0.mid)", "v(xrep.xdn0.mid)")
# inputs that the offset-trim and ready-check modes route to the comparator
MODE_NODES = ("v(xrep.dhi)", "v(xrep.dlo)", "v(xrep.xsw.qlo)", "v(xrep.xsw.qhi)")


def points_control(params, settings, indices, nodes, stepping=True):
    control = [NO_TRANSIENT_OP] if stepping else []
    previous = settings[indices[0]]
    for index in indices:
        levels = settings[index]
        for pin, level in levels.items():
            if level != previous[pin]:
                control.append(f"alter @v{pin}[dc] = {params['vdd'] if level else 0:g}")
        previous = levels
        control.append("op")
        for number, node in enumerate(nodes):
            control.append(f"let p{index}_{number} = {node}")
        control.append("print " + " ".join(f"p{index}_{number}" for number in range(len(nodes))))
    return control


def read_points(text, indices, nodes):
    """Points whose every node was printed; a failed point prints none, its let finding no vector."""
    values = spice.measures(text)
    found = {}
    for index in indices:
        row = [values.get(f"p{index}_{number}") for number in range(len(nodes))]
        if all(value is not None and math.isfinite(value) for value in row):
            found[index] = row
    return found


def operating_points(files, params, name, settings, log, nodes=LEG_NODES):
    """Node voltages at each setting, one operating point each in one ngspice run.

    A point can fail with source stepping after the points before it and still converge as the
    first point of a new run, so the points that failed are run again from there. A point that
    fails first in a run goes on alone to gmin stepping, and fails the deck if that fails too.
    """
    folder = files.workdir / "chain"
    folder.mkdir(parents=True, exist_ok=True)
    found = {}
    pending = list(range(len(settings)))
    while pending:
        first = pending[0]
        path = folder / (f"{name}.sp" if first == 0 else f"{name}_{first}.sp")
        write_deck(files, path, chain_deck(files, params, settings[first],
                                           points_control(params, settings, pending, nodes), title=name))
        text = run_deck(path, folder, log, partial=True)
        if text is None:
            text = (folder / f"{path.stem}.log").read_text(errors="replace")
        found.update(read_points(text, pending, nodes))

        if first not in found:
            log.append(f"{name}: point {first} failed first in a run, run alone with gmin stepping")
            path = folder / f"{name}_{first}_gmin.sp"
            deck = chain_deck(files, params, settings[first], points_control(params, settings, [first], nodes, False),
                              title=name)
            write_deck(files, path, deck.replace(SOURCE_STEPPING + "\n", ""))
            found.update(read_points(run_deck(path, folder, log), [first], nodes))
            if first not in found:
                raise ChainError(f"{name}: point {first} printed no operating point")
        pending = [index for index in pending if index not in found]
    return {node: np.array([found[index][number] for index in range(len(settings))])
            for number, node in enumerate(nodes)}


def leg_model(levels, params, sel0, codes=LEG_CODES):
    """Leg against every code from a few: the fingers add conductance between the pad and the
    slice's mid node, interpolated in code, and the data switch is interpolated likewise."""
    resistor = CHAIN_OHM * params["res_scale"]
    current = (levels["v(xrep.pu_pad)"] - levels["v(xrep.top)"]) / resistor
    if np.any(current <= 0):
        raise ChainError("chain current is not positive at every code measured")
    if sel0:
        pad, mid = levels["v(xrep.pd_pad)"], levels["v(xrep.xdn0.mid)"]
        network = current / (pad - mid)
        switch = mid / current
    else:
        pad, mid = levels["v(xrep.pu_pad)"], levels["v(xrep.xup0.mid)"]
        network = current / (mid - pad)
        switch = (levels["v(vdrv)"] - mid) / current
    if np.any(network <= 0) or np.any(switch <= 0):
        raise ChainError("a leg conducts the wrong way at a code measured")
    every = np.arange(CODES)
    return np.interp(every, codes, switch) + 1 / np.interp(every, codes, network), current


def zero_code(difference_mv, rising=True):
    """First code past zero in the search direction."""
    values = np.asarray(difference_mv) * (1 if rising else -1)
    above = np.flatnonzero(values > 0)
    if above.size == 0 or above[0] == 0:
        raise ChainError("the chain difference does not cross zero inside the code range")
    return int(above[0])


def strobe_deck(files, params, vdd, name, levels, log, span=KICK_SPAN, transient_op=True):
    """Joined chain from its operating point with two strobes.

    Returns inp - inn at the operating point (volts), both strobes, and cal_out at the end.
    Without transient_op an operating point that fails with source stepping goes straight
    to the run with gmin stepping.
    """
    folder = files.workdir / "chain"
    folder.mkdir(parents=True, exist_ok=True)
    stop = FIRST_EDGE + STROBE_PERIOD + span
    columns = ["v(clk)", "v(inp)", "v(inn)", "v(xcmp.xp)", "v(xcmp.xn)", "v(cal_out)"]
    path = folder / f"{name}.sp"
    # a step of 4 ps sometimes ends in 'timestep too small' during regeneration, and 2 ps
    # has always finished, so the deck is run again at 2 ps rather than always
    for step in (CHAIN_STEP, COMPARATOR_STEP):
        control = [] if transient_op else [NO_TRANSIENT_OP]
        control += ["set wr_singlescale", "set wr_vecnames", f"tran 1p {stop:.4g} 0 {step:.3g}",
                    f"wrdata {name}.txt " + " ".join(columns)]
        write_deck(files, path, chain_deck(files, params, levels, control, strobes=2, title=name))
        try:
            run_deck(path, folder, log)
            break
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or step == COMPARATOR_STEP:
                raise
            log.append(f"{name}: timestep too small at {step * 1e12:.0f} ps, run again")
    table = read_columns(folder / f"{name}.txt", columns)
    edges = rising_edges(table["scale"], table["v(clk)"], vdd)
    if len(edges) < 2:
        raise ChainError(f"{name}: {len(edges)} clock edge(s), expected 2")
    static = table["v(inp)"][0] - table["v(inn)"][0]
    strobes = [analyse_strobe(table["scale"], table["v(inp)"], table["v(inn)"], table["v(xcmp.xp)"],
                              table["v(xcmp.xn)"], edge, vdd) for edge in edges[:2]]
    return static, strobes, float(table["v(cal_out)"][-1])


def kickback(files, params, vdd, name, levels, log, span=KICK_SPAN, transient_op=True):
    """Error of inp - inn at the decision against its operating point, both strobes, in mV.

    A span shorter than KICK_SPAN ends the deck soon after the second decision window, and
    the deck runs again to KICK_SPAN if that window has not closed by then.
    """
    try:
        static, strobes, _ = strobe_deck(files, params, vdd, name, levels, log, span, transient_op)
    except ChainError as error:
        if span >= KICK_SPAN:
            raise
        log.append(f"{name}: {error} within {span * 1e12:.0f} ps, run again to {KICK_SPAN * 1e12:.0f} ps")
        static, strobes, _ = strobe_deck(files, params, vdd, name, levels, log, KICK_SPAN, transient_op)
    errors = [1e3 * (strobe.difference - static) for strobe in strobes]
    log.append(f"{name}: static {1e3 * static:+.4f} mV, error {errors[0]:+.4f} mV first strobe, "
               f"{errors[1]:+.4f} mV second")
    return errors, 1e3 * static


# the model

def interpolate(x, xs, ys):
    xs = np.asarray(xs, dtype=float)
    ys = np.asarray(ys, dtype=float)
    if x <= xs[0]:
        return float(ys[0] + (x - xs[0]) * (ys[1] - ys[0]) / (xs[1] - xs[0]))
    if x >= xs[-1]:
        return float(ys[-1] + (x - xs[-1]) * (ys[-1] - ys[-2]) / (xs[-1] - xs[-2]))
    return float(np.interp(x, xs, ys))


@dataclass
class ChainModel:
    corner: str
    vdd: float
    vdrv: float
    pu_difference_mv: list
    pu_ohm: list
    pu_divider_ratio: float
    pd_ohm: list
    pd_vdrv: float
    pd_divider_ratio: float
    top_ohm: float
    bottom_ohm: float
    pd_reference_pu: int
    pd_correction_mv: list
    trim_difference_mv: list
    ready_divider_ratio: float
    ready_low_v: float
    ready_high_v: float
    offset_codes: list
    offset_mv: list
    kickback_mv: dict
    source: str = "synthetic"
    figures: dict = field(default_factory=dict)
    extra_offset_mv: float = 0.0
    stuck: int | None = None
    vdrv_override: float | None = None
    rcal_open: bool = False

    FAULTS = ("extra_offset_mv", "stuck", "vdrv_override", "rcal_open")

    def offset(self, trim):
        return interpolate(trim, self.offset_codes, self.offset_mv) + self.extra_offset_mv

    def supply_scale(self):
        return 1.0 if self.vdrv_override is None else self.vdrv_override / self.vdrv

    def pd_difference_mv(self, pu, pd):
        """tap - div with the pull-down under trim, from the chain's own divider equation."""
        lower = self.bottom_ohm + self.pd_ohm[pd]
        ratio = lower / (self.pu_ohm[pu] + self.top_ohm + lower)
        return 1e3 * self.pd_vdrv * (ratio - self.pd_divider_ratio) + self.pd_correction_mv[pd]

    def difference_mv(self, pu, pd, sel0, sel1, sel2):
        """inp - inn at the decision, mV."""
        vdrv = self.vdrv * self.supply_scale()
        if sel2 and sel0:
            # ready check
            divider = self.ready_divider_ratio * vdrv
            if sel1:
                return 1e3 * (self.ready_high_v - divider)
            return 1e3 * (divider - self.ready_low_v)
        if sel2:
            return self.trim_difference_mv[sel1] * self.supply_scale() + self.kickback_mv["trim"][sel1]
        leg = "pd" if sel0 else "pu"
        if sel0:
            straight = self.pd_difference_mv(pu, pd) * self.supply_scale()
        elif self.rcal_open:
            straight = 1e3 * vdrv * (1 - self.pu_divider_ratio)
        else:
            straight = self.pu_difference_mv[pu] * self.supply_scale()
        return (-straight if sel1 else straight) + self.kickback_mv[leg][sel1]

    def decide(self, pu, pd, trim, sel0, sel1, sel2, cal_en=1):
        if self.stuck is not None:
            return int(self.stuck)
        if not cal_en:
            return 0
        for name, value in (("pu", pu), ("pd", pd), ("trim", trim)):
            if not 0 <= int(value) < CODES:
                raise ValueError(f"{name} code {value} outside 0..{CODES - 1}")
        total = self.difference_mv(int(pu), int(pd), int(sel0), int(sel1), int(sel2)) + self.offset(int(trim))
        return int(total > 0)

    # reading and writing

    def to_json(self, path):
        data = {"generator": GENERATOR}
        data.update({f.name: getattr(self, f.name) for f in fields(self)})
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ChainError(f"chain model {path} missing")
        try:
            data = json.loads(path.read_text())
        except ValueError as error:
            raise ChainError(f"chain model {path} is not JSON ({error})") from None
        if not isinstance(data, dict):
            raise ChainError(f"chain model {path} is not a JSON object")
        data.pop("generator", None)
        names = {f.name for f in fields(cls)}
        required = {f.name for f in fields(cls) if f.default is MISSING and
                    f.default_factory is MISSING}
        unknown = set(data) - names
        missing = required - set(data)
        if unknown or missing:
            raise ChainError(f"chain model {path}: missing {sorted(missing)}, unknown {sorted(unknown)}")
        model = cls(**data)
        model.check()
        return model

    def check(self):
        """Raise ChainError on a table of the wrong length or a value that is not a finite number."""
        def numbers(name, values, length=None):
            if not isinstance(values, list) or (length is not None and len(values) != length):
                raise ChainError(f"chain model: {name} must be a list of {length or 'some'} numbers")
            for value in values:
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise ChainError(f"chain model: {name} holds {value!r}")

        for name in ("pu_difference_mv", "pu_ohm", "pd_ohm", "pd_correction_mv"):
            numbers(name, getattr(self, name), CODES)
        numbers("trim_difference_mv", self.trim_difference_mv, 2)
        numbers("offset_codes", self.offset_codes)
        numbers("offset_mv", self.offset_mv, len(self.offset_codes))
        if len(self.offset_codes) < 2 or any(b <= a for a, b in zip(self.offset_codes, self.offset_codes[1:])):
            raise ChainError("chain model: offset_codes must rise, with at least two entries")
        for name in ("vdd", "vdrv", "pu_divider_ratio", "pd_vdrv", "pd_divider_ratio", "top_ohm", "bottom_ohm",
                     "ready_divider_ratio", "ready_low_v", "ready_high_v", "extra_offset_mv"):
            numbers(name, [getattr(self, name)])
        if not isinstance(self.kickback_mv, dict) or set(self.kickback_mv) != {"pu", "pd", "trim"}:
            raise ChainError("chain model: kickback_mv needs pu, pd and trim")
        for name, values in self.kickback_mv.items():
            numbers(f"kickback_mv.{name}", values, 2)
        if not isinstance(self.pd_reference_pu, int) or not 0 <= self.pd_reference_pu < CODES:
            raise ChainError("chain model: pd_reference_pu must be a code")
        if min(self.pu_ohm + self.pd_ohm) <= 0 or self.vdrv <= 0:
            raise ChainError("chain model: a leg or vdrv is not positive")
        if self.stuck not in (None, 0, 1):
            raise ChainError(f"chain model: stuck must be None, 0 or 1, got {self.stuck!r}")

    # analytic chain for tests

    @classmethod
    def synthetic(cls, corner="tt"):
        """Chain from nominal values: trim fingers of equal conductance, 6-ohm data switches, ideal divider."""
        vdd, code, step, offset_mv = {"tt": (0.70, 57, 0.26, 1.6), "ss": (0.665, 96, 0.20, -2.1),
                                      "ff": (0.735, 26, 0.34, 3.2)}[corner]
        switch = 6.0
        unit = step / (CHAIN_OHM - switch) ** 2
        base = 1 / (CHAIN_OHM - switch) - code * unit
        legs = [switch + 1 / (base + c * unit) for c in range(CODES)]
        vdrv = VREF
        top = bottom = CHAIN_OHM + 4.0
        rcal = CHAIN_OHM
        pu_difference = [1e3 * vdrv * ((bottom + rcal) / (leg + top + bottom + rcal) - 0.5) for leg in legs]
        offset_codes = [0, 32, 64, 96, 127]
        offset_mv = [offset_mv + NOMINAL_TRIM_STEP_MV * (c - CENTRE) for c in offset_codes]
        return cls(corner=corner, vdd=vdd, vdrv=vdrv, pu_difference_mv=pu_difference, pu_ohm=legs,
                   pu_divider_ratio=0.5, pd_ohm=list(legs), pd_vdrv=vdrv, pd_divider_ratio=0.5, top_ohm=top,
                   bottom_ohm=bottom, pd_reference_pu=code, pd_correction_mv=[0.0] * CODES,
                   trim_difference_mv=[0.9, -0.9], ready_divider_ratio=0.5, ready_low_v=vdd / 4,
                   ready_high_v=13 * vdd / 32, offset_codes=offset_codes, offset_mv=offset_mv,
                   kickback_mv={"pu": [0.0, 0.0], "pd": [0.0, 0.0], "trim": [0.0, 0.0]}, source="synthetic")



# characterisation

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def characterize(corner, header, netlist, workdir, replica=None, prepare=None, leg_codes=LEG_CODES,
                 mode_points=True, kick_span=KICK_SPAN, transient_op=True, read_span=READ_SPAN, kick_klu=False):
    """ChainModel of the joined chain at one corner, from transistor decks.

    The defaults measure the legs over the whole code range and each select mode at its own
    operating point. A caller whose trips lie well inside the range can measure fewer codes
    (leg_codes). Outside them the model holds each leg at its end value, so a decision there
    keeps its sign, and a trip outside them fails. Without mode_points the offset-trim and
    ready-check inputs are read at the centre pull-up point. kick_span and transient_op are
    passed to the kickback decks, and kick_klu solves them with KLU. An offset deck ends
    read_span after its second edge and runs again to READ_SPAN if a strobe is still open.
    """
    leg_codes = tuple(leg_codes)
    if CENTRE not in leg_codes or list(leg_codes) != sorted(set(leg_codes)) or len(leg_codes) < 2:
        raise ValueError(f"leg codes {leg_codes} must rise and hold {CENTRE}")
    started = cpu_seconds()
    wall = time.monotonic()
    files = Files(Path(header), Path(netlist), Path(workdir), prepare=prepare, read_span=read_span)
    files.workdir.mkdir(parents=True, exist_ok=True)
    files.replica = Path(replica) if replica is not None else folded_replica(netlist, files.workdir)
    params = dict(corner.params)
    params["vdd"] = corner.vdd
    vdd = corner.vdd
    log = []

    centre = leg_codes.index(CENTRE)

    with ThreadPoolExecutor(max_workers=2) as pool:
        offsets = pool.submit(comparator_offsets, files, params, vdd, log)

        # pull-up against rcal, with the offset-trim and ready-check levels
        settings = [setting_levels(code, CENTRE, CENTRE, 0, 0, 0) for code in leg_codes]
        if mode_points:
            settings += [setting_levels(CENTRE, CENTRE, CENTRE, 0, 0, 1),
                         setting_levels(CENTRE, CENTRE, CENTRE, 1, 0, 1),
                         setting_levels(CENTRE, CENTRE, CENTRE, 1, 1, 1)]
            pu_points = operating_points(files, params, "pu_legs", settings, log)
            modes = {node: values[len(leg_codes):] for node, values in pu_points.items()}
            pu_points = {node: values[:len(leg_codes)] for node, values in pu_points.items()}
            trim_difference = 1e3 * (modes["v(inp)"][0] - modes["v(inn)"][0])
            ready = (modes["v(inp)"][1] / modes["v(vdrv)"][1], modes["v(inn)"][1], modes["v(inp)"][2])
        else:
            # the select gates pass no current, so each mode would route nodes of the centre point
            pu_points = operating_points(files, params, "pu_legs", settings, log, nodes=LEG_NODES + MODE_NODES)
            at = {node: values[centre] for node, values in pu_points.items()}
            trim_difference = 1e3 * (at["v(xrep.dhi)"] - at["v(xrep.dlo)"])
            ready = (at["v(xrep.div)"] / at["v(vdrv)"], at["v(xrep.xsw.qlo)"], at["v(xrep.xsw.qhi)"])
        pu_ohm, pu_current = leg_model(pu_points, params, 0, leg_codes)
        current = pu_current[centre]
        vdrv = float(pu_points["v(vdrv)"][centre])
        pu_ratio = float(pu_points["v(xrep.div)"][centre] / vdrv)
        top_r = float((pu_points["v(xrep.pu_pad)"][centre] - pu_points["v(xrep.tap)"][centre]) / current)
        lower = float(pu_points["v(xrep.tap)"][centre] / current)
        pu_difference = 1e3 * vdrv * (lower / (pu_ohm + top_r + lower) - pu_ratio)
        pu_code = zero_code(pu_difference, rising=True)

        # pull-down against the pull-up at its trip
        settings = [setting_levels(pu_code, code, CENTRE, 1, 0, 0) for code in leg_codes]
        pd_points = operating_points(files, params, "pd_legs", settings, log)
        pd_ohm, pd_current = leg_model(pd_points, params, 1, leg_codes)
        current = pd_current[centre]
        pd_vdrv = float(pd_points["v(vdrv)"][centre])
        top = float((pd_points["v(xrep.pu_pad)"][centre] - pd_points["v(xrep.tap)"][centre]) / current)
        bottom = float((pd_points["v(xrep.tap)"][centre] - pd_points["v(xrep.pd_pad)"][centre]) / current)

        offset_codes, offset_mv, trim = offsets.result()
        model = ChainModel(
            corner=corner.name, vdd=vdd, vdrv=vdrv, pu_difference_mv=[float(v) for v in pu_difference],
            pu_ohm=[float(v) for v in pu_ohm], pu_divider_ratio=pu_ratio,
            pd_ohm=[float(v) for v in pd_ohm], pd_vdrv=pd_vdrv,
            pd_divider_ratio=float(pd_points["v(xrep.div)"][centre] / pd_vdrv),
            top_ohm=top, bottom_ohm=bottom, pd_reference_pu=pu_code, pd_correction_mv=[0.0] * CODES,
            # the select gates pass no current, so the swapped dhi - dlo is the straight one negated
            trim_difference_mv=[float(trim_difference), float(-trim_difference)],
            ready_divider_ratio=float(ready[0]), ready_low_v=float(ready[1]), ready_high_v=float(ready[2]),
            offset_codes=offset_codes, offset_mv=offset_mv,
            kickback_mv={"pu": [0.0, 0.0], "pd": [0.0, 0.0], "trim": [0.0, 0.0]},
            source=f"transistor decks at {corner.name}")
        pd_code = zero_code([model.pd_difference_mv(pu_code, code) for code in range(CODES)], rising=False)

        # kickback at the trips, both orders
        kick_files = replace(files, klu=True) if kick_klu else files
        jobs = {}
        for leg, sel0 in (("pu", 0), ("pd", 1)):
            for sel1 in (0, 1):
                levels = setting_levels(pu_code, pd_code if sel0 else CENTRE, trim, sel0, sel1, 0)
                name = f"kick_{leg}_{'swapped' if sel1 else 'straight'}"
                jobs[(leg, sel1)] = pool.submit(kickback, kick_files, params, vdd, name, levels, log, kick_span,
                                                transient_op)
        kicks = {key: job.result() for key, job in jobs.items()}

    # the kickback decks start from the operating point at each trip, which anchors the
    # equation there
    pu_anchor = kicks[("pu", 0)][1] - model.pu_difference_mv[pu_code]
    model.pu_difference_mv = [v + pu_anchor for v in model.pu_difference_mv]
    pd_anchor = kicks[("pd", 0)][1] - model.pd_difference_mv(pu_code, pd_code)
    model.pd_correction_mv = [pd_anchor] * CODES
    model.kickback_mv = {"pu": [kicks[("pu", 0)][0][1], kicks[("pu", 1)][0][1]],
                         "pd": [kicks[("pd", 0)][0][1], kicks[("pd", 1)][0][1]], "trim": [0.0, 0.0]}
    model.check()
    model.figures = {
        "cpu_s": round(cpu_seconds() - started, 1),
        "wall_s": round(time.monotonic() - wall, 1),
        "pu_zero_code": pu_code,
        "pd_zero_code": pd_code,
        "trim_zero_code": trim,
        "pu_anchor_mv": round(pu_anchor, 4),
        "pd_anchor_mv": round(pd_anchor, 4),

        "kickback_first_strobe_mv": {f"{leg}_{'swapped' if sel1 else 'straight'}": round(kicks[(leg, sel1)][0][0], 4)
                                     for leg, sel1 in kicks},
    }
    (files.workdir / "chain_log.txt").write_text("\n".join(log) + "\n")
    return model
