"""Chain model against transistors: the logic's trip codes checked on the joined chain deck."""

import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from mimet import chain, spice
from mimet.chain import CENTRE, CODES, CHAIN_OHM, ChainError, Files, setting_levels
from mimet.codes import MODEL_FILE, CodeError, calibrate
from mimet.corner import Corner, signoff_files
from mimet.logic import LogicError

# codes tried on each side of the model's trip before the check gives up
MAX_STEPS = 4

# cal_out must be at a logic level at the end of the deck
HIGH, LOW = 0.8, 0.2

# The second strobe resolves within 220 ps of its edge at every corner, and cal_out follows
# it sooner, so a decision deck stops 250 ps after that edge. It runs again to READ_SPAN
# when the strobe or cal_out is still open there.
DECISION_SPAN = 250e-12


def searches(codes):
    """Setting and polarity of each half search, as the sequencer runs them.

    Each entry maps a code to (pu, pd, trim, sel0, sel1, sel2) and says whether a decision
    of 0 counts as past the trip.
    """
    trim, pu = codes["cmp_trim"], codes["pu_code"]
    return {
        "trim_straight": (lambda c: (CENTRE, CENTRE, c, 0, 0, 1), False),
        "trim_swapped": (lambda c: (CENTRE, CENTRE, c, 0, 1, 1), False),
        "pu_straight": (lambda c: (c, CENTRE, trim, 0, 0, 0), False),
        "pu_swapped": (lambda c: (c, CENTRE, trim, 0, 1, 0), True),
        "pd_straight": (lambda c: (pu, c, trim, 1, 0, 0), True),
        "pd_swapped": (lambda c: (pu, c, trim, 1, 1, 0), False),
    }


def decision_from_strobe(strobe, out, vdd, name):
    """The second strobe must have resolved and cal_out must follow it."""
    if strobe.decision is None:
        raise ChainError(f"{name}: comparator unresolved {1e12 * chain.READ_SPAN:.0f} ps after the edge")
    if out > HIGH * vdd:
        level = 1
    elif out < LOW * vdd:
        level = 0
    else:
        raise ChainError(f"{name}: cal_out at {out:.3f} V, not a logic level")
    if level != strobe.decision:
        raise ChainError(f"{name}: cal_out disagrees with the comparator")
    return level


def strobe_decision(files, params, vdd, name, levels, log, spans=(DECISION_SPAN, chain.READ_SPAN)):
    """Second strobe and cal_out at the end of a decision deck, from the shortest span that settles them."""
    for span in spans:
        try:
            _, strobes, out = chain.strobe_deck(files, params, vdd, name, levels, log, span)
        except ChainError:
            if span == spans[-1]:
                raise
        else:
            settled = out > HIGH * vdd if strobes[1].decision else out < LOW * vdd
            if span == spans[-1] or (strobes[1].decision is not None and settled):
                return strobes[1], out
        log.append(f"{name}: open {1e12 * span:.0f} ps after the edge, run again")


def local_trip(decide, model_trip, max_steps=MAX_STEPS):
    """First code that decides True, searched from the model's trip outwards.

    decide(codes) returns decisions for a list of codes, so that two decks can run together.
    Returns the trip, or None when it lies more than max_steps codes away.
    """
    low, high = max(model_trip - 1, 0), min(model_trip, CODES - 1)
    seen = dict(zip((low, high), decide([low, high])))
    if not seen[low] and seen[high]:
        return high
    for _ in range(max_steps):
        if seen[high] is False or (not seen[low] and not seen[high]):
            if high >= CODES - 1:
                return None
            high += 1
            seen[high] = decide([high])[0]
            if seen[high]:
                return high
        else:
            if low <= 0:
                return None
            low -= 1
            seen[low] = decide([low])[0]
            if not seen[low]:
                return low + 1
    return None


def leg_levels(files, params, codes, log):
    """pu_ohm and pd_ohm at the codes found, from the current in the 50-ohm resistor beside each leg."""
    resistor = CHAIN_OHM * params["res_scale"]
    settings = [("pu", setting_levels(codes["pu_code"], codes["pd_code"], codes["cmp_trim"], 0, 0, 0)),
                ("pd", setting_levels(codes["pu_code"], codes["pd_code"], codes["cmp_trim"], 1, 0, 0))]
    control = []
    previous = settings[0][1]
    for label, levels in settings:
        for pin, level in levels.items():
            if level != previous[pin]:
                control.append(f"alter @v{pin}[dc] = {params['vdd'] if level else 0:g}")
        previous = levels
        control += ["op", f"let {label}_vdrv = v(vdrv)", f"let {label}_pad = v(xrep.{label}_pad)",
                    f"let {label}_current = (v(xrep.pu_pad) - v(xrep.top)) / {resistor:.6g}",
                    f"print {label}_vdrv {label}_pad {label}_current"]
    folder = files.workdir / "chain"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "legs.sp"
    path.write_text(chain.chain_deck(files, params, settings[0][1], control, title="legs at the codes found"))
    text = chain.run_deck(path, folder, log)
    value = {name: spice.measure(text, name) for name in
             ("pu_vdrv", "pu_pad", "pu_current", "pd_vdrv", "pd_pad", "pd_current")}
    return {
        "pu_ohm": (value["pu_vdrv"] - value["pu_pad"]) / value["pu_current"],
        "pd_ohm": value["pd_pad"] / value["pd_current"],
        "pu_leg_mv": 1e3 * (value["pu_vdrv"] - value["pu_pad"]),
        "pd_leg_mv": 1e3 * value["pd_pad"],
        "vdrv_mv": 1e3 * value["pu_vdrv"],
    }


def check(corner, header, netlist, workdir, replica=None):
    """Codes from the logic on the model, then each half search's trip on transistors."""
    workdir = Path(workdir)
    files = Files(Path(header), Path(netlist), workdir / "transistor")
    files.replica = Path(replica) if replica is not None else chain.folded_replica(netlist, files.workdir)
    params = dict(corner.params, vdd=corner.vdd)
    log = []

    model = chain.characterize(corner, header, netlist, workdir / "chain", replica=replica,
                               kick_span=chain.SHORT_KICK_SPAN)
    model_path = workdir / MODEL_FILE
    model.to_json(model_path)
    codes = calibrate(model_path, workdir)

    counter = iter(range(10000))
    result = {"cmp_trim": codes["cmp_trim"], "pu_code": codes["pu_code"], "pd_code": codes["pd_code"],
              "model_cpu_s": model.figures["cpu_s"], "decisions": 0}
    with ThreadPoolExecutor(max_workers=2) as pool:
        for name, (setting, inverted) in searches(codes).items():
            def decide(trial_codes, setting=setting, inverted=inverted, name=name):
                jobs = []
                for code in trial_codes:
                    deck = f"{name}_{code}_{next(counter)}"
                    levels = setting_levels(*setting(code))
                    jobs.append((deck, pool.submit(strobe_decision, files, params, corner.vdd, deck, levels, log)))
                decisions = []
                for deck, job in jobs:
                    strobe, out = job.result()
                    level = decision_from_strobe(strobe, out, corner.vdd, deck)
                    log.append(f"{deck}: cal_out {level}")
                    decisions.append(bool(level) != inverted)
                result["decisions"] += len(decisions)
                return decisions

            model_trip = codes[name]
            trip = local_trip(decide, model_trip)
            result[f"{name}_model"] = model_trip
            result[f"{name}_transistor"] = trip
            result[f"{name}_error"] = None if trip is None else model_trip - trip
    result.update(leg_levels(files, params, codes, log))
    for name in ("pu", "pd"):
        for order, index in (("straight", 0), ("swapped", 1)):
            result[f"kickback_{name}_{order}_mv"] = model.kickback_mv[name][index]
    (workdir / "check_log.txt").write_text("\n".join(log) + "\n")
    return result


FIGURES = ["cmp_trim", "pu_code", "pd_code"] + [
    f"{search}_{kind}" for search in ("trim_straight", "trim_swapped", "pu_straight", "pu_swapped", "pd_straight",
                                      "pd_swapped") for kind in ("model", "transistor", "error")] + [
    "pu_ohm", "pd_ohm", "pu_leg_mv", "pd_leg_mv", "vdrv_mv", "kickback_pu_straight_mv", "kickback_pu_swapped_mv",
    "kickback_pd_straight_mv", "kickback_pd_swapped_mv", "model_cpu_s", "decisions"]


def main(argv=None):
    header, netlist, workdir = signoff_files("cal")
    corner = Corner.from_env("cal")
    try:
        result = check(corner, header, netlist, workdir)
    except (spice.SimulationError, ChainError, CodeError, LogicError) as error:
        print(f"cal: FAIL: {error}", file=sys.stderr)
        return 1
    shutil.copy(Path(workdir) / MODEL_FILE, Path(workdir) / f"chain_{corner.name}.json")
    missing = [name for name in FIGURES if result.get(name) is None]
    for name in FIGURES:
        value = result.get(name)
        if value is None:
            continue
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    if missing:
        print(f"cal: FAIL: no transistor trip within {MAX_STEPS} codes of the model for "
              f"{', '.join(m[:-len('_transistor')] for m in missing if m.endswith('_transistor'))}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
