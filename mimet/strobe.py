"""Code lines against the comparator strobe: each line stepped on its full load, strobed SETTLE_STROBE clocks later."""

import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mimet import chain, merge, spice
from mimet.chain import BITS, CENTRE, CHAIN_OHM, CLOCK_OHM, CODES, EDGE, LEVEL_OHM, VREF, ChainError
from mimet.corner import Corner, signoff_files

ROOT = Path(__file__).resolve().parents[1]
REGISTERS = ROOT / "rtl" / "mimet_regs.sv"
DRIVER = ROOT / "cells" / "sst_driver.sp"
POST_LEGS = 14

# the logic counts in the 1 GHz word clock
CLOCK_PERIOD = 1e-9

# cal_clk reaches the port SETTLE_STROBE + 2 clocks after the code: the strobe block raises its
# clock a cycle after its count runs out, and the sequencer's output register adds one more
LATENCY_CLOCKS = 2

# the previous decision's strobe comes first, because a strobe straight from the operating
# point keeps a memory of the inputs there; the next trial reaches the port a clock after
# cal_clk falls, and cal_clk is high for HIGH_CLOCKS
FIRST_STROBE = 0.5e-9
HIGH_CLOCKS = 4
FALL_TO_CODE_CLOCKS = 1
FALL_SPAN = 100e-12

# the logic reads cal_out through two flops, so the comparator must resolve within a clock
READ_SPAN = CLOCK_PERIOD
MAX_STEP = 500e-12

# the clock's pwl holds a point every REGENERATION_STEP while the comparator regenerates at the
# strobe under test, so that the steps stay short there and may grow while the lines settle
REGENERATION_STEP = 5e-12
# the first strobe is never read, and 10 ps points carry it through its regeneration and
# fall; with 20 ps points or none some decks at ss stopped on 'timestep too small' there
FIRST_STROBE_STEP = 10e-12
# a deck that ends in 'timestep too small' while the comparator regenerates is run again with
# shorter steps there, held at the first strobe too
REGENERATION_RETRY = 2e-12
REGENERATION_SPAN = 400e-12
METHOD = ".option method=gear itl4=50"

# a run ends once the latch has split after the strobe under test, with one regeneration node
# above RAILED and the other below 1 - RAILED of vdd, because nothing later is read; the
# split is then past the resolution level that the decision is taken at
RAILED = 0.8
STOPPED = re.compile(r"^\s*\d+\s*:\s*condition met: stop\b", re.IGNORECASE | re.MULTILINE)

LEGS = ("pu", "pd")
LINES = [f"pub{bit}" for bit in range(BITS)] + [f"pdv{bit}" for bit in range(BITS)]


class StrobeError(RuntimeError):
    pass


# timing from the logic

def reset_value(text, register):
    """Reset value of a register output in the register block's source."""
    match = re.search(rf"\b{register}\s*<=\s*16'd(\d+)\s*;", text)
    if match is None:
        raise StrobeError(f"no reset value of {register} in the register block")
    return int(match.group(1))


@dataclass
class Timing:
    settle_clocks: int
    first: float = FIRST_STROBE

    @property
    def fall(self):
        return self.first + HIGH_CLOCKS * CLOCK_PERIOD

    @property
    def step(self):
        return self.fall + FALL_TO_CODE_CLOCKS * CLOCK_PERIOD

    @property
    def strobe(self):
        return self.step + (self.settle_clocks + LATENCY_CLOCKS) * CLOCK_PERIOD

    @property
    def stop(self):
        return self.strobe + READ_SPAN


def logic_timing(registers=REGISTERS):
    return Timing(reset_value(Path(registers).read_text(), "settle_strobe"))


# cases

@dataclass
class Case:
    leg: str
    bit: int
    turn_on: bool
    old: int
    final: int
    order: int          # cal_sel1 of the half whose trip the final code sits at
    trip: int
    margin: int         # codes between the final code and that trip
    crosses: bool = True

    @property
    def line(self):
        return f"{'pub' if self.leg == 'pu' else 'pdv'}{self.bit}"

    @property
    def name(self):
        return f"{self.leg}{self.bit}_{'on' if self.turn_on else 'off'}"


def crossing_code(trip, bit, turn_on):
    """Final code nearest the trip for a step of one bit that crosses it, or None.

    The trip is the first code decided past zero. A finger turning on raises the code, so the
    final code lies at or above the trip with the bit set and the old one below the trip; a
    finger turning off ends below the trip with the bit clear, from at or above it.
    """
    mask = 1 << bit
    if turn_on:
        return next((code for code in range(trip, CODES) if code & mask and code - mask < trip), None)
    return next((code for code in range(trip - 1, -1, -1) if not code & mask and code + mask >= trip), None)


def nearest_code(trip, bit, turn_on):
    """Final code nearest the trip with the bit at its end level, for a step that cannot cross."""
    mask = 1 << bit
    wanted = mask if turn_on else 0
    return min((code for code in range(CODES) if code & mask == wanted), key=lambda code: (abs(code - trip), code))


def make_case(leg, bit, turn_on, trips):
    """The step of one line that crosses a trip of its leg with the least margin.

    trips maps cal_sel1 (0 straight, 1 swapped) to that half's trip code, and ties go to the
    straight half. Where no step of the bit crosses either trip, the step ends nearest one.
    """
    best = None
    for crossing in (True, False):
        for order in sorted(trips):
            trip = trips[order]
            final = crossing_code(trip, bit, turn_on) if crossing else nearest_code(trip, bit, turn_on)
            if final is None:
                continue
            margin = abs(final - trip) if turn_on else abs(trip - 1 - final)
            if best is None or margin < best.margin:
                best = Case(leg, bit, turn_on, final ^ (1 << bit), final, order, trip, margin, crossing)
        if best is not None:
            return best
    raise StrobeError(f"{leg} bit {bit}: no code for the step")


def cases(codes, turn_on=True):
    """One case a code line, from the logic's trips and codes at the corner."""
    found = []
    for leg in LEGS:
        trips = {0: int(codes[f"{leg}_straight"]), 1: int(codes[f"{leg}_swapped"])}
        for bit in range(BITS):
            found.append(make_case(leg, bit, turn_on, trips))
    return found


def levels_for(case, codes, code):
    """Chain levels with the leg under search at code, the way the sequencer sets them."""
    trim = int(codes["cmp_trim"])
    if case.leg == "pu":
        return chain.setting_levels(code, CENTRE, trim, 0, case.order, 0)
    return chain.setting_levels(int(codes["pu_code"]), code, trim, 1, case.order, 0)


# deck

def folded_driver(netlist, folder):
    """The driver with the post slices of each side folded; the post legs are off in calibration."""
    path = Path(folder) / "sst_driver_folded.sp"
    tied = [[f"post{leg}" for leg in range(POST_LEGS)]]
    path.write_text(merge.fold(DRIVER.read_text(), tied, merge.multiplier_cells(Path(netlist).read_text())))
    return path


def pwl_step(low, high, start, rising):
    first, second = (low, high) if rising else (high, low)
    return f"pwl(0 {first:.6g} {start:.6e} {first:.6g} {start + EDGE:.6e} {second:.6g})"


def railed_stops(edge, vdd):
    """Stop commands for the first time after the clock edge that the latch has railed either way.

    The time of the condition is the edge's first pwl point, because ngspice adds a breakpoint
    at it and one anywhere else changes the steps before the stop.
    """
    high, low = RAILED * vdd, (1 - RAILED) * vdd
    start = f"{edge - EDGE / 2:.6e}"
    return [f"stop when time > {start} when v(xcmp.{up}) > {high:.6g} when v(xcmp.{down}) < {low:.6g}"
            for up, down in (("xp", "xn"), ("xn", "xp"))]


def write_deck(path, files, params, timing, case, codes, static=False, regeneration_step=REGENERATION_STEP):
    """The chain from its operating point at the old code, a strobe, the line stepped, and the strobe under test.

    With static, the deck starts at the final code and nothing steps.
    """
    vdd = params["vdd"]
    old = levels_for(case, codes, case.old)
    new = levels_for(case, codes, case.final)
    changed = [pin for pin in old if old[pin] != new[pin]]
    if changed != [f"{case.leg}{case.bit}"]:
        raise StrobeError(f"{case.name}: the step changes {changed}, not one line")
    if static:
        old, changed = new, []
        title = f"* {static_name(case)}: {case.leg} held at {case.final}"
    else:
        title = f"* {case.name}: {case.line} stepped {case.old} to {case.final}"

    # a retried deck holds its short steps at both strobes
    first_step = regeneration_step if regeneration_step < REGENERATION_STEP else FIRST_STROBE_STEP
    clock = [(0.0, 0.0)]
    for edge, step in ((timing.first, first_step), (timing.strobe, regeneration_step)):
        clock += [(edge - EDGE / 2, 0.0), (edge + EDGE / 2, vdd)]
        clock += [(edge + EDGE / 2 + k * step, vdd) for k in range(1, int(round(REGENERATION_SPAN / step)) + 1)]
        if edge == timing.first:
            fall = timing.fall
            clock += [(fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
            clock += [(fall + EDGE / 2 + k * step, 0.0) for k in range(1, int(round(FALL_SPAN / step)) + 1)]
    clock_text = " ".join(f"{t:.6e} {v:.6g}" for t, v in clock)

    lines = [
        title,
        f".include {files.header}",
        f".include {files.netlist}",
        f".include {files.replica}",
        f".include {files.driver}",
        "",
        chain.SOURCE_STEPPING,
        METHOD,
        "Vdd vdd 0 {vdd}",
        f"Vref vref_src 0 {VREF * params['vref_scale']:.6g}",
        f"Rref vref_src vref {LEVEL_OHM:g}",
        "Vidle idle_src 0 {vdd}",
        f"Ridle idle_src idle {LEVEL_OHM:g}",
        f"Rcal rcal 0 {CHAIN_OHM * params['rcal_scale']:.6g}",
        "Xpad rcal vdd 0 esd_pad",
        "Xreg vref idle vdrv vdd 0 regulator",
        "",
        "* logic outputs",
    ]
    for pin, level in old.items():
        if pin in changed:
            source = pwl_step(0.0, vdd, timing.step, rising=bool(new[pin]))
        else:
            source = "{vdd}" if level else "0"
        lines.append(f"V{pin} {pin}_src 0 {source}")
        lines.append(f"R{pin} {pin}_src {pin} {LEVEL_OHM:g}")
    lines += [
        f"Vclk clk_src 0 pwl({clock_text})",
        f"Rclk clk_src clk {CLOCK_OHM:g}",
        "",
        "* driver held idle with its post legs off, as in calibration",
        "Vdata data_src 0 0",
        "Vdatab datab_src 0 {vdd}",
        "Vpost post_src 0 0",
    ]
    for name, source in (("dm", "data"), ("dmb", "datab"), ("dp", "datab"), ("dpb", "data")):
        lines.append(f"R{name} {source}_src {name} {LEVEL_OHM:g}")
    for leg in range(POST_LEGS):
        lines.append(f"Rpost{leg} post_src post{leg} {LEVEL_OHM:g}")
    codes_pins = " ".join(f"pu{i}" for i in range(BITS)) + " " + " ".join(f"pd{i}" for i in range(BITS))
    lines += [
        "Xdrv dm dmb dp dpb " + " ".join(f"post{leg}" for leg in range(POST_LEGS)) + f" idle {codes_pins} "
        "txp txn vdrv vdd 0 sst_driver",
        "Xpadp txp vdd 0 esd_pad",
        "Xpadn txn vdd 0 esd_pad",
        "Rterm txp txn 100",
        "",
        f"Xrep vdrv rcal cal_en cal_sel0 cal_sel1 cal_sel2 {codes_pins} inp inn vdd 0 replica",
        "Xcmp inp inn clk cal_en " + " ".join(f"trim{i}" for i in range(BITS)) + " cal_out vdd 0 strongarm",
    ]
    columns = ["v(clk)", "v(inp)", "v(inn)", "v(xcmp.xp)", "v(xcmp.xn)", "v(vdrv)"]
    columns += [f"v({cell}.{line})" for cell in ("xrep", "xdrv") for line in LINES]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames",
              *railed_stops(timing.strobe, vdd),
              f"tran 1p {timing.stop:.6e} 0 {MAX_STEP:.3g}",
              f"wrdata {path.stem}.txt " + " ".join(columns),
              "echo mimet_done", ".endc", ".end", ""]
    path.write_text("\n".join(lines))
    return columns


# measurement

def check_end(log, end_s, timing):
    """A run must reach its stop time, or stop on a railed latch after the strobe under test.

    A stopped run logs 'Too many iterations without convergence' and 'simulation interrupted'
    beside the condition it met, and none of these is a failure.
    """
    if end_s >= timing.stop * (1 - 1e-6):
        return
    if not STOPPED.search(log):
        raise StrobeError(f"the run ended at {end_s * 1e9:.3f} ns, short of {timing.stop * 1e9:.3f} ns, "
                          "with no stop condition met")
    if end_s <= timing.strobe:
        raise StrobeError(f"the run stopped at {end_s * 1e9:.3f} ns, before the strobe at "
                          f"{timing.strobe * 1e9:.3f} ns")


def value_at(time_s, signal, at):
    if not time_s[0] <= at <= time_s[-1]:
        raise StrobeError(f"{at * 1e9:.3f} ns lies outside the table")
    return float(np.interp(at, time_s, signal))


def residue(time_s, line, step, strobe, end):
    """Share of a line's swing still to go at the strobe; end is its level in the static deck."""
    start = value_at(time_s, line, step)
    swing = end - start
    if abs(swing) < 1e-3:
        raise StrobeError("the line did not move")
    return (end - value_at(time_s, line, strobe)) / swing


def decision(table, vdd):
    """Decision of the second strobe, which must resolve; the first only sets the comparator's history."""
    edges = chain.rising_edges(table["scale"], table["v(clk)"], vdd)
    if len(edges) != 2:
        raise StrobeError(f"{len(edges)} clock edges, expected 2")
    strobe = chain.analyse_strobe(table["scale"], table["v(inp)"], table["v(inn)"], table["v(xcmp.xp)"],
                                  table["v(xcmp.xn)"], edges[1], vdd)
    if strobe.decision is None:
        raise StrobeError(f"the comparator did not resolve after the edge at {edges[1] * 1e9:.3f} ns")
    return edges[1], strobe


def slowest(results):
    """Name and residue of the line furthest from its end at the strobe."""
    if not results:
        raise StrobeError("no line was measured")
    name = max(results, key=lambda key: abs(results[key]["residue"]))
    return name, results[name]["residue"]


# bench

@dataclass
class Files:
    header: Path
    netlist: Path
    replica: Path
    driver: Path


def static_name(case):
    return f"static_{case.leg}{case.final}_{'swapped' if case.order else 'straight'}"


def run_deck(files, params, timing, case, codes, folder, log, static, steps=(REGENERATION_STEP, REGENERATION_RETRY)):
    """Table, strobe edge, strobe and the regeneration step that the deck ran with."""
    name = static_name(case) if static else case.name
    for step in steps:
        path = folder / (f"{name}.sp" if step == REGENERATION_STEP else f"{name}_{step * 1e12:.0f}ps.sp")
        columns = write_deck(path, files, params, timing, case, codes, static, step)
        try:
            text = chain.run_deck(path, folder, log)
            break
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or step == steps[-1]:
                raise
            log.append(f"{path.name}: timestep too small with {step * 1e12:.0f} ps steps, run again")
    try:
        table = chain.read_columns(folder / f"{path.stem}.txt", columns)
        check_end(text, table["scale"][-1], timing)
        edge, strobe = decision(table, params["vdd"])
    except (StrobeError, ChainError) as error:
        raise StrobeError(f"{path.name}: {error}") from None
    return table, edge, strobe, step


def compare(case, timing, stepped, held):
    """Residues of the stepped line in the replica and the driver, and the two decisions."""
    (table, edge, test, step), (static_table, static_edge, static, static_step) = stepped, held
    if step != static_step:
        raise StrobeError(f"{case.name}: the two decks ran with {step * 1e12:.0f} and {static_step * 1e12:.0f} ps steps")
    if abs(edge - static_edge) > 1e-12:
        raise StrobeError(f"{case.name}: the strobes of the two decks differ by {abs(edge - static_edge) * 1e12:.1f} ps")
    shares = {}
    for cell in ("xrep", "xdrv"):
        column = f"v({cell}.{case.line})"
        end = value_at(static_table["scale"], static_table[column], edge)
        shares[cell] = residue(table["scale"], table[column], timing.step, edge, end)
    return {
        "residue": shares["xrep"],
        "driver_residue": shares["xdrv"],
        "wrong": int(test.decision != static.decision),
        "test_mv": 1e3 * test.difference,
        "static_mv": 1e3 * static.difference,
        "decision": test.decision,
        "static": static.decision,
    }


def measure(corner, header, netlist, workdir, codes=None, turn_on=True, settle=None):
    started = chain.cpu_seconds()
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    timing = logic_timing() if settle is None else Timing(settle)
    if codes is None:
        from mimet.codes import find_codes
        codes = find_codes(corner, header, netlist, workdir / "codes")
    folder = workdir / "strobe"
    folder.mkdir(parents=True, exist_ok=True)
    files = Files(Path(header), Path(netlist), chain.folded_replica(netlist, folder), folded_driver(netlist, folder))
    params = dict(corner.params, vdd=corner.vdd)
    log = []
    chosen = cases(codes, turn_on)
    representatives = {}
    for case in chosen:
        representatives.setdefault(static_name(case), case)
    # a pair of decks must regenerate on the same steps, because a decision that sits on the
    # comparator's trip can otherwise differ by the time step alone
    with ThreadPoolExecutor(max_workers=2) as pool:
        held = {name: pool.submit(run_deck, files, params, timing, case, codes, folder, log, True)
                for name, case in representatives.items()}
        stepped = {case.name: pool.submit(run_deck, files, params, timing, case, codes, folder, log, False)
                   for case in chosen}
        held = {name: job.result() for name, job in held.items()}
        stepped = {name: job.result() for name, job in stepped.items()}
        for _ in range(3):
            again = {}
            for case in chosen:
                pair = [stepped[case.name], held[static_name(case)]]
                if pair[0][3] == pair[1][3]:
                    continue
                static = pair[0][3] == REGENERATION_RETRY
                key = static_name(case) if static else case.name
                if key not in again:
                    again[key] = pool.submit(run_deck, files, params, timing, case, codes, folder, log, static,
                                             (REGENERATION_RETRY,))
            for key, job in again.items():
                (held if key.startswith("static_") else stepped)[key] = job.result()
            if not again:
                break
    results = {}
    for case in chosen:
        try:
            results[case.name] = dict(compare(case, timing, stepped[case.name], held[static_name(case)]), case=case)
        except (StrobeError, ChainError) as error:
            raise StrobeError(f"{case.name}: {error}") from None
    (folder / "strobe_log.txt").write_text("\n".join(log) + "\n")
    return timing, codes, results, round(chain.cpu_seconds() - started, 1)


def report(timing, codes, results, cpu_s, out=sys.stdout, err=sys.stderr):
    name, share = slowest(results)
    case = results[name]["case"]
    print(f"settle_strobe_clocks = {timing.settle_clocks}", file=out)
    print(f"strobe_after_step_ns = {1e9 * (timing.strobe - timing.step):.3f}", file=out)
    for key in ("cmp_trim", "pu_code", "pd_code"):
        print(f"{key} = {int(codes[key])}", file=out)
    for result in results.values():
        case = result["case"]
        print(f"residue_{case.name}_frac = {result['residue']:.3e}", file=out)
        print(f"margin_{case.name}_codes = {case.margin}", file=out)
        print(f"# {case.name}: {case.line} {case.old} -> {case.final}, trip {case.trip} "
              f"{'swapped' if case.order else 'straight'}, strobe {result['test_mv']:+.3f} mV decision "
              f"{result['decision']}, static {result['static_mv']:+.3f} mV decision {result['static']}, "
              f"driver line residue {result['driver_residue']:.3e}", file=err)
    case = results[name]["case"]
    print(f"settle_residue_frac = {abs(share):.3e}", file=out)
    print(f"slowest_line_pd = {int(case.leg == 'pd')}", file=out)
    print(f"slowest_line_bit = {case.bit}", file=out)
    print(f"# slowest line {case.line} ({name}), {share:+.3e} of its swing at the strobe", file=err)
    largest = max(results.values(), key=lambda result: abs(result["test_mv"] - result["static_mv"]))
    print(f"strobe_error_max_mv = {abs(largest['test_mv'] - largest['static_mv']):.4f}", file=out)
    print(f"# largest error at the comparator inputs after {largest['case'].name}", file=err)
    print(f"wrong_decisions = {sum(result['wrong'] for result in results.values())}", file=out)
    print(f"decisions = {len(results)}", file=out)
    print(f"cpu_s = {cpu_s}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mimet.strobe")
    parser.add_argument("--codes", nargs=7, type=int,
                        metavar=("TRIM", "PU", "PD", "PU_STRAIGHT", "PU_SWAPPED", "PD_STRAIGHT", "PD_SWAPPED"),
                        help="development only: skip the calibration and use these codes")
    parser.add_argument("--settle", type=int, metavar="CLOCKS",
                        help="development only: strobe this many settling clocks after the step, not the reset value")
    parser.add_argument("--turn-off", action="store_true",
                        help="development only: step every line the other way, turning its fingers off")
    args = parser.parse_args(argv)

    corner = Corner.from_env("strobe")
    header, netlist, workdir = signoff_files("strobe")
    codes = None
    if args.codes:
        keys = ("cmp_trim", "pu_code", "pd_code", "pu_straight", "pu_swapped", "pd_straight", "pd_swapped")
        codes = dict(zip(keys, args.codes))
        print("strobe: fixed codes from --codes, not a signoff result", file=sys.stderr)
    if args.settle is not None or args.turn_off:
        print("strobe: development settings, not a signoff result", file=sys.stderr)
    wall = time.monotonic()
    try:
        result = measure(corner, header, netlist, workdir, codes, turn_on=not args.turn_off, settle=args.settle)
    except (spice.SimulationError, StrobeError, ChainError, RuntimeError) as error:
        print(f"strobe: FAIL: {error}", file=sys.stderr)
        return 1
    report(*result)
    print(f"# wall {time.monotonic() - wall:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
