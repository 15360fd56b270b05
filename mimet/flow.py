"""The logic through the stock OpenROAD flow for asap7, and its slack, violations and derate read from the flow's reports."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from mimet.corner import work_folder

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "mimet_logic"
PLATFORM = "asap7"
VARIANT = "base"
CORNERS = {"slow": "ss", "fast": "ff"}
DATA_PORT = "d"


class FlowError(RuntimeError):
    pass


def folders(workdir):
    workdir = Path(workdir)
    tail = Path(PLATFORM) / DESIGN / VARIANT
    return {
        "reports": workdir / "reports" / tail,
        "results": workdir / "results" / tail,
        "logs": workdir / "logs" / tail,
    }


def run_flow(workdir, threads=None, config=CONFIG):
    """Runs the stock flow to a routed design with its final reports; the log is kept in workdir."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("flow: FLOW_HOME does not name an OpenROAD-flow-scripts flow folder")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"flow: {tool} not found on PATH")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    log = workdir / "flow.log"

    # detailed routing is most of the run; it gave the same DEF with 4 and 8 threads
    threads = threads or os.cpu_count() or 1
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={Path(config).resolve()}",
               f"WORK_HOME={workdir}", f"NUM_CORES={threads}"]
    # OpenMP threads that wait at a barrier sleep at once instead of spinning. On a loaded
    # machine the spinning took ten times the CPU time of global placement, for the same result.
    environment = dict(os.environ, OMP_WAIT_POLICY="PASSIVE")
    with open(log, "w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment)
    if done.returncode != 0:
        raise FlowError(f"flow: make stopped with exit code {done.returncode}; see {log}")
    return workdir


def read_paths(text, corner):
    """Paths of one corner's report_checks output: (type, endpoint, arrival, slack)."""
    paths = []
    for block in re.split(r"(?m)^Startpoint: ", text)[1:]:
        endpoint = re.search(r"(?m)^Endpoint: (\S+)", block)
        kind = re.search(r"(?m)^Path Type: (max|min)\s*$", block)
        seen = re.search(r"(?m)^Corner: (\S+)\s*$", block)
        arrival = re.search(r"(?m)^\s*(-?\d+(?:\.\d+)?)\s+data arrival time\s*$", block)
        slack = re.search(r"(?m)^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$", block)
        if not (endpoint and kind and seen and arrival and slack):
            raise FlowError(f"flow: a path of corner {corner} can't be read")
        if seen.group(1) != corner:
            raise FlowError(f"flow: a path of corner {seen.group(1)} in the report of corner {corner}")
        value = float(slack.group(1))
        if (value < 0) != (slack.group(2) == "VIOLATED"):
            raise FlowError(f"flow: slack {value} marked {slack.group(2)} in corner {corner}")
        paths.append((kind.group(1), endpoint.group(1), float(arrival.group(1)), value))
    return paths


def worst_slacks(paths, corner):
    """Least setup and hold slack among the paths; a corner that lacks either fails."""
    setup = [slack for kind, _, _, slack in paths if kind == "max"]
    hold = [slack for kind, _, _, slack in paths if kind == "min"]
    if not setup or not hold:
        raise FlowError(f"flow: corner {corner} has no {'setup' if not setup else 'hold'} path")
    return min(setup), min(hold)


def data_arrivals(paths, corner, port=DATA_PORT):
    """Latest and earliest arrival at the d outputs, from the corner's max and min paths to them."""
    pattern = re.compile(rf"^{re.escape(port)}\[\d+\]$")
    late = [arrival for kind, endpoint, arrival, _ in paths if kind == "max" and pattern.match(endpoint)]
    early = [arrival for kind, endpoint, arrival, _ in paths if kind == "min" and pattern.match(endpoint)]
    if not late or not early:
        raise FlowError(f"flow: corner {corner} has no {'max' if not late else 'min'} path to {port}")
    return max(late), min(early)


def route_violations(metrics_text):
    """Violations left by detailed routing, from the route step's metrics."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError:
        raise FlowError("flow: the route metrics can't be read") from None
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError("flow: the route metrics give no count of violations")
    return value


def route_passes(log_text):
    """Passes of the detailed router in the route step's log, over every call of detailed_route in it."""
    passes = 0
    for call in re.split(r"(?m)^\[INFO DRT-0194\] Start detail routing\.\s*$", log_text)[1:]:
        starts = [int(number) for number in
                  re.findall(r"(?m)^\[INFO DRT-0195\] Start (\d+)(?:st|nd|rd|th) [a-z ]+ iteration\.\s*$", call)]
        counts = re.findall(r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", call)
        if not starts or starts != list(range(len(starts))):
            raise FlowError("flow: the route log's passes of detailed routing can't be read")

        # a pass with no count of violations did not finish
        if len(counts) != len(starts):
            raise FlowError(f"flow: the route log has {len(starts)} passes and {len(counts)} counts of violations")
        passes += len(starts)
    if not passes:
        raise FlowError("flow: the route log has no pass of detailed routing")
    return passes


def derate_percent(sdc_text):
    """The least of the global early and late derates on cells and nets, in percent."""
    factors = {}
    for line in sdc_text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = [word for word in words[1:] if word.startswith("-")]
        values = [word for word in words[1:] if not word.startswith("-")]
        if len(values) != 1:
            continue  # derates on named objects don't count as global ones
        try:
            factor = float(values[0])
        except ValueError:
            raise FlowError(f"flow: derate line can't be read: {line.strip()}") from None
        sides = [side for side in ("early", "late") if f"-{side}" in flags]
        kinds = [kind for kind in ("cell", "net") if f"-{kind}_delay" in flags] or ["cell", "net"]
        if len(sides) != 1 or any(flag in flags for flag in ("-clock", "-data", "-rise", "-fall")):
            continue
        for kind in kinds:
            factors[(sides[0], kind)] = factor
    margins = []
    for side in ("early", "late"):
        for kind in ("cell", "net"):
            factor = factors.get((side, kind), 1.0)
            margin = (1.0 - factor) if side == "early" else (factor - 1.0)
            margins.append(max(margin, 0.0) * 100.0)

    # the SDC keeps four decimals
    return round(min(margins), 6)


def read_file(path, what):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"flow: {what} is missing ({path})")
    return path.read_text()


def measure(workdir):
    place = folders(workdir)
    figures = {}
    for corner, name in CORNERS.items():
        text = read_file(place["reports"] / f"6_corner_{corner}.rpt", f"the {corner} corner report")
        paths = read_paths(text, corner)
        setup, hold = worst_slacks(paths, corner)
        late, early = data_arrivals(paths, corner)
        figures[f"setup_slack_{name}_ps"] = setup
        figures[f"hold_slack_{name}_ps"] = hold
        figures[f"d_late_{name}_ps"] = late
        figures[f"d_early_{name}_ps"] = early
    figures["route_violations"] = route_violations(
        read_file(place["logs"] / "5_2_route.json", "the route metrics"))
    figures["route_passes"] = route_passes(read_file(place["logs"] / "5_2_route.log", "the route log"))
    figures["derate_pct"] = derate_percent(read_file(place["results"] / "6_final.sdc", "the final SDC"))
    return figures


def threads_from_environment():
    """MIMET_FLOW_THREADS caps the flow's threads on a shared machine; unset, every core is used."""
    text = os.environ.get("MIMET_FLOW_THREADS", "").strip()
    if not text:
        return None
    if not text.isdigit() or int(text) < 1:
        raise FlowError(f"flow: MIMET_FLOW_THREADS must be a whole number of threads, not {text!r}")
    return int(text)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    workdir = work_folder(argv, "flow")
    if not workdir:
        return 2
    try:
        run_flow(workdir, threads_from_environment())
        figures = measure(workdir)
    except FlowError as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
