"""Threshold mismatch over fixed seeds: each seed's chain model, the logic's calibration on it, and the seed's driver at the codes found."""

import argparse
import json
import math
import multiprocessing
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from mimet import chain, drv, logic, spice
from mimet.chain import CENTRE, CODES, ChainError, setting_levels
from mimet.codes import MODEL_FILE
from mimet.corner import Corner, signoff_files
from mimet.mismatch_netlist import Draws, NetlistError, prepare

ROOT = Path(__file__).resolve().parents[1]
REPLICA = ROOT / "cells" / "replica.sp"
DRIVER = ROOT / "cells" / "sst_driver.sp"

SEEDS = (
    1, 2, 3, 4, 5,
    6, 7, 8, 9, 10,
    11, 12, 13, 14, 15,
    16, 17, 18, 19, 20,
)

# characterize runs two decks at a time, so four seeds fill the eight cores
WORKERS = 4

# the pull-up and pull-down trips lie near code 58 at tt, so the legs are measured at 32, 64 and 96 only
LEG_CODES = (32, 64, 96)
# the second decision window of a kickback deck closes 83 to 100 ps after its clock edge, and
# that edge lies 7.5 ps into the span
KICK_SPAN = 110e-12
# the last strobe of an offset deck resolved 179 ps after its edge in the CI run of ccb4532
OFFSET_SPAN = 210e-12

CHAIN_BLOCKS = {"xreg": "regulator", "xrep": "replica", "xpad": "rcal_pad", r"xcmp\d*": "comparator"}
DRIVER_BLOCKS = {"xreg": "regulator", "xdrv": "driver", "xpadp": "txp_pad", "xpadn": "txn_pad"}

NOMINAL_LEG_OHM = drv.NOMINAL_LEG_OHM
LEGS = ("pu_p", "pd_n", "pu_n", "pd_p")
RESULT_FILE = "result.json"
NUMBERS = ("cmp_offset_mv", "vdrv_mv", "cpu_s")
MEASURED = ("swing_vppd", "driver_vdrv_mv") + tuple(f"leg_{name}_ohm" for name in LEGS)
CODE_NAMES = ("cmp_trim", "pu_code", "pd_code")


class MismatchError(RuntimeError):
    pass


def cause_name(cause):
    if str(logic.VERIF) not in sys.path:
        sys.path.insert(0, str(logic.VERIF))
    from logic_harness import CAUSES

    return next((name for name, number in CAUSES.items() if number == cause), f"cause {cause}")


# decks of one seed

def chain_prepare(draws):
    return lambda path: prepare(path, CHAIN_BLOCKS, draws)


def driver_levels(corner, header, netlist, folder, codes, draws):
    """Pad and VDRV levels of the drawn driver with data 1 and data 0 held, de-emphasis off."""
    bench = drv.Bench(corner, header, netlist, folder, codes, driver=DRIVER,
                      prepare=lambda path: prepare(path, DRIVER_BLOCKS, draws))
    # Newton from the start always fails on this deck, and the gmin stepping that follows
    # starts from zero anyway, so it is skipped
    analysis = ["option noopiter"] + bench.report_levels("data1")
    analysis += bench.alter_data(bench.static_data(0)) + bench.report_levels("data0")
    log = bench.run("levels", bench.deck("mismatch driver levels, de-emphasis off", bench.static_data(1), analysis))
    return {tag: {node: drv.read_figure(log, f"{tag}_{node}_v") for node in ("txp", "txn", "vdrv")}
            for tag in ("data1", "data0")}


def static_swing(levels):
    """Differential level with data 1 less that with data 0."""
    high = levels["data1"]["txp"] - levels["data1"]["txn"]
    low = levels["data0"]["txp"] - levels["data0"]["txn"]
    if high <= 0 or low >= 0:
        raise MismatchError(f"pad levels {high:.4f} V and {low:.4f} V do not follow the data")
    return high - low


def nominal_vdrv(corner, header, netlist, folder):
    """VDRV of the chain deck with no draws, at the pull-up setting where the model takes its VDRV."""
    files = chain.Files(Path(header), Path(netlist), Path(folder), replica=REPLICA,
                        prepare=chain_prepare(Draws(None)))
    params = dict(corner.params, vdd=corner.vdd)
    log = []
    points = chain.operating_points(files, params, "vdrv_nominal", [setting_levels(CENTRE, CENTRE, CENTRE, 0, 0, 0)],
                                    log, nodes=("v(vdrv)",))
    return 1e3 * float(points["v(vdrv)"][0])


def run_seed(seed, corner, header, netlist, folder):
    """Everything the product does for one seed; the result is written to the seed's folder too."""
    started = chain.cpu_seconds()
    wall = time.monotonic()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    result = {"seed": seed}
    try:
        draws = Draws(seed)
        model = chain.characterize(corner, header, netlist, folder / "chain", replica=REPLICA,
                                   prepare=chain_prepare(draws), leg_codes=LEG_CODES, mode_points=False,
                                   kick_span=KICK_SPAN, transient_op=False, read_span=OFFSET_SPAN, kick_klu=True)
        model_path = folder / MODEL_FILE
        model.to_json(model_path)
        result.update(cmp_offset_mv=model.offset(CENTRE), vdrv_mv=1e3 * model.vdrv,
                      model_cpu_s=model.figures["cpu_s"])

        calibration = logic.calibrate(model_path, folder)
        result.update(status=calibration["status"], cause=calibration["cause"])
        if calibration["status"] == "done":
            codes = {name: int(calibration[name]) for name in CODE_NAMES}
            result.update(codes)
            levels = driver_levels(corner, header, netlist, folder / "driver",
                                   (codes["pu_code"], codes["pd_code"]), draws)
            legs = drv.leg_ohms(levels["data1"], levels["data0"])
            result.update({f"leg_{name}_ohm": value for name, value in legs.items()})
            result["swing_vppd"] = static_swing(levels)
            result["driver_vdrv_mv"] = 1e3 * levels["data1"]["vdrv"]
        result["devices"] = draws.count
    except (spice.SimulationError, ChainError, logic.LogicError, drv.BenchError, NetlistError, MismatchError,
            OSError) as error:
        result["error"] = str(error)
    result["cpu_s"] = chain.cpu_seconds() - started
    result["wall_s"] = time.monotonic() - wall
    (folder / RESULT_FILE).write_text(json.dumps(result, indent=1) + "\n")
    return result


# results

def read_result(path):
    """A seed's result file, refused when missing, garbled or short of a figure."""
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"result {path} missing")
    try:
        result = json.loads(path.read_text())
    except ValueError as error:
        raise MismatchError(f"result {path} is not JSON ({error})") from None
    if not isinstance(result, dict) or not isinstance(result.get("seed"), int):
        raise MismatchError(f"result {path} names no seed")
    if "error" in result:
        return result
    if result.get("status") not in ("done", "fail", "none"):
        raise MismatchError(f"result {path} has no calibration status")
    wanted = NUMBERS + (MEASURED + CODE_NAMES if result["status"] == "done" else ())
    for name in wanted:
        value = result.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MismatchError(f"result {path}: {name} is {value!r}")
    for name in CODE_NAMES if result["status"] == "done" else ():
        if not isinstance(result[name], int) or not 0 <= result[name] < CODES:
            raise MismatchError(f"result {path}: {name} {result[name]!r} is not a code")
    return result


def lowest(pairs):
    """(value, seed) of the lowest value, the earlier seed on a tie."""
    if not pairs:
        raise MismatchError("no values to pick from")
    return min(pairs, key=lambda pair: pair[0])


def highest(pairs):
    if not pairs:
        raise MismatchError("no values to pick from")
    return max(pairs, key=lambda pair: pair[0])


def farthest(pairs, centre=0.0):
    """(value, seed) farthest from centre, its sign kept."""
    if not pairs:
        raise MismatchError("no values to pick from")
    return max(pairs, key=lambda pair: abs(pair[0] - centre))


def spread(name, pairs, unit=""):
    """min, max, mean and sample sigma of (value, seed) pairs, with the seeds of the ends."""
    suffix = f"_{unit}" if unit else ""
    values = np.array([value for value, _ in pairs], dtype=float)
    low, low_seed = lowest(pairs)
    high, high_seed = highest(pairs)
    figures = {f"{name}_min{suffix}": low, f"{name}_min_seed": low_seed,
               f"{name}_max{suffix}": high, f"{name}_max_seed": high_seed,
               f"{name}_mean{suffix}": float(values.mean())}
    if len(values) > 1:
        figures[f"{name}_sigma{suffix}"] = float(values.std(ddof=1))
    return figures


def headroom(code):
    return min(code, CODES - 1 - code)


def summarize(results, nominal_vdrv_mv):
    """Figures over the seeds. A seed with an error must be taken out by the caller."""
    if any("error" in result for result in results):
        raise MismatchError("a seed with a simulation error cannot be summarized")
    done = [r for r in results if r["status"] == "done"]
    figures = {"samples": len(done), "failed_samples": len(results) - len(done)}

    for result in results:
        result["vdrv_error_mv"] = result["vdrv_mv"] - nominal_vdrv_mv
    offsets = [(r["cmp_offset_mv"], r["seed"]) for r in results]
    errors = [(r["vdrv_error_mv"], r["seed"]) for r in results]
    figures.update(spread("cmp_offset", offsets, "mv"))
    figures["cmp_offset_worst_mv"], figures["cmp_offset_worst_seed"] = farthest(offsets)
    figures["vdrv_nominal_mv"] = nominal_vdrv_mv
    figures.update(spread("vdrv_error", errors, "mv"))
    figures["vdrv_error_worst_mv"], figures["vdrv_error_worst_seed"] = farthest(errors)
    if not done:
        return figures

    rooms = []
    for name in CODE_NAMES:
        codes = [(r[name], r["seed"]) for r in done]
        figures.update(spread(name, codes))
        room, seed = lowest([(headroom(code), seed) for code, seed in codes])
        figures[f"{name}_headroom_min"], figures[f"{name}_headroom_seed"] = room, seed
        rooms.append((room, seed))
    figures["code_headroom_min"], figures["code_headroom_seed"] = lowest(rooms)

    legs = [(r[f"leg_{name}_ohm"], r["seed"]) for r in done for name in LEGS]
    figures["leg_min_ohm"], figures["leg_min_seed"] = lowest(legs)
    figures["leg_max_ohm"], figures["leg_max_seed"] = highest(legs)
    figures["leg_mean_ohm"] = float(np.mean([value for value, _ in legs]))
    figures["leg_sigma_ohm"] = float(np.std([value for value, _ in legs], ddof=1))
    figures["worst_leg_ohm"], figures["worst_leg_seed"] = farthest(legs, NOMINAL_LEG_OHM)

    swings = [(r["swing_vppd"], r["seed"]) for r in done]
    figures.update(spread("swing", swings, "vppd"))
    return figures


def seed_figures(result):
    """Figures of one seed, named after it."""
    prefix = f"seed{result['seed']}_"
    names = ["cmp_offset_mv", "vdrv_error_mv"]
    if result["status"] == "done":
        names += list(CODE_NAMES) + [f"leg_{name}_ohm" for name in LEGS] + ["swing_vppd", "driver_vdrv_mv"]
    else:
        names += ["cause"]
    names += ["cpu_s"]
    return {prefix + name: result[name] for name in names}


def show(name, value):
    if isinstance(value, int):
        return f"{name} = {value}"
    return f"{name} = {value:.4f}"


# development check of the swing deck

def swing_check(corner, header, netlist, workdir, codes):
    """Swing of the static deck, drawn driver with no draws, against drv's transient at the same codes."""
    levels = driver_levels(corner, header, netlist, workdir / "swing_static", codes, Draws(None))
    static = static_swing(levels)
    bench = drv.Bench(corner, header, netlist, workdir / "swing_transient", codes)
    launched = bench.launched_swing()
    return static, launched


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mimet.mismatch")
    parser.add_argument("--seeds", type=int, metavar="N",
                        help="development only: run the first N seeds, not a sign-off result")
    parser.add_argument("--workers", type=int, default=WORKERS, help="development only: seeds run at a time")
    parser.add_argument("--swing-check", nargs=2, type=int, metavar=("PU", "PD"),
                        help="development only: static swing against drv's transient on the nominal circuit")
    args = parser.parse_args(argv)

    header, netlist, workdir = signoff_files("mismatch")
    corner = Corner.from_env("mismatch")
    started = chain.cpu_seconds()
    wall = time.monotonic()

    if args.swing_check:
        try:
            static, launched = swing_check(corner, header, netlist, workdir, tuple(args.swing_check))
        except (spice.SimulationError, drv.BenchError, NetlistError, MismatchError) as error:
            print(f"mismatch: FAIL: {error}", file=sys.stderr)
            return 1
        print(f"swing_static_vppd = {static:.5f}")
        print(f"swing_transient_vppd = {launched:.5f}")
        print(f"swing_static_error_pct = {100 * (static / launched - 1):.4f}")
        return 0

    seeds = SEEDS
    if args.seeds is not None:
        seeds = SEEDS[:args.seeds]
        print(f"mismatch: {len(seeds)} seed(s) only, not a sign-off result", file=sys.stderr)

    context = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(max_workers=args.workers, mp_context=context) as pool:
        nominal = pool.submit(nominal_vdrv, corner, header, netlist, workdir / "nominal")
        jobs = [pool.submit(run_seed, seed, corner, header, netlist, workdir / f"seed{seed}") for seed in seeds]
        for job in jobs:
            job.result()
        try:
            nominal_mv = nominal.result()
        except (spice.SimulationError, ChainError, NetlistError) as error:
            print(f"mismatch: FAIL: nominal VDRV: {error}", file=sys.stderr)
            return 1

    results, failed = [], False
    for seed in seeds:
        try:
            result = read_result(workdir / f"seed{seed}" / RESULT_FILE)
        except MismatchError as error:
            print(f"mismatch: FAIL: seed {seed}: {error}", file=sys.stderr)
            failed = True
            continue
        if "error" in result:
            print(f"mismatch: FAIL: seed {seed}: {result['error']}", file=sys.stderr)
            failed = True
            continue
        if result["status"] != "done":
            print(f"mismatch: seed {seed}: calibration ended {result['status'].upper()}, cause {result['cause']} "
                  f"({cause_name(result['cause'])}), a failed sample", file=sys.stderr)
        results.append(result)
    if not results:
        print("mismatch: FAIL: no seed gave a result", file=sys.stderr)
        return 1

    figures = summarize(results, nominal_mv)
    for result in results:
        figures.update(seed_figures(result))
    figures["cpu_s"] = chain.cpu_seconds() - started
    figures["wall_s"] = time.monotonic() - wall
    figures["cpu_seed_max_s"] = max(r["cpu_s"] for r in results)
    for name, value in figures.items():
        print(show(name, value))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
