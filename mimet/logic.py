"""The SystemVerilog logic in Icarus under cocotb: the self-checking bench and calibration on a chain model."""

import json
import os
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from mimet.corner import work_folder

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
VERIF = ROOT / "verif"
TOP = "mimet_logic"
CASES_MODULE = "logic_cases"
CALIBRATE_MODULE = "logic_calibrate"
RESET_CASE = "reset_outputs_known"
RESULT_KEYS = ("status", "cause", "pu_code", "pd_code", "cmp_trim", "trim_straight", "trim_swapped",
               "pu_straight", "pu_swapped", "pd_straight", "pd_swapped", "clocks", "strobes", "trace")


class LogicError(RuntimeError):
    pass


def sources():
    files = sorted(RTL.glob("*.sv"))
    if not files:
        raise LogicError(f"logic: no SystemVerilog sources in {RTL}")
    return files


def simulate(module, workdir, env=None):
    """Build the RTL and run one cocotb test module; returns the results file."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"logic: {tool} not found on PATH")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    # the runner hands sys.path to the simulator's Python
    for path in (str(ROOT), str(VERIF)):
        if path not in sys.path:
            sys.path.insert(0, path)
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build_dir = workdir / "sim_build"
    results = workdir / "results.xml"
    results.unlink(missing_ok=True)
    try:
        runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=build_dir, always=True,
                     timescale=("1ps", "1ps"), log_file=workdir / "build.log")
        runner.test(test_module=module, hdl_toplevel=TOP, build_dir=build_dir, test_dir=workdir,
                    results_xml=str(results), extra_env=dict(env or {}), log_file=workdir / "sim.log")
    except (RuntimeError, SystemExit) as error:
        raise LogicError(f"logic: simulation of {module} failed ({error}); see {workdir}") from None
    return results


def read_outcomes(path):
    """Pass or fail of every test case in a cocotb results file."""
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"logic: results file {path} missing")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise LogicError(f"logic: results file {path} unreadable ({error})") from None
    outcomes = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name:
            raise LogicError(f"logic: a test case without a name in {path}")
        outcomes[name] = not any(child.tag in ("failure", "error", "skipped") for child in case)
    if not outcomes:
        raise LogicError(f"logic: no test cases in {path}")
    return outcomes


def read_records(path):
    """One JSON line a case, as the bench writes them."""
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"logic: case record {path} missing")
    records = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            entry = json.loads(line)
            name = entry["case"]
            misses = entry["misses"]
            checks = int(entry["checks"])
        except (ValueError, KeyError, TypeError):
            raise LogicError(f"logic: garbled line {number} in {path}: {line[:80]!r}") from None
        if not isinstance(misses, list) or checks <= 0:
            raise LogicError(f"logic: line {number} in {path} has no checks: {line[:80]!r}")
        records[name] = entry
    return records


def summarize(outcomes, records):
    """Counts for the bench: a case fails on a miss, a failed test or a missing record."""
    unknown = set(records) - set(outcomes)
    if unknown:
        raise LogicError(f"logic: records for cases that did not run: {sorted(unknown)}")
    if RESET_CASE not in records or "unknown_outputs" not in records[RESET_CASE]:
        raise LogicError("logic: the reset case left no count of unknown outputs")
    failed = [name for name, passed in outcomes.items()
              if not passed or name not in records or records[name]["misses"]]
    return {
        "failures": len(failed),
        "cases": len(outcomes),
        "unknown_outputs": int(records[RESET_CASE]["unknown_outputs"]),
        "failed": failed,
    }


def run_cases(workdir):
    workdir = Path(workdir).resolve()
    record = workdir / "cases.jsonl"
    record.unlink(missing_ok=True)
    results = simulate(CASES_MODULE, workdir, {"MIMET_LOGIC_RECORD": str(record)})
    outcomes = read_outcomes(results)
    records = read_records(record)
    return summarize(outcomes, records), outcomes, records


def calibrate(model_json, workdir):
    """Calibration by the RTL against ChainModel.from_json(model_json)."""
    model_json = Path(model_json).resolve()
    if not model_json.is_file():
        raise LogicError(f"logic: chain model {model_json} missing")
    workdir = Path(workdir).resolve() / "logic_calibrate"
    result_path = workdir / "calibration.json"
    workdir.mkdir(parents=True, exist_ok=True)
    result_path.unlink(missing_ok=True)
    results = simulate(CALIBRATE_MODULE, workdir,
                       {"MIMET_CHAIN_JSON": str(model_json), "MIMET_LOGIC_RESULT": str(result_path)})
    if not all(read_outcomes(results).values()):
        raise LogicError(f"logic: calibration bench failed; see {workdir / 'sim.log'}")
    if not result_path.is_file():
        raise LogicError(f"logic: calibration result {result_path} missing")
    try:
        result = json.loads(result_path.read_text())
        return {key: result[key] for key in RESULT_KEYS}
    except (ValueError, KeyError) as error:
        raise LogicError(f"logic: calibration result {result_path} unreadable ({error})") from None


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    workdir = work_folder(argv, "logic")
    if not workdir:
        return 2
    try:
        summary, outcomes, records = run_cases(Path(workdir) / "logic")
    except LogicError as error:
        print(error, file=sys.stderr)
        return 1
    for name, passed in outcomes.items():
        entry = records.get(name, {})
        verdict = "pass" if name not in summary["failed"] else "MISS"
        print(f"# {name}: {verdict}", file=sys.stderr)
        for miss in entry.get("misses", []):
            print(f"#   {miss}", file=sys.stderr)
    typical = records.get("calibrate_tt", {})
    if "clocks" in typical:
        print(f"calibration_clocks = {typical['clocks']}")
    print(f"failures = {summary['failures']}")
    print(f"cases = {summary['cases']}")
    print(f"unknown_outputs = {summary['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
