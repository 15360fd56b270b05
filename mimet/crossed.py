"""Block benches at the crossed corners, outside CI, through signoff sim."""

import argparse
import csv
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/mimet.toml"
OUT = Path("build/crossed")
WORKERS = 2

VREF = 450.0
LEG_AMPS = 2.2e-3


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict
    about: str

    @property
    def vref_scale(self):
        return self.params["vref_scale"]


SLOW = {"wire_scale": 1.0, "vref_scale": 0.99, "rcal_scale": 1.01}
FAST = {"wire_scale": 1.0, "vref_scale": 1.01, "rcal_scale": 0.99}

CROSSINGS = (
    Crossing("ss_cold", "ss", 0.665, -5, {"res_scale": 1.15, "cap_scale": 1.10, **SLOW},
             "ss, 0.665 V, -5 C, passives as at ss"),
    Crossing("ff_hot_low_supply", "ff", 0.665, 105, {"res_scale": 0.85, "cap_scale": 0.90, **FAST},
             "ff, 0.665 V, 105 C, passives as at ff"),
    Crossing("ss_low_passives", "ss", 0.665, 105, {"res_scale": 0.85, "cap_scale": 0.90, **SLOW},
             "ss, 0.665 V, 105 C, resistors -15%, capacitors -10%"),
    Crossing("ff_high_passives", "ff", 0.735, -5, {"res_scale": 1.15, "cap_scale": 1.10, **FAST},
             "ff, 0.735 V, -5 C, resistors +15%, capacitors +10%"),
)

BENCHES = ("retimer", "mux", "clock", "pad", "regulator", "slice", "comparator", "cal")


class OutputError(RuntimeError):
    pass


@dataclass(frozen=True)
class Rule:
    figure: str
    low: object = None
    high: object = None

    def bounds(self, crossing):
        low = self.low(crossing) if callable(self.low) else self.low
        high = self.high(crossing) if callable(self.high) else self.high
        return low, high


def within_vref(name, share=0.02):
    return Rule(name, low=lambda c: VREF * c.vref_scale * (1 - share),
                high=lambda c: VREF * c.vref_scale * (1 + share))


RULES = {
    "retimer": [
        Rule("stream_errors", high=0),
        Rule("stream_edge_errors", high=0),
        Rule("stream_extra_crossings", high=0),
        Rule("flop_errors", high=0),
        Rule("d_arrival_min_ps", high=0),
        Rule("d_arrival_max_ps", low=250),
    ],
    "mux": [
        Rule("mux_errors", high=0),
        Rule("post_errors", high=0),
        Rule("dm_runt_count", high=0),
        Rule("dp_runt_count", high=0),
        Rule("worst_errors_sweep", high=0),
    ],
    "clock": [
        Rule("idle_phase_max_mv", high=lambda c: c.vdd * 100),
        Rule("idle_ck2_swing_mv", low=lambda c: c.vdd * 900),
        Rule("ck0_duty_pct", low=45, high=55),
    ],
    "pad": [
        Rule("pad_leak_max_na", high=0.01 * LEG_AMPS * 1e9),
    ],
    "regulator": [
        Rule("settle_ns", high=10),
        within_vref("vdrv_mv"),
        within_vref("vdrv_full_mv"),
        within_vref("vdrv_4m6_mv"),
        within_vref("vdrv_6m6_mv"),
        Rule("vdrv_open_vref_mv", high=lambda c: c.vdd * 500),
        Rule("vdrv_vref_vdd_mv", low=lambda c: c.vdd * 875),
    ],
    "slice": [
        Rule("pu_code", low=1, high=126),
        Rule("pd_code", low=1, high=126),
        Rule("leg_pu_ohm", low=45, high=55),
        Rule("leg_pd_ohm", low=45, high=55),
        Rule("swing_vppd", low=0.35),
        Rule("deemph_min_db", high=0.1),
        Rule("deemph_max_db", low=6),
        Rule("deemph_step_db", high=1.5),
    ],
    "comparator": [
        Rule("decision_ps", high=320),
        Rule("trim_step_mv", low=0),
        Rule("trim_mid_step_mv", low=0),
    ],
    "cal": [
        Rule("pu_ohm", low=45, high=55),
        Rule("pd_ohm", low=45, high=55),
    ],
}


# run output

NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*) = (\S+)\s*$")


def parse_number(text, where):
    if not NUMBER.match(text):
        raise OutputError(f"{where}: '{text}' is not a number")
    return float(text)


def parse_log(text, bench):
    """Figures that a bench printed as 'name = value', each as the list of its values."""
    figures = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            name, value = match.groups()
            figures.setdefault(name, []).append(parse_number(value, f"{bench} {name}"))
    if not figures:
        raise OutputError(f"{bench}: the run printed no figures")
    return figures


def check_summary(text, bench):
    """signoff sim prints one line of figures for each run it made; a run without one failed."""
    if not any(line.startswith(bench + " ") and ": " in line and "=" in line.partition(": ")[2]
               for line in text.splitlines()):
        last = [line for line in text.splitlines() if line.strip()][-1:]
        raise OutputError(f"{bench}: signoff printed no figures; {' '.join(last) or 'no output'}")


def judge(figures, rules, crossing):
    """Misses as (figure, value, low, high); value None for a figure that was not printed.
    The value given is the worst one printed under the name."""
    misses = []
    for rule in rules:
        low, high = rule.bounds(crossing)
        values = figures.get(rule.figure)
        if not values:
            misses.append((rule.figure, None, low, high))
            continue
        outside = [v for v in values if (low is not None and v < low) or (high is not None and v > high)]
        if outside:
            middle = ((low if low is not None else high) + (high if high is not None else low)) / 2
            worst = max(outside, key=lambda v: abs(v - middle))
            misses.append((rule.figure, worst, low, high))
    return misses


# runs

def run_folder(bench, crossing):
    return OUT / "runs" / f"{bench}.{crossing.name}"


def beside(folder, suffix):
    return folder.parent / (folder.name + suffix)


def sources_version():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", "cells", "benches", "mimet"],
                             cwd=ROOT, capture_output=True, text=True).stdout.split("\n")
    return commit, sorted(line[3:] for line in changed if line.strip())


def write_config():
    """A configuration of its own, with the crossings as corners beside the locked ones,
    so that every run sets all five passives and CI never sees it."""
    lines = ['include = "signoff/mimet.toml"']
    for c in CROSSINGS:
        params = ", ".join(f"{key} = {value}" for key, value in c.params.items())
        lines += ["", "[[corner]]", f'name = "{c.name}"', f'process = "{c.process}"',
                  f"vdd = {c.vdd}", f"temp = {c.temp}", f"params = {{{params}}}"]
    path = OUT / "mimet.crossed.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def run(bench, crossing, config):
    folder = run_folder(bench, crossing)
    folder.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", str(config), bench, "--corner", crossing.name, "-j", "1",
               "--out", str(folder)]
    commit, changed = sources_version()
    with open(beside(folder, ".out"), "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    record = {"bench": bench, "crossing": crossing.name, "command": " ".join(command),
              "exit": process.returncode, "cpu_s": round(usage.ru_utime + usage.ru_stime, 1),
              "commit": commit, "changed": changed}
    beside(folder, ".json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"{bench} {crossing.name}: exit {process.returncode}, {record['cpu_s']} s", flush=True)
    return record


def result(bench, crossing):
    """(verdict, figures, record): verdict is 'not run', 'pass', or a line saying what failed."""
    folder = run_folder(bench, crossing)
    meta = beside(folder, ".json")
    if not meta.exists():
        return "not run", {}, None
    record = json.loads(meta.read_text())
    # rows with settings of their own run beside the crossing in folders of their own
    own = folder / "spec" / bench / crossing.name
    logs = [own / name for name in ("run.log", "command.log") if (own / name).is_file()]
    try:
        check_summary(beside(folder, ".out").read_text(), bench)
        if len(logs) != 1:
            raise OutputError(f"{bench}: {len(logs)} run logs in {folder}")
        figures = parse_log(logs[0].read_text(), bench)
    except OutputError as error:
        return f"failed to run: {error}", {}, record
    if record["exit"] != 0:
        return f"failed to run: signoff exit {record['exit']}", figures, record
    misses = judge(figures, RULES[bench], crossing)
    if not misses:
        return "pass", figures, record
    words = []
    for figure, value, low, high in misses:
        limit = " to ".join(f"{x:g}" for x in (low, high) if x is not None)
        limit = (f"at least {low:g}" if high is None else f"at most {high:g}" if low is None
                 else limit)
        words.append(f"{figure} {'missing' if value is None else f'{value:g}'} ({limit})")
    return "fails: " + "; ".join(words), figures, record


def summary(benches):
    lines = ["| Bench | " + " | ".join(c.name for c in CROSSINGS) + " |",
             "|---" * (len(CROSSINGS) + 1) + "|"]
    rows = []
    failed = False
    for bench in benches:
        cells = []
        for crossing in CROSSINGS:
            verdict, figures, record = result(bench, crossing)
            failed |= verdict.startswith("fail")
            if record:
                verdict += f" ({record['commit']}{', changed' if record['changed'] else ''})"
            cells.append(verdict)
            for name, values in figures.items():
                for value in values:
                    rows.append((bench, crossing.name, name, value))
        lines.append(f"| {bench} | " + " | ".join(cells) + " |")
    lines += ["", "| Crossing | Corner and settings |", "|---|---|"]
    lines += [f"| {c.name} | {c.about} |" for c in CROSSINGS]
    (OUT / "summary.md").write_text("\n".join(lines) + "\n")
    with open(OUT / "figures.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "crossing", "figure", "value"])
        writer.writerows(rows)
    print("\n".join(lines))
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mimet.crossed")
    parser.add_argument("--bench", nargs="*", default=list(BENCHES), choices=BENCHES)
    parser.add_argument("--crossing", nargs="*", default=[c.name for c in CROSSINGS],
                        choices=[c.name for c in CROSSINGS])
    parser.add_argument("--summary", action="store_true", help="summarise the runs already made")
    args = parser.parse_args(argv)

    os.chdir(ROOT)
    if not args.summary:
        config = write_config()
        jobs = [(b, c) for b in args.bench for c in CROSSINGS if c.name in args.crossing]
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            list(pool.map(lambda job: run(*job, config), jobs))
    return 1 if summary(BENCHES) else 0


if __name__ == "__main__":
    sys.exit(main())
