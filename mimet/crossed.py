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
    corner: str
    settings: dict
    vdd: float
    vref_scale: float
    about: str


CROSSINGS = (
    Crossing("ss_cold", "ss", {"temp": -5.0}, 0.665, 0.99,
             "ss, 0.665 V, -5 C, passives as at ss"),
    Crossing("ff_hot_low_supply", "ff", {"vdd": 0.665, "temp": 105.0}, 0.665, 1.01,
             "ff, 0.665 V, 105 C, passives as at ff"),
    Crossing("ss_low_passives", "ss", {"res_scale": 0.85, "cap_scale": 0.90}, 0.665, 0.99,
             "ss, 0.665 V, 105 C, resistors -15%, capacitors -10%"),
    Crossing("ff_high_passives", "ff", {"res_scale": 1.15, "cap_scale": 1.10}, 0.735, 1.01,
             "ff, 0.735 V, -5 C, resistors +15%, capacitors +10%"),
)

BENCHES = ("retimer", "mux", "clock", "pad", "regulator", "slice", "comparator", "cal")
COMMAND_BENCHES = ("cal",)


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
    ],
    "cal": [
        Rule("pu_ohm", low=45, high=55),
        Rule("pd_ohm", low=45, high=55),
    ],
}


# signoff sim output

NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


def parse_number(text, where):
    if not NUMBER.match(text):
        raise OutputError(f"{where}: '{text}' is not a number")
    return float(text)


def parse_figures(text, bench, corner, settings):
    """Figures of the one run of `bench` at `corner` with exactly `settings`, by name,
    each as the list of values printed under it."""
    found = None
    for line in text.splitlines():
        head, colon, tail = line.partition(": ")
        words = head.split()
        if not colon or len(words) < 2 or words[0] != bench or words[1] != corner:
            continue
        printed = {}
        for word in words[2:]:
            key, equals, value = word.partition("=")
            if not equals:
                raise OutputError(f"{bench} {corner}: setting '{word}' is garbled")
            printed[key] = parse_number(value, f"{bench} {corner} {key}")
        if set(printed) != set(settings) or any(
                abs(printed[key] - float(settings[key])) > 1e-9 for key in settings):
            continue
        if found is not None:
            raise OutputError(f"{bench} {corner}: more than one run with {settings}")
        figures = {}
        for item in tail.split(","):
            name, equals, value = item.strip().partition("=")
            if not equals or not re.match(r"^[A-Za-z_]\w*$", name):
                raise OutputError(f"{bench} {corner}: figure '{item.strip()}' is garbled")
            figures.setdefault(name, []).append(parse_number(value, f"{bench} {corner} {name}"))
        if not figures:
            raise OutputError(f"{bench} {corner}: the run printed no figures")
        found = figures
    if found is None:
        raise OutputError(f"{bench} {corner}: no figures with {settings} in the output")
    return found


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


# parameters a deck bench reads

def deck_text(path, cells=ROOT / "cells", seen=None):
    """The deck and every project file it includes or instantiates, comments dropped."""
    seen = set() if seen is None else seen
    path = path.resolve()
    if path in seen or not path.exists():
        return ""
    seen.add(path)
    lines = [line for line in path.read_text().splitlines() if not line.lstrip().startswith("*")]
    text = "\n".join(lines)
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".include" and len(words) > 1:
            text += "\n" + deck_text(path.parent / words[1].strip("'\""), cells, seen)
        elif words[0][0] in "xX":
            cell = [w for w in words[1:] if "=" not in w][-1:]
            if cell:
                text += "\n" + deck_text(cells / f"{cell[0]}.sp", cells, seen)
    return text


def used_settings(bench, crossing, benches=ROOT / "benches", cells=ROOT / "cells"):
    """signoff refuses a setting that a deck never reads, so a passive the deck does not
    carry is left out; it has nothing to scale there."""
    if bench in COMMAND_BENCHES:
        return dict(crossing.settings)
    text = deck_text(benches / f"{bench}.sp", cells)
    return {key: value for key, value in crossing.settings.items()
            if key in ("vdd", "temp") or re.search(rf"\b{key}\b", text)}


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


def run(bench, crossing):
    folder = run_folder(bench, crossing)
    folder.parent.mkdir(parents=True, exist_ok=True)
    settings = used_settings(bench, crossing)
    command = ["signoff", "sim", CONFIG, bench, "--corner", crossing.corner, "-j", "1",
               "--out", str(folder)]
    for key, value in settings.items():
        command += ["--at", f"{key}={value:g}"]
    commit, changed = sources_version()
    with open(beside(folder, ".out"), "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    record = {"bench": bench, "crossing": crossing.name, "corner": crossing.corner,
              "settings": settings, "command": " ".join(command), "exit": process.returncode,
              "cpu_s": round(usage.ru_utime + usage.ru_stime, 1), "commit": commit,
              "changed": changed}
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
    text = beside(folder, ".out").read_text()
    try:
        figures = parse_figures(text, bench, crossing.corner, record["settings"])
    except OutputError as error:
        tail = [line for line in text.splitlines() if line.strip()][-1:]
        return f"failed to run: {error}; {' '.join(tail)}", {}, record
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
        jobs = [(b, c) for b in args.bench for c in CROSSINGS if c.name in args.crossing]
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            list(pool.map(lambda job: run(*job), jobs))
    return 1 if summary(BENCHES) else 0


if __name__ == "__main__":
    sys.exit(main())
