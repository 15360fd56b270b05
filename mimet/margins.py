"""Margin scans at ss: the link model's sweeps against lane runs off the trained point."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "mimet.toml"
CORNER = "ss"
POST_SLICES = 14
DELAY_STEPS = 16
EXTRA_POSTS = (4, 12)
DELAY_OFFSETS = (4, 8)
LANE_CELLS = ["latch", "sel2", "flop", "qsel", "clkbuf", "predriver", "sst_slice", "codebuf", "esd_pad",
              "regulator", "calswitch", "strongarm"]
LANE_FIGURES = ("pu_code", "pd_code", "cmp_trim", "post_k", "aggressor_delay_a1_ui", "aggressor_delay_a2_ui",
                "bit_errors", "bits_checked", "eye_height_mv", "eye_width_ui")
JOBS = 2

FIGSIZE = (6.4, 3.6)
DPI = 80

ASSIGNMENT = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class MarginError(RuntimeError):
    pass


# printed figures

def printed(path, names):
    """The figures a bench printed as "name = number" in its log, each of `names` required."""
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"{path} not found")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        match = ASSIGNMENT.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                values[match.group(1)] = math.nan
    for name in names:
        if name not in values:
            raise MarginError(f"{path}: {name} was not printed")
        if not math.isfinite(values[name]):
            raise MarginError(f"{path}: {name} is not a number")
    return values


def model_sweeps(path):
    """Eye height at each post code (its own worst delay) and at each delay (trained code), in mV."""
    codes = [f"eye_k{k}_mv" for k in range(POST_SLICES + 1)]
    delays = [f"eye_delay{j}_mv" for j in range(DELAY_STEPS)]
    values = printed(path, ["post_k", "aggressor_delay_a1_ui", "aggressor_delay_a2_ui", *codes, *delays])
    values["aggressor_delay_ui"] = shared_delay(values, path)
    return values, np.array([values[n] for n in codes]), np.array([values[n] for n in delays])


def shared_delay(values, path):
    """The scans move both aggressors together, so they start from a trained pair at one delay."""
    if values["aggressor_delay_a1_ui"] != values["aggressor_delay_a2_ui"]:
        raise MarginError(f"{path}: the aggressors trained to {values['aggressor_delay_a1_ui']} and "
                          f"{values['aggressor_delay_a2_ui']} UI, and the scans take one delay for both")
    return values["aggressor_delay_a1_ui"]


def lane_point(path):
    values = printed(path, LANE_FIGURES)
    values["aggressor_delay_ui"] = shared_delay(values, path)
    if "model_lane_bits_eye_mv" not in values:
        values["model_lane_bits_eye_mv"] = math.nan
    return values


# extra lane runs

def extra_points(post_k, delay_ui):
    """Bench name, post code and delay of each extra run: two other codes at the trained delay,
    then two other delays at the trained code, a quarter and a half UI later."""
    step = round(delay_ui * DELAY_STEPS)
    if abs(step - delay_ui * DELAY_STEPS) > 1e-6:
        raise MarginError(f"trained delay {delay_ui} UI is not on the model's 1/{DELAY_STEPS} UI grid")
    points = [(f"lane_k{k}", k, step / DELAY_STEPS) for k in EXTRA_POSTS if k != post_k]
    for offset in DELAY_OFFSETS:
        other = (step + offset) % DELAY_STEPS
        points.append((f"lane_d{other}", int(post_k), other / DELAY_STEPS))
    return points


def bench_entries(points, codes, terms):
    entries = []
    for name, post_k, delay in points:
        command = (f"python3 -m mimet.lane --codes {codes[0]} {codes[1]} {codes[2]} --post {post_k} "
                   f"--delay {delay:.6g} --terms {terms}")
        cells = ", ".join(f'"{cell}"' for cell in LANE_CELLS)
        entries.append(f'\n[[bench]]\nname = "{name}"\ncommand = "{command}"\ncell = [{cells}]\n'
                       f'minutes = 45\n')
    return "".join(entries)


def run_extra(points, codes, terms, folder, jobs=JOBS):
    """Each extra lane as a bench of its own under signoff sim, so that signoff gives it the corner's
    header, netlist and environment exactly as in a sign-off run. The configuration is the
    project's own with these benches added, written to the scan's folder. Returns the CPU seconds
    of each, read from the rusage of its signoff process and every process under it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "margins.toml"
    config.write_text(CONFIG.read_text() + bench_entries(points, codes, terms))

    waiting = [name for name, _, _ in points]
    running, cpu, failed = {}, {}, []
    while waiting or running:
        while waiting and len(running) < jobs:
            name = waiting.pop(0)
            log = open(folder / f"{name}.log", "w")
            process = subprocess.Popen(["signoff", "sim", str(config.relative_to(ROOT)), name,
                                        "--corner", CORNER, "-j", "1", "--out", str(folder / name)],
                                       cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
            running[process.pid] = (name, log)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        name, log = running.pop(pid)
        log.close()
        cpu[name] = usage.ru_utime + usage.ru_stime
        if os.waitstatus_to_exitcode(status) != 0:
            failed.append(name)
    if failed:
        raise MarginError(f"signoff sim failed for {', '.join(failed)}; see their logs in {folder}")
    return cpu


def record(folder, made=None, cpu=None):
    """Commit and CPU seconds of the extra runs, written when they are made and read back for --reuse."""
    path = Path(folder) / "margins.json"
    if cpu is not None:
        path.write_text(json.dumps({"commit": made, "cpu_s": cpu}, indent=1) + "\n")
    if not path.is_file():
        raise MarginError(f"{path} not found; run without --reuse first")
    data = json.loads(path.read_text())
    return data["commit"], data["cpu_s"]


def run_log(folder, name):
    return Path(folder) / name / "spec" / name / CORNER / "command.log"


# plots

def plot_scan(axis, curve, points, path, title):
    """Model curve against the swept setting, and the lane points (setting, lane mV, model on the
    lane's bits in mV, kind)."""
    fig, ax = plt.subplots(figsize=FIGSIZE)
    x, heights, label = curve
    ax.plot(x, heights, "-", color="tab:blue", label=label)
    styles = {"trained": ("o", "tab:red", "lane, trained point"),
              "extra": ("s", "tab:orange", "lane, forced setting"),
              "wire2": ("^", "tab:green", "lane, wires doubled, own training")}
    shown = set()
    for setting, lane_mv, model_mv, kind in points:
        marker, colour, name = styles[kind]
        ax.plot([setting], [lane_mv], marker, color=colour, label=None if kind in shown else name)
        shown.add(kind)
        if math.isfinite(model_mv):
            ax.plot([setting], [model_mv], marker, markerfacecolor="none", color="tab:blue",
                    label=None if "model" in shown else "model on the lane's bits")
            shown.add("model")
    ax.set_xlabel(axis)
    ax.set_ylabel("far-end eye height (mV)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    ax.set_title(title, fontsize=7)
    fig.tight_layout()
    fig.savefig(Path(path), dpi=DPI)
    plt.close(fig)


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "cells", "benches", "mimet"],
                               cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise MarginError(f"git could not name the commit: {error}") from None
    return head + (" with local changes" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mimet.margins")
    parser.add_argument("--model", type=Path, default=ROOT / "build/signoff/margins.model",
                        help="signoff sim output of bench model at ss")
    parser.add_argument("--lane", type=Path, default=ROOT / "build/signoff/margins.lane",
                        help="signoff sim output of bench lane at ss")
    parser.add_argument("--runs", type=Path, default=ROOT / "build/margins",
                        help="folder for the extra lane runs")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/img")
    parser.add_argument("--jobs", type=int, default=JOBS, help="lane runs at a time")
    parser.add_argument("--reuse", action="store_true",
                        help="plot from extra runs already in --runs in place of running them")
    args = parser.parse_args(argv)

    try:
        model, by_code, by_delay = model_sweeps(args.model / f"spec/model/{CORNER}/command.log")
        trained = lane_point(args.lane / f"spec/lane/{CORNER}/command.log")
        post_k = int(trained["post_k"])
        delay = trained["aggressor_delay_ui"]
        if (post_k, delay) != (int(model["post_k"]), model["aggressor_delay_ui"]):
            raise MarginError(f"the lane trained k = {post_k} at {delay} UI, the model bench "
                              f"k = {model['post_k']:g} at {model['aggressor_delay_ui']} UI")
        codes = [int(trained[name]) for name in ("pu_code", "pd_code", "cmp_trim")]
        terms = args.lane / f"spec/lane/{CORNER}/link/terms.json"
        if not terms.is_file():
            raise MarginError(f"{terms} not found")

        points = extra_points(post_k, delay)
        if not args.reuse:
            made = commit()
            args.runs.mkdir(parents=True, exist_ok=True)
            kept = shutil.copy(terms, args.runs / f"terms_{CORNER}.json")
            record(args.runs, made, run_extra(points, codes, Path(kept).resolve(), args.runs, args.jobs))
        made, cpu = record(args.runs)
        wire2 = lane_point(args.lane / f"spec/lane/{CORNER}_wire_scale_2/command.log")
        extra = {name: lane_point(run_log(args.runs, name)) for name, _, _ in points}
    except MarginError as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1

    # table of the extra runs
    print("| Run | Post code | Aggressor delay | Bit errors | Eye height | Eye width | "
          "Model on the lane's bits | CPU time |")
    print("|---|---|---|---|---|---|---|---|")
    for name, k, d in points:
        run = extra[name]
        seconds = f"{cpu[name]:.0f} s" if name in cpu else "not recorded"
        model_text = (f"{run['model_lane_bits_eye_mv']:.1f} mV"
                      if math.isfinite(run["model_lane_bits_eye_mv"]) else "none")
        print(f"| {name} | {k} | {d:.4f} UI | {run['bit_errors']:.0f} of {run['bits_checked']:.0f} | "
              f"{run['eye_height_mv']:.1f} mV | {run['eye_width_ui']:.3f} UI | {model_text} | {seconds} |")

    # plots
    source = ("curve: model (bench model, worst-case eye); points: schematic (bench lane and mimet.lane, "
              f"PRBS7, 127 bits)\nforced lane runs at commit {made}")
    args.out.mkdir(parents=True, exist_ok=True)
    marks = [(delay, trained["eye_height_mv"], trained["model_lane_bits_eye_mv"], "trained")]
    marks += [(d, extra[name]["eye_height_mv"], extra[name]["model_lane_bits_eye_mv"], "extra")
              for name, k, d in points if k == post_k]
    if int(wire2["post_k"]) == post_k:
        marks.append((wire2["aggressor_delay_ui"], wire2["eye_height_mv"],
                      wire2["model_lane_bits_eye_mv"], "wire2"))
    plot_scan("aggressor delay (UI)",
              (np.arange(DELAY_STEPS) / DELAY_STEPS, by_delay,
               f"model, worst-case eye, k = {post_k}, both aggressors at each delay"),
              marks, args.out / f"margin_delay_{CORNER}.png",
              f"far-end eye against aggressor delay at {CORNER}, k = {post_k}\n{source}")

    marks = [(post_k, trained["eye_height_mv"], trained["model_lane_bits_eye_mv"], "trained")]
    marks += [(k, extra[name]["eye_height_mv"], extra[name]["model_lane_bits_eye_mv"], "extra")
              for name, k, d in points if d == delay and k != post_k]
    if wire2["aggressor_delay_ui"] == delay:
        marks.append((int(wire2["post_k"]), wire2["eye_height_mv"],
                      wire2["model_lane_bits_eye_mv"], "wire2"))
    plot_scan("post code k (half slices on the post tap)",
              (np.arange(POST_SLICES + 1), by_code, "model, worst-case eye, each code at its worst delays"),
              marks, args.out / f"margin_post_{CORNER}.png",
              f"far-end eye against post code at {CORNER}, lane points at {delay:g} UI\n{source}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
