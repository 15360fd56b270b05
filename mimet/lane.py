"""Whole-lane bench: PRBS7 through the transistor slice, pads and the coupled channel."""

import argparse
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mimet import measure, merge, prbs, spice
from mimet.corner import Corner, signoff_files
from mimet.sources import (  # noqa: F401
    BITRATE, UI, CK2_PERIOD, CK4_PERIOD, EDGE, AGGRESSOR_EDGE,
    SOURCE_OHM, AGGRESSOR_LEG_OHM, CK4_START, CK2_AFTER_CK4, D_LAUNCH, D_LAUNCH_AT,
    POST_SLICES, pwl_points, pwl_bits, clock_points, waveform_source, clock_source,
    static_level, slice_sources)

ROOT = Path(__file__).resolve().parents[1]

LEAD_IN_BITS = 16
CHECKED_BITS = 127
TAIL_BITS = 8

# latency from the d pins to the far end that the run leaves room for, against 11 to 12
# bits at tt; a longer one fails the comparison
LATENCY_ALLOWANCE_BITS = 16
MAX_LAG_BITS = 48
PHASES = 64


# post code of runs that skip training, such as the harness test
POST_K = 8

# the model is also compared away from its trained point at ss
COMPARISON_CORNER = "ss"
LOW_POST_K = 4
DELAY_STEP_UI = 0.25

# aggressor launch of runs that skip training, relative to the victim's first bit at the
# bench, in UI, chosen so aggressor edges reach the far end near the victim's eye centre
AGGRESSOR_OFFSET_UI = 0.5


@dataclass
class Stimulus:
    victim: np.ndarray
    aggressor1: np.ndarray
    aggressor2: np.ndarray
    t_first_bit: float
    t_stop: float


def make_stimulus():
    nbits = LEAD_IN_BITS + CHECKED_BITS + TAIL_BITS
    nbits += (-nbits) % 8
    victim = prbs.prbs7(nbits)
    aggressor1 = prbs.prbs(15, nbits + 64, seed=0x1D2B)
    aggressor2 = prbs.prbs(15, nbits + 64, seed=0x5A17)
    t_first_ck2 = CK4_START + CK2_AFTER_CK4
    t_stop = t_first_ck2 + (LEAD_IN_BITS + CHECKED_BITS + LATENCY_ALLOWANCE_BITS + 2) * UI
    return Stimulus(victim, aggressor1, aggressor2, t_first_ck2, t_stop)


# a 2 ps ceiling moved the launched waveform by 3 mV at most against 1 ps, at half the CPU time
TIME_STEP = 2e-12


def write_deck(path, corner, header, netlist, codes, stimulus, tstep=TIME_STEP, parents=None,
               post_k=POST_K, t_aggressors=None):
    if parents is None:
        parents = merge.folded_parents(path.parent, netlist, post_k)
    vdd = corner.vdd
    vdrv = 0.45 * corner.params["vref_scale"]
    lines = ["mimet lane, PRBS7 through the slice, pads and the coupled channel",
             f".include {header}", f".include {netlist}"]
    lines += [f".include {parent}" for parent in parents]
    lines.append(f".include {ROOT / 'benches' / 'channel.sp'}")
    lines.append("")
    lines.append("vdd vdd 0 {vdd}")

    # the bench pads of the aggressors and the far end sit on a supply of their own, so their
    # leakage stays out of the IP's energy, which is read from vdd alone
    lines.append("vbench vbench 0 {vdd}")

    t_ck2 = stimulus.t_first_bit
    slice_sources(lines, corner, codes, post_k, stimulus.victim.reshape(-1, 8), t_ck2, stimulus.t_stop)

    # aggressors: bench drivers at full swing, 45-ohm legs, no de-emphasis, started at the
    # caller's starts (the sign-off lane passes the delay that the link model found worst for
    # eye height), or AGGRESSOR_OFFSET_UI after the half period in runs that skip training
    if t_aggressors is None:
        t_reference = t_ck2 + CK2_PERIOD / 2 + AGGRESSOR_OFFSET_UI * UI
        t_start = t_reference - (int(t_reference / UI) - 1) * UI
        t_aggressors = {"a1": t_start, "a2": t_start}
    for name, bits in (("a1", stimulus.aggressor1), ("a2", stimulus.aggressor2)):
        t0 = t_aggressors[name]
        waveform_source(f"{name}p", f"{name}p_src", pwl_points(bits, t0, UI, 0.0, vdrv, AGGRESSOR_EDGE), lines)
        waveform_source(f"{name}n", f"{name}n_src", pwl_points(1 - bits, t0, UI, 0.0, vdrv, AGGRESSOR_EDGE),
                        lines)
        lines.append(f"r{name}p {name}p_src {name}_np {AGGRESSOR_LEG_OHM}")
        lines.append(f"r{name}n {name}n_src {name}_nn {AGGRESSOR_LEG_OHM}")
        lines.append(f"x{name}padp {name}_np vbench 0 esd_pad")
        lines.append(f"x{name}padn {name}_nn vbench 0 esd_pad")

    # channel, far-end pads and receivers
    lines.append("xch a1_np a1_nn txp txn a2_np a2_nn a1_fp a1_fn rxp rxn a2_fp a2_fn channel")
    for lane in ("a1_f", "rx", "a2_f"):
        p, n = (lane + "p", lane + "n") if lane != "rx" else ("rxp", "rxn")
        lines.append(f"x{lane}padp {p} vbench 0 esd_pad")
        lines.append(f"x{lane}padn {n} vbench 0 esd_pad")
        lines.append(f"rterm_{lane} {p} {n} 100")

    lines.append(".save v(rxp) v(rxn) v(txp) v(txn) vdd#branch v(xdut.vdrv)")
    # gmin stepping fails on this circuit and costs minutes before source stepping succeeds.
    # The 1 Tohm shunts let source stepping settle the ff operating point.
    lines.append(".option klu gminsteps=0 rshunt=1e12")
    lines.append(f".tran {tstep:.3e} {stimulus.t_stop:.6e} 0 {tstep:.3e}")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata lane.txt v(rxp) v(rxn) v(txp) v(txn) vdd#branch v(xdut.vdrv)",
              "echo mimet_done", ".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")


@dataclass
class LaneResult:
    bit_errors: int
    bits_checked: int
    eye_height_mv: float
    eye_width_ui: float
    energy_pj_per_bit: float
    latency_bits: int
    vdrv_mv: float
    near_end_vppd: float
    samples: np.ndarray
    waveform: tuple
    checked_span: tuple
    cpu_s: float = float("nan")
    simulated_ui: float = float("nan")


def evaluate(table, stimulus, corner):
    t = table["time"]
    rx = table["v(rxp)"] - table["v(rxn)"]
    tx = table["v(txp)"] - table["v(txn)"]

    # the victim's first bit is launched at the first ck2 falling edge at the earliest
    t0 = stimulus.t_first_bit
    nbits = int((t[-1] - t0) / UI) - 1
    samples = measure.sample(t, rx, t0, UI, nbits, PHASES)
    lag, phase = measure.align(samples, stimulus.victim, MAX_LAG_BITS)
    errors, checked = measure.compare(samples, stimulus.victim, lag, phase,
                                      LEAD_IN_BITS, CHECKED_BITS)
    height, width, _ = measure.eye(samples, stimulus.victim, lag, LEAD_IN_BITS, CHECKED_BITS)

    # energy over whole ck2 cycles inside the checked bits
    t_start = t0 + (LEAD_IN_BITS // 8 + 2) * CK2_PERIOD
    t_stop = t_start + (CHECKED_BITS // 8 - 2) * CK2_PERIOD
    energy = measure.energy_pj_per_bit(t, -table["vdd#branch"], np.full_like(t, corner.vdd),
                                       t_start, t_stop, BITRATE)

    window = (t > t_start) & (t < t_stop)
    vdrv = float(np.mean(table["v(xdut.vdrv)"][window]))
    launched = float(np.percentile(tx[window], 99) - np.percentile(tx[window], 1))
    span = (t0 + (LEAD_IN_BITS + lag) * UI, t0 + (LEAD_IN_BITS + CHECKED_BITS + lag + 1) * UI)
    return LaneResult(errors, checked, height * 1e3, width, energy, lag, vdrv * 1e3, launched,
                      samples, (t, rx), span)


def run_lane(corner, header, netlist, workdir, codes, parents=None, post_k=POST_K,
             t_aggressors=None):
    stimulus = make_stimulus()
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / "lane.sp"
    write_deck(deck, corner, header, netlist, codes, stimulus, parents=parents, post_k=post_k,
               t_aggressors=t_aggressors)
    log = spice.run_settled(deck, workdir)
    table = spice.read_table(workdir / "lane.txt",
                             ["time", "v(rxp)", "v(rxn)", "v(txp)", "v(txn)", "vdd#branch",
                              "v(xdut.vdrv)"])
    result = evaluate(table, stimulus, corner)
    result.cpu_s = spice.cpu_seconds(log)
    result.simulated_ui = stimulus.t_stop / UI
    return result, stimulus


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def cpu_report(workdir, stages):
    """CPU time of each stage and of each ngspice deck under workdir, into cpu.txt."""
    lines = [f"stage {name}: {after - before:.1f} s"
             for (_, before), (name, after) in zip(stages, stages[1:])]
    for log in sorted(Path(workdir).rglob("*.log")):
        try:
            seconds = spice.cpu_seconds(log.read_text(errors="replace"))
        except spice.SimulationError:
            continue
        lines.append(f"deck {log.relative_to(workdir).with_suffix('')}: {seconds:.1f} s")
    (Path(workdir) / "cpu.txt").write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mimet.lane")
    parser.add_argument("--plot", type=Path, help="write the far-end eye PNG here")
    parser.add_argument("--codes", nargs=3, type=int, metavar=("PU", "PD", "TRIM"),
                        help="development only: skip the calibration and use these codes")
    parser.add_argument("--post", type=int, metavar="K",
                        help="development only: this post code in place of the trained one")
    parser.add_argument("--delay", type=float, metavar="UI",
                        help="development only: this aggressor delay in place of the trained one")
    parser.add_argument("--terms", type=Path,
                        help="development only: terms.json of a trained run of the same corner and "
                             "codes, which places the aggressors when --post and --delay skip training")
    args = parser.parse_args(argv)
    if args.post is not None and not 0 <= args.post <= POST_SLICES:
        parser.error(f"--post must lie in 0 to {POST_SLICES}")
    if args.delay is not None and not 0 <= args.delay < 1:
        parser.error("--delay must lie in [0, 1) UI")
    untrained = args.post is not None and args.delay is not None
    if untrained != (args.terms is not None):
        parser.error("--terms goes with --post and --delay, and they need it")

    corner = Corner.from_env("lane")
    header, netlist, workdir = signoff_files("lane")
    stages = [("start", cpu_seconds())]

    if args.codes:
        codes = dict(zip(("pu_code", "pd_code", "cmp_trim"), args.codes))
        print("lane: codes forced from the command line, not a sign-off result", file=sys.stderr)
    else:
        from mimet import codes as calibration

        try:
            codes = calibration.find_codes(corner, header, netlist, workdir / "codes")
        except calibration.CodeError as error:
            print(f"lane: FAIL: calibration: {error}", file=sys.stderr)
            return 1
    for key in ("pu_code", "pd_code", "cmp_trim"):
        print(f"{key} = {codes[key]}")
    stages.append(("codes", cpu_seconds()))

    from mimet import link

    if untrained:
        terms = link.Terms.from_json(args.terms)
        if terms.corner != corner.name:
            print(f"lane: FAIL: {args.terms} holds terms of {terms.corner}, not {corner.name}",
                  file=sys.stderr)
            return 1
    else:
        try:
            trained = link.train(corner, header, netlist, workdir / "link", codes)
        except (link.ModelError, spice.SimulationError, *link.BlockError) as error:
            print(f"lane: FAIL: link model: {error}", file=sys.stderr)
            return 1
        terms = trained["terms"]
        post_k, delays = trained["result"].post_k, dict(trained["result"].delays_ui)
    if args.post is not None:
        post_k = args.post
        print("lane: post code forced from the command line, not a sign-off result", file=sys.stderr)
    if args.delay is not None:
        delays = {"a1": args.delay, "a2": args.delay}
        print("lane: aggressor delay forced from the command line, not a sign-off result",
              file=sys.stderr)
    stages.append(("training", cpu_seconds()))
    print(f"post_k = {post_k}")
    for name, delay in delays.items():
        print(f"aggressor_delay_{name}_ui = {delay:.4f}")

    def starts(chosen):
        return {name: link.aggressor_start(terms, delay) for name, delay in chosen.items()}

    result, stimulus = run_lane(corner, header, netlist, workdir, codes, post_k=post_k,
                                t_aggressors=starts(delays))
    print(f"bit_errors = {result.bit_errors}")
    print(f"bits_checked = {result.bits_checked}")
    print(f"eye_height_mv = {result.eye_height_mv:.2f}")
    print(f"eye_width_ui = {result.eye_width_ui:.4f}")
    print(f"energy_pj_per_bit = {result.energy_pj_per_bit:.4f}")
    print(f"latency_bits = {result.latency_bits}")
    print(f"vdrv_mv = {result.vdrv_mv:.1f}")
    print(f"near_end_vppd = {result.near_end_vppd:.4f}")
    print(f"transient_cpu_s = {result.cpu_s:.1f}")
    print(f"simulated_ui = {result.simulated_ui:.1f}")
    stages.append(("transient", cpu_seconds()))

    # the model on each run's own bits, streams and launches, through the same eye code. With
    # the transistor eye closed the error has no meaning, so it is left unprinted and its
    # row fails as unmeasured, while the lane's own figures still stand.
    def compare(run, code, chosen, suffix):
        try:
            comparison = link.model_error_pct(terms, stimulus, run.waveform, code, starts(chosen),
                                              LEAD_IN_BITS, CHECKED_BITS)
        except link.ModelError as error:
            print(f"lane: no model error{suffix}: {error}", file=sys.stderr)
        else:
            print(f"model_lane_bits_eye{suffix}_mv = {comparison.model_mv:.2f}")
            print(f"model_error{suffix}_pct = {comparison.error_pct:.2f}")

    compare(result, post_k, delays, "")

    # at ss two more runs test the model away from its trained point: a low post code, and
    # the aggressors a quarter UI from their trained delays
    if corner.name == COMPARISON_CORNER and corner.params.get("wire_scale", 1.0) == 1.0 and not untrained:
        moved = {name: (delay + DELAY_STEP_UI) % 1.0 for name, delay in delays.items()}
        runs = {"low_post": (LOW_POST_K, delays), "delay": (post_k, moved)}

        # the two runs side by side, so that the bench takes about one run longer
        with ThreadPoolExecutor(max_workers=len(runs)) as pool:
            jobs = {name: pool.submit(run_lane, corner, header, netlist, workdir / name, codes, post_k=code,
                                      t_aggressors=starts(chosen))
                    for name, (code, chosen) in runs.items()}
            for name, (code, chosen) in runs.items():
                run, _ = jobs[name].result()
                print(f"eye_height_{name}_mv = {run.eye_height_mv:.2f}")
                compare(run, code, chosen, f"_{name}")

    stages.append(("comparison", cpu_seconds()))
    cpu_report(workdir, stages)

    from mimet import plots

    t_first, t_last = result.checked_span
    plots.eye_plot(result.waveform, UI, args.plot or workdir / "eye.png",
                   title=f"far-end eye at {corner.name}, {result.bits_checked} bits, schematic",
                   t_start=t_first, t_stop=t_last)
    return 0


if __name__ == "__main__":
    sys.exit(main())
