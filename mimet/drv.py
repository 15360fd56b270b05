"""Sign-off bench of the trimmed driver with its regulator and pads."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from mimet import merge, spice
from mimet.corner import Corner, signoff_files

ROOT = Path(__file__).resolve().parents[1]

BITS = 7
POST_SLICES = 14
SETTINGS = POST_SLICES + 1
NOMINAL_LEG_OHM = 50.0
LOAD_OHM = 100.0
SOURCE_OHM = 50.0
LEVEL_OHM = 1000.0
VREF = 0.45
EDGE = 15e-12
UI = 62.5e-12
# The swing transient steps at most 2 ps. Against 1 ps that moved the swing by 0.7 uV at
# most, at every corner, well below its last printed digit.
TIME_STEP = 2e-12
LEVEL_GRID = 0.25e-12

# return loss sweep, 100 MHz steps
AC_START = 0.1e9
AC_STOP = 8e9
AC_POINTS = 80

# swing pattern and level window. Each level is the mean from 3.5 to 6.5 UI after its
# pad crossing, which keeps it clear of the edge and of the gate kick that comes just
# ahead of the next crossing.
LEAD_BITS = 2
RUN_BITS = 8
RUNS = 4
WINDOW_UI = (3.5, 6.5)



class BenchError(RuntimeError):
    pass


# arithmetic

def deemphasis_db(transition_v, repeated_v):
    """Settled de-emphasis from the transition and repeated-bit levels."""
    transition_v = np.asarray(transition_v, dtype=float)
    repeated_v = np.asarray(repeated_v, dtype=float)
    if np.any(transition_v <= 0) or np.any(repeated_v <= 0):
        raise BenchError("de-emphasis levels must be positive")
    return 20 * np.log10(transition_v / repeated_v)


def largest_step(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise BenchError("a step needs at least two settings")
    return float(np.max(np.abs(np.diff(values))))


def driver_impedance(port_v, port_i=1.0, port_ohm=LOAD_OHM):
    """Impedance behind the pads, taking out the port's own termination in parallel."""
    total = np.asarray(port_v, dtype=complex) / port_i
    return total * port_ohm / (port_ohm - total)


def return_loss_db(impedance, reference_ohm=LOAD_OHM):
    impedance = np.asarray(impedance, dtype=complex)
    gamma = np.abs((impedance - reference_ohm) / (impedance + reference_ohm))
    with np.errstate(divide="ignore"):
        return -20 * np.log10(gamma)


def leg_ohms(data1, data0, load_ohm=LOAD_OHM):
    """Each leg as its own voltage over the load current, at the data-1 and data-0 points.

    The driver's vss is at 0 V, so a pull-down leg carries the pad voltage. The load
    current stands for the leg current. The ESD clamps add about a microamp at 105 C,
    while the driver's own vss current also carries the off legs' and predrivers' leakage.
    """
    current1 = (data1["txp"] - data1["txn"]) / load_ohm
    current0 = (data0["txn"] - data0["txp"]) / load_ohm
    if current1 <= 0 or current0 <= 0:
        raise BenchError(f"load current has the wrong sign: {current1:.4g} A, {current0:.4g} A")
    return {
        "pu_p": (data1["vdrv"] - data1["txp"]) / current1,
        "pd_n": data1["txn"] / current1,
        "pu_n": (data0["vdrv"] - data0["txn"]) / current0,
        "pd_p": data0["txp"] / current0,
    }


def crossings(time, signal):
    """Times where the signal crosses zero, by linear interpolation, with their direction."""
    found = []
    above = np.asarray(signal) >= 0
    for i in np.nonzero(above[1:] != above[:-1])[0]:
        fraction = signal[i] / (signal[i] - signal[i + 1])
        found.append((time[i] + fraction * (time[i + 1] - time[i]), signal[i + 1] > signal[i]))
    return found


def window_mean(time, signal, start, stop, step=LEVEL_GRID):
    if start < time[0] or stop > time[-1]:
        raise BenchError(f"level window {start:.4g} to {stop:.4g} s lies outside the run")
    grid = np.arange(start, stop, step)
    return float(np.mean(np.interp(grid, time, signal)))


def settled_swing(time, vd, runs=RUNS, ui=UI, window=WINDOW_UI):
    """Swing between the last high and the last low level of a pattern of long runs."""
    found = crossings(time, vd)
    if len(found) != runs:
        raise BenchError(f"{len(found)} pad crossings, expected {runs}")
    highs, lows = [], []
    for t, rising in found:
        level = window_mean(time, vd, t + window[0] * ui, t + window[1] * ui)
        (highs if rising else lows).append(level)
    if not highs or not lows:
        raise BenchError("pattern has no high or no low run")
    return highs[-1] - lows[-1]


# readers

def read_figure(log, name):
    try:
        return spice.measure(log, name)
    except spice.SimulationError as error:
        raise BenchError(str(error)) from None


NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def read_sweep(path, columns, points):
    """Frequency sweep written by wrdata with vector names, one scale column."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"sweep {path} missing")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not rows or [c.lower() for c in rows[0]] != ["frequency"] + columns:
        raise BenchError(f"{path} header {rows[0] if rows else []} is not frequency {columns}")
    if len(rows) - 1 != points:
        raise BenchError(f"{path} holds {len(rows) - 1} points, expected {points}")
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(columns) + 1 or not all(NUMBER.fullmatch(entry) for entry in row):
            raise BenchError(f"{path} line {number} is not {len(columns) + 1} numbers")
    data = np.array(rows[1:], dtype=float)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path} holds a bad value or frequencies out of order")
    return data


# decks

def code_pins(pu_code, pd_code, post_k):
    pins = {"idle": 0}
    for i in range(BITS):
        pins[f"pu{i}"] = (pu_code >> i) & 1
        pins[f"pd{i}"] = (pd_code >> i) & 1
    for i in range(POST_SLICES):
        pins[f"post{i}"] = int(i < post_k)
    return pins


def pwl(levels, t_first, period, low, high, edge=EDGE):
    level = levels[0]
    points = [(0.0, level)]
    for k, bit in enumerate(levels):
        if bit != level:
            start = t_first + k * period
            points += [(start, level), (start + edge, bit)]
            level = bit
    text = [f"{t:.6e} {high if v else low:.6g}" for t, v in points]
    return "pwl(" + "\n+ ".join(" ".join(text[i:i + 6]) for i in range(0, len(text), 6)) + ")"


class Bench:
    def __init__(self, corner, header, netlist, workdir, codes, driver=None, prepare=None):
        self.corner = corner
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.workdir = Path(workdir)
        self.codes = codes
        # the mismatch bench includes the driver as drawn and rewrites each deck with its draws
        self.driver = None if driver is None else Path(driver)
        self.prepare = prepare

    def folded_driver(self, post_k):
        """The driver with the post slices of each side folded into one instance for the
        post bits at 1 and one for those at 0."""
        self.workdir.mkdir(parents=True, exist_ok=True)
        path = self.workdir / f"sst_driver_k{post_k}.sp"
        tied = [[f"post{i}" for i in range(post_k)], [f"post{i}" for i in range(post_k, POST_SLICES)]]
        path.write_text(merge.fold((ROOT / "cells" / "sst_driver.sp").read_text(), tied,
                                   merge.multiplier_cells(self.netlist.read_text())))
        return path

    def deck(self, title, data, analysis, port=False, post_k=0):
        vdd = self.corner.vdd
        vref = VREF * self.corner.params["vref_scale"]
        lines = [
            title,
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {self.driver or self.folded_driver(post_k)}",
            "",
            "* gmin stepping stays on, because source stepping alone failed at some points and",
            "* fell back to a transient operating point that ran for minutes; the 1 Tohm shunt on",
            "* every node, under 1 pA, lets the operating point converge at ff, where every stepping",
            "* method failed on a singular matrix at the predriver select nodes. Direct Newton",
            "* fails at every point and gmin stepping starts again from zero, so it is skipped.",
            ".option klu rshunt=1e12 noopiter",
            "",
            "vdd vdd 0 {vdd}",
            "vvss vssd 0 0",
            "",
            "* driver supply from the regulator",
            f"vref vref_src 0 {vref:.6g}",
            f"rref vref_src vref {LEVEL_OHM:g}",
            "xreg vref idle vdrv vdd 0 regulator",
            "",
            "* codes, post bits and idle",
        ]
        for pin, level in code_pins(self.codes[0], self.codes[1], post_k).items():
            lines.append(f"v{pin} {pin}_src 0 {vdd if level else 0}")
            lines.append(f"r{pin} {pin}_src {pin} {LEVEL_OHM:g}")

        lines += ["", "* data"]
        for pin in ("dm", "dmb", "dp", "dpb"):
            lines.append(f"v{pin} {pin}_src 0 {data[pin]}")
            lines.append(f"r{pin} {pin}_src {pin} {SOURCE_OHM:g}")

        lines += [
            "",
            "xdrv dm dmb dp dpb " + " ".join(f"post{i}" for i in range(POST_SLICES)) + " idle "
            + " ".join(f"pu{i}" for i in range(BITS)) + " "
            + " ".join(f"pd{i}" for i in range(BITS)) + " txp txn vdrv vdd vssd sst_driver",
            "",
            "* pads and the far end",
            "xpadp txp vdd 0 esd_pad",
            "xpadn txn vdd 0 esd_pad",
            f"rload txp txn {LOAD_OHM:g}",
        ]
        if port:
            lines += ["", "* differential port current, into txp", "iport txn txp dc 0 ac 1"]
        lines += ["", ".control", "set noaskquit"] + analysis + ["echo mimet_done", ".endc", ".end", ""]
        return "\n".join(lines)

    def run(self, name, deck):
        self.workdir.mkdir(parents=True, exist_ok=True)
        path = self.workdir / f"{name}.sp"
        path.write_text(deck)
        if self.prepare is not None:
            self.prepare(path)
        try:
            return spice.run(path, self.workdir)
        except spice.SimulationError as error:
            raise BenchError(f"{name}: {error}") from None

    def static_data(self, bit, post_bit=None):
        """Source levels for a held bit. The post data default to a repeated bit."""
        vdd = self.corner.vdd
        if post_bit is None:
            post_bit = 1 - bit
        return {"dm": vdd * bit, "dmb": vdd * (1 - bit), "dp": vdd * post_bit, "dpb": vdd * (1 - post_bit)}

    def alter_data(self, levels):
        return [f"alter v{pin} dc = {value:.6g}" for pin, value in levels.items()]

    @staticmethod
    def report_levels(tag):
        lines = ["op"]
        for node in ("txp", "txn", "vdrv"):
            lines += [f"let x = v({node})", f'echo "{tag}_{node}_v = $&x"']
        return lines

    def port_analysis(self, bit):
        """AC sweep of the port at the operating point of the data state, written to port{bit}.txt."""
        return [f"ac lin {AC_POINTS} {AC_START:.4g} {AC_STOP:.4g}",
                "let vd = v(txp) - v(txn)",
                "let port_re = real(vd)",
                "let port_im = imag(vd)",
                "set wr_vecnames",
                "set wr_singlescale",
                f"wrdata port{bit}.txt port_re port_im"]

    def static_levels(self):
        """Leg and de-emphasis levels at every post setting, and the port sweeps.

        Each post setting has its own deck, because the folded driver depends on it. The deck
        for k = 0 holds the data-1 and data-0 points, each with its port sweep, and the
        transition level. With dp equal to dm every slice follows the same data, so that
        transition level holds at every setting, and each later deck solves only its
        repeated-bit level. Data 1 at k = 0 is the repeated-bit level of that setting.
        """
        def levels(log, tag):
            return {node: read_figure(log, f"{tag}_{node}_v") for node in ("txp", "txn", "vdrv")}

        analysis = ["* legs and port, de-emphasis off"] + self.report_levels("data1") + self.port_analysis(1)
        analysis += self.alter_data(self.static_data(0)) + self.report_levels("data0") + self.port_analysis(0)
        analysis += ["* transition level"] + self.alter_data(self.static_data(1, post_bit=1))
        analysis += self.report_levels("transition")
        for bit in (1, 0):
            (self.workdir / f"port{bit}.txt").unlink(missing_ok=True)
        log = self.run("static_k0", self.deck("drv legs, port and transition level", self.static_data(1), analysis,
                                              port=True))
        result = {tag: levels(log, tag) for tag in ("data1", "data0", "transition")}
        result["repeated"] = [result["data1"]]
        result["port"] = self.port_sweeps(result)

        for k in range(1, SETTINGS):
            log = self.run(f"static_k{k}", self.deck(f"drv repeated-bit level at post setting {k}",
                                                     self.static_data(1, post_bit=0), self.report_levels(f"repeated{k}"),
                                                     post_k=k))
            result["repeated"].append(levels(log, f"repeated{k}"))
        return result

    def port_sweeps(self, levels):
        """Differential port voltage for a unit current, with data 1 and data 0 held."""
        sweeps = {}
        for bit in (1, 0):
            state = levels[f"data{bit}"]
            dc = state["txp"] - state["txn"]
            if (dc > 0) != bool(bit) or abs(dc) < 0.05:
                raise BenchError(f"port run with data {bit} sits at {dc:.4f} V differential")
            data = read_sweep(self.workdir / f"port{bit}.txt", ["port_re", "port_im"], AC_POINTS)
            sweeps[bit] = (data[:, 0], data[:, 1] + 1j * data[:, 2])
        return sweeps

    def swing_pattern(self):
        bits = [0] * LEAD_BITS
        for run in range(RUNS):
            bits += [1 - run % 2] * RUN_BITS
        return bits

    def launched_swing(self):
        bits = self.swing_pattern()
        post = [1 - bits[0]] + [1 - b for b in bits[:-1]]
        vdd = self.corner.vdd
        data = {"dm": pwl(bits, 0.0, UI, 0, vdd), "dmb": pwl([1 - b for b in bits], 0.0, UI, 0, vdd),
                "dp": pwl(post, 0.0, UI, 0, vdd), "dpb": pwl([1 - b for b in post], 0.0, UI, 0, vdd)}
        t_stop = len(bits) * UI
        table = self.workdir / "swing.txt"
        table.unlink(missing_ok=True)
        analysis = [f"tran {TIME_STEP:.3g} {t_stop:.6g} 0 {TIME_STEP:.3g}",
                    "let vd = v(txp) - v(txn)",
                    "set wr_vecnames",
                    "set wr_singlescale",
                    f"wrdata {table.name} vd"]
        self.run("swing", self.deck("drv launched swing", data, analysis))
        try:
            wave = spice.read_table(table, ["vd"], t_end=t_stop)
        except spice.SimulationError as error:
            raise BenchError(str(error)) from None
        return settled_swing(wave["time"], wave["vd"])


def figures(bench):
    result = {}
    static = bench.static_levels()

    # legs at the operating point
    legs = leg_ohms(static["data1"], static["data0"])
    for name, value in legs.items():
        result[f"leg_{name}_ohm"] = value
    result["leg_min_ohm"] = min(legs.values())
    result["leg_max_ohm"] = max(legs.values())
    for kind in ("pu", "pd"):
        worst = max((legs[f"{kind}_p"], legs[f"{kind}_n"]), key=lambda r: abs(r - NOMINAL_LEG_OHM))
        result[f"leg_{kind}_error_ohm"] = worst - NOMINAL_LEG_OHM
    result["vdrv_v"] = static["data1"]["vdrv"]

    # return loss
    worst = None
    for bit, (frequency, port_v) in static["port"].items():
        loss = return_loss_db(driver_impedance(port_v))
        i = int(np.argmin(loss))
        result[f"return_loss_data{bit}_db"] = float(loss[i])
        if worst is None or loss[i] < worst[0]:
            worst = (float(loss[i]), frequency[i])
    result["return_loss_db"] = worst[0]
    result["return_loss_freq_ghz"] = worst[1] / 1e9

    # settled de-emphasis
    def differential(levels):
        return levels["txp"] - levels["txn"]

    repeated = [differential(levels) for levels in static["repeated"]]
    transition = [differential(static["transition"])] * len(repeated)
    deemph = deemphasis_db(transition, repeated)
    for k, value in enumerate(deemph):
        result[f"deemph_k{k}_db"] = float(value)
    result["deemph_min_db"] = float(deemph[0])
    result["deemph_max_db"] = float(deemph[-1])
    result["deemph_step_db"] = largest_step(deemph)

    result["swing_vppd"] = bench.launched_swing()
    return result


def check_figures(values):
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"figure {name} has no valid number ({value!r})")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mimet.drv")
    parser.add_argument("--codes", nargs=2, type=int, metavar=("PU", "PD"),
                        help="development only: skip the calibration and use these codes")
    args = parser.parse_args(argv)

    header, netlist, workdir = signoff_files("drv")
    corner = Corner.from_env("drv")

    if args.codes:
        pu_code, pd_code = args.codes
        print("drv: codes forced from the command line, not a sign-off result", file=sys.stderr)
    else:
        from mimet import codes as calibration

        try:
            found = calibration.find_codes(corner, header, netlist, workdir / "codes")
        except calibration.CodeError as error:
            print(f"drv: FAIL: calibration: {error}", file=sys.stderr)
            return 1
        pu_code, pd_code = found["pu_code"], found["pd_code"]
        print(f"cmp_trim = {found['cmp_trim']}")
    if not (0 <= pu_code < 1 << BITS and 0 <= pd_code < 1 << BITS):
        print(f"drv: FAIL: codes {pu_code} {pd_code} out of range", file=sys.stderr)
        return 1
    print(f"pu_code = {pu_code}")
    print(f"pd_code = {pd_code}")
    sys.stdout.flush()

    bench = Bench(corner, header, netlist, workdir, (pu_code, pd_code))
    try:
        values = figures(bench)
        check_figures(values)
    except BenchError as error:
        print(f"drv: FAIL: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
