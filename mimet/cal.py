"""Impedance trim on transistors: comparator offset, VDRV window, pull-up and pull-down searches on the replica chain."""

import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from mimet import spice
from mimet.corner import Corner, signoff_files

ROOT = Path(__file__).resolve().parents[1]

BITS = 7
TOP_CODE = (1 << BITS) - 1
# a code at ss is 0.20 ohm, 0.21 mV at the tap (0.15 mV with VDRV at its 3-sigma low), and the
# comparator keeps up to half its 2.1 mV trim step with wires doubled, so healthy halves lie
# within 2*1.05/0.15 + 2 = 16 codes, and the swapped search's 64-code window holds them with room on both sides
MAX_HALF_SPREAD = 16
WINDOW_BITS = 6
CENTRE_CODE = 64

CHAIN_OHM = 50.0
SOURCE_OHM = 50.0
LEVEL_OHM = 1000.0
VREF = 0.45
EDGE = 15e-12

# one strobe a deck, started from the operating point; at ss the comparator resolves
# 0.06 mV about 250 ps after the edge, and a decision still open at T_READ fails
T_STROBE = 10e-12
T_READ = 330e-12
TIME_STEP = 1e-12


class CalibrationError(RuntimeError):
    pass


# searches

def successive_approximation(decide, low=0, bits=BITS):
    """Largest code in [low, low + 2**bits - 1] whose decision is False, for a decision
    that rises with the code, in exactly `bits` decisions. It returns `low` when every
    tried code decided True and the top of the window when none did."""
    step = 0
    for bit in reversed(range(bits)):
        trial = step | (1 << bit)
        if not decide(low + trial):
            step = trial
    return low + step


def trip_code(decide, name, low=0, bits=BITS):
    """First code decided True; a search that stays at either end of its window fails."""
    high = low + (1 << bits) - 1
    last_low = successive_approximation(decide, low, bits)
    if last_low == low or last_low == high:
        where = "range" if (last_low == 0 or last_low == TOP_CODE) else f"window {low} to {high}"
        raise CalibrationError(f"{name}: search ended at code {last_low}, the end of the {where}")
    return last_low + 1


def window_around(code, bits=WINDOW_BITS):
    size = 1 << bits
    return min(max(code - size // 2, 0), TOP_CODE + 1 - size)


def vdrv_ready(decide_low, decide_high):
    """Window check of VDRV through the comparator, one decision each side.

    decide_low is 1 when VDRV is above vdd/2, decide_high is 1 when VDRV is below 13*vdd/16.
    """
    above = bool(decide_low())
    below = bool(decide_high())
    if not above:
        raise CalibrationError("VDRV ready check: VDRV below vdd/2")
    if not below:
        raise CalibrationError("VDRV ready check: VDRV above 13*vdd/16")
    return above, below


def chopped_search(decide_straight, decide_swapped, name):
    """Straight and swapped trip codes and the code nearest their common zero.

    Each trip is the first code on the far side of zero, so the zero lies half a step
    below their mean. The swapped search runs in a window around the straight code,
    which still finds every pair of halves up to 15 codes apart.
    """
    straight = trip_code(decide_straight, f"{name} straight")
    swapped = trip_code(decide_swapped, f"{name} swapped", window_around(straight), WINDOW_BITS)
    if abs(straight - swapped) > MAX_HALF_SPREAD:
        raise CalibrationError(
            f"{name}: straight code {straight} and swapped code {swapped} differ by more than "
            f"{MAX_HALF_SPREAD}")
    return straight, swapped, (straight + swapped) // 2


# chain decks

@dataclass
class Setting:
    pu: int = CENTRE_CODE
    pd: int = CENTRE_CODE
    trim: int = CENTRE_CODE
    sel0: int = 0
    sel1: int = 0
    sel2: int = 0

    def switches(self):
        return (self.sel0, self.sel1, self.sel2)

    def levels(self):
        pins = {"cal_en": 1, "cal_sel0": self.sel0, "cal_sel1": self.sel1, "cal_sel2": self.sel2}
        for i in range(BITS):
            pins[f"pu{i}"] = (self.pu >> i) & 1
            pins[f"pd{i}"] = (self.pd >> i) & 1
            pins[f"trim{i}"] = (self.trim >> i) & 1
        return pins


@dataclass
class Chain:
    header: Path
    netlist: Path
    workdir: Path
    params: dict
    decisions: int = 0
    input_mv: float = math.nan
    nodeset: list = field(default_factory=list)
    switches: tuple = ()

    def deck(self, setting, analysis):
        rcal = CHAIN_OHM * self.params["rcal_scale"]
        vref = VREF * self.params["vref_scale"]
        lines = [
            "* replica chain with its comparator",
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {ROOT / 'cells' / 'replica.sp'}",
            "",
            "Vdd vdd 0 {vdd}",
            f"Vref vref_src 0 {vref:.6g}",
            f"Rref vref_src vref {LEVEL_OHM:g}",
            "Vidle idle_src 0 {vdd}",
            f"Ridle idle_src idle {LEVEL_OHM:g}",
            f"Rcal rcal 0 {rcal:.6g}",
            "Xpad rcal vdd 0 esd_pad",
            "Xreg vref idle vdrv vdd 0 regulator",
        ]
        for pin, level in setting.levels().items():
            lines.append(f"V{pin} {pin}_src 0 {'{vdd}' if level else 0}")
            lines.append(f"R{pin} {pin}_src {pin} {LEVEL_OHM:g}")
        width = 1e-9
        lines += [
            f"Vclk clk_src 0 pulse(0 {{vdd}} {T_STROBE:.4g} {EDGE:.4g} {EDGE:.4g} {width:.4g} {2 * width:.4g})",
            f"Rclk clk_src clk {SOURCE_OHM:g}",
            "Xrep vdrv rcal cal_en cal_sel0 cal_sel1 cal_sel2 " + " ".join(f"pu{i}" for i in range(BITS))
            + " " + " ".join(f"pd{i}" for i in range(BITS)) + " inp inn vdd 0 replica",
            "Xcmp inp inn clk cal_en " + " ".join(f"trim{i}" for i in range(BITS)) + " cal_out vdd 0 strongarm",
        ]
        if self.nodeset:
            lines.append(".nodeset " + " ".join(self.nodeset))
        lines += ["", ".control"] + analysis + ["echo mimet_done", ".endc", ".end", ""]
        return "\n".join(lines)

    def run(self, name, setting, analysis):
        self.workdir.mkdir(parents=True, exist_ok=True)
        path = self.workdir / f"{name}.sp"
        path.write_text(self.deck(setting, analysis))
        return spice.run(path, self.workdir)

    def settle(self, setting):
        """Operating point of the chain, kept as the starting guess of the next deck.

        A guess from another switch setting leaves the operating point to gmin stepping,
        several hundred iterations, so every change of setting starts with this deck.
        """
        log = self.run("settle", setting, [
            "op",
            f"print all > {NODE_DUMP}",
            "let vdrv_v = v(vdrv)",
            "print vdrv_v",
        ])
        self.nodeset = read_nodeset(self.workdir / NODE_DUMP)
        self.switches = setting.switches()
        return read_figure(log, "vdrv_v")

    def decide(self, setting):
        """cal_out after one rising edge of cal_clk."""
        if setting.switches() != self.switches:
            self.settle(setting)
        log = self.run("decision", setting, [
            "op",
            f"print all > {NODE_DUMP}",
            f"tran {TIME_STEP:.3g} {T_READ + 5 * TIME_STEP:.4g}",
            f"meas tran out_v find v(cal_out) at={T_READ:.4g}",
            f"meas tran xp_v find v(xcmp.xp) at={T_READ:.4g}",
            f"meas tran xn_v find v(xcmp.xn) at={T_READ:.4g}",
            f"meas tran vdd_v find v(vdd) at={T_READ:.4g}",
            "meas tran inp_v find v(inp) at=0",
            "meas tran inn_v find v(inn) at=0",
        ])
        self.nodeset = read_nodeset(self.workdir / NODE_DUMP)
        self.decisions += 1
        out, xp, xn, vdd, inp, inn = (read_figure(log, n) for n in
                                      ("out_v", "xp_v", "xn_v", "vdd_v", "inp_v", "inn_v"))
        self.input_mv = 1e3 * (inp - inn)
        decided = decision_from_levels(out, xp, xn, vdd, setting)
        with open(self.workdir / "trace.txt", "a") as trace:
            trace.write(f"{setting} inp-inn {1e3 * (inp - inn):+.3f} mV cal_out {int(decided)}\n")
        return decided

    def leg_ohm(self, setting):
        """Leg under trim at its operating point, from the chain current in the 50-ohm resistor."""
        if setting.sel0:
            probes = ["let leg_v = v(xrep.pd_pad)",
                      "let chain_i = (v(xrep.botd) - v(xrep.pd_pad)) / r_chain"]
        else:
            probes = ["let leg_v = v(vdrv) - v(xrep.pu_pad)",
                      "let chain_i = (v(xrep.pu_pad) - v(xrep.top)) / r_chain"]
        resistor = CHAIN_OHM * self.params["res_scale"]
        log = self.run("leg", setting, ["op", f"let r_chain = {resistor:.6g}"] + probes
                       + ["let leg_ohm = leg_v / chain_i", "print leg_v leg_ohm"])
        return read_figure(log, "leg_ohm"), read_figure(log, "leg_v")


def read_figure(log, name):
    try:
        return spice.measure(log, name)
    except spice.SimulationError as error:
        raise spice.SimulationError(f"cal: {error}") from None


NODE_DUMP = "nodes.txt"
NODE_LINE = re.compile(r"^\s*([A-Za-z_][\w.#]*)\s*=\s*(\S+)\s*$")


def read_nodeset(path):
    """Node voltages from `print all`, as .nodeset entries; branch currents are left out."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"cal: operating point dump {path} missing")
    entries = []
    for line in path.read_text(errors="replace").splitlines():
        match = NODE_LINE.match(line)
        if not match or "#" in match.group(1):
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise spice.SimulationError(f"cal: unreadable node voltage in {path}: {line.strip()}")
        entries.append(f"v({match.group(1)})={value:.6g}")
    if not entries:
        raise spice.SimulationError(f"cal: no node voltages in {path}")
    return entries


def decision_from_levels(out, xp, xn, vdd, setting=None):
    """The comparator must have resolved, and cal_out must follow it."""
    high, low = 0.8 * vdd, 0.2 * vdd
    where = f" at {setting}" if setting is not None else ""
    if xp > 0.5 * vdd and xn < 0.1 * vdd:
        resolved = True
    elif xn > 0.5 * vdd and xp < 0.1 * vdd:
        resolved = False
    else:
        raise CalibrationError(f"comparator unresolved{where}: xp {xp:.3f} V, xn {xn:.3f} V")
    if out > high:
        decided = True
    elif out < low:
        decided = False
    else:
        raise CalibrationError(f"cal_out at {out:.3f} V, not a logic level{where}")
    if decided != resolved:
        raise CalibrationError(f"cal_out disagrees with the comparator{where}")
    return decided


# calibration sequence

def find_codes(header, netlist, workdir, corner_params):
    chain = Chain(Path(header), Path(netlist), Path(workdir), dict(corner_params))
    (chain.workdir / "trace.txt").unlink(missing_ok=True)
    result = {}

    # offset trim on the divider, dhi against dlo in both orders
    result["vdrv_mv"] = 1e3 * chain.settle(Setting(sel2=1))
    trim_straight, trim_swapped, trim = chopped_search(
        lambda code: chain.decide(Setting(trim=code, sel1=0, sel2=1)),
        lambda code: chain.decide(Setting(trim=code, sel1=1, sel2=1)),
        "comparator offset")
    result.update(trim_straight=trim_straight, trim_swapped=trim_swapped, cmp_trim=trim)

    # VDRV window on the trimmed comparator, divider tap against vdd/4 and 13*vdd/32
    def ready(sel1, name):
        decided = chain.decide(Setting(trim=trim, sel0=1, sel1=sel1, sel2=1))
        result[name] = chain.input_mv
        return decided

    above, below = vdrv_ready(lambda: ready(0, "ready_low_mv"), lambda: ready(1, "ready_high_mv"))
    result.update(vdrv_above_half=int(above), vdrv_below_top=int(below))

    # pull-up against rcal: a higher code raises the tap, cal_out is 1 above the reference
    # when straight, 0 when swapped
    pu_straight, pu_swapped, pu_code = chopped_search(
        lambda code: chain.decide(Setting(pu=code, trim=trim, sel0=0, sel1=0)),
        lambda code: not chain.decide(Setting(pu=code, trim=trim, sel0=0, sel1=1)),
        "pull-up")
    result.update(pu_straight=pu_straight, pu_swapped=pu_swapped, pu_code=pu_code)

    # pull-down against the trimmed pull-up: a higher code lowers the tap
    pd_straight, pd_swapped, pd_code = chopped_search(
        lambda code: not chain.decide(Setting(pu=pu_code, pd=code, trim=trim, sel0=1, sel1=0)),
        lambda code: chain.decide(Setting(pu=pu_code, pd=code, trim=trim, sel0=1, sel1=1)),
        "pull-down")
    result.update(pd_straight=pd_straight, pd_swapped=pd_swapped, pd_code=pd_code)

    result["decisions"] = chain.decisions
    pu_ohm, pu_v = chain.leg_ohm(Setting(pu=pu_code, pd=pd_code, trim=trim, sel0=0))
    pd_ohm, pd_v = chain.leg_ohm(Setting(pu=pu_code, pd=pd_code, trim=trim, sel0=1))
    result.update(pu_ohm=pu_ohm, pd_ohm=pd_ohm, pu_leg_mv=1e3 * pu_v, pd_leg_mv=1e3 * pd_v)
    return result


FIGURES = ["trim_straight", "trim_swapped", "cmp_trim", "vdrv_above_half", "vdrv_below_top", "ready_low_mv", "ready_high_mv", "pu_straight", "pu_swapped", "pu_code", "pd_straight", "pd_swapped", "pd_code",
           "decisions", "pu_ohm", "pd_ohm", "pu_leg_mv", "pd_leg_mv", "vdrv_mv"]


def main(argv=None):
    header, netlist, workdir = signoff_files("cal")
    params = Corner.from_env("cal").params
    try:
        result = find_codes(header, netlist, workdir / "cal", params)
    except (spice.SimulationError, CalibrationError) as error:
        print(f"cal: FAIL: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        value = result[name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
