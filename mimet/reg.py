"""Regulator and driver bench: idle exit at full de-emphasis into seven equal bits and PRBS7."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mimet import merge, prbs, spice
from mimet.corner import Corner, signoff_files

ROOT = Path(__file__).resolve().parents[1]
DRIVER = ROOT / "cells" / "sst_driver.sp"

BITRATE = 16e9
UI = 1.0 / BITRATE
EDGE = 15e-12
SOURCE_OHM = 50.0
LEVEL_OHM = 1000.0
# with a 1 ps ceiling the tt transient stalled past 40 CPU minutes; at 2 ps it ends in 5
TIME_STEP = 2e-12
VREF = 0.45
POST_LEGS = 14
CODE_BITS = 7
# 1 Tohm node shunts from the start: without them the operating point fails at tt and ff, and
# at ff with doubled wires it settles a few microvolts off and the transient runs far longer
SHUNT_OHM = 1e12

# With the dummy load on, the loop crosses over near 300 MHz at ss and higher elsewhere
# (tau 0.55 ns at most), so 3 ns of idle is over five loop time constants. An unshunted
# operating point 3 uV off its idle level was inside 0.01 uV of it within 2 ns.
IDLE_TIME = 3e-9

# After exit: seven ones, then PRBS7 to 12 ns. The final value is the mean over the
# last 127 bits, one whole PRBS7 period, so it does not depend on where the pattern
# stops. VDRV must stay in the band for the last nanosecond at least.
EQUAL_BITS = 7
RUN_BITS = 192
FINAL_BITS = 127
SETTLE_BAND = 0.02
SETTLE_HOLD = 1e-9

COLUMNS = ["v(vdrv)", "vsense#branch"]


class SettleError(ValueError):
    pass


# waveform figures

def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise SettleError(f"time and value differ in shape: {t.shape} and {v.shape}")
    if t.size < 2:
        raise SettleError(f"waveform holds {t.size} sample(s)")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise SettleError("waveform holds a non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise SettleError("time is not strictly increasing")
    return t, v


def settle_time(t, v, t_start, final, band=SETTLE_BAND, hold=0.0):
    """Time after t_start from which v stays within band*|final| of final.

    The crossing into the band is interpolated between samples. A waveform that is
    outside the band at its last sample, or inside for less than hold before its end,
    never settled, and raises.
    """
    t, v = _checked(t, v)
    if not np.isfinite(final) or final == 0:
        raise SettleError(f"final value {final!r} cannot set a band")
    tolerance = band * abs(final)
    after = t >= t_start
    if np.count_nonzero(after) < 2:
        raise SettleError(f"fewer than two samples after {t_start:.4g} s")

    t, deviation = t[after], v[after] - final
    outside = np.flatnonzero(np.abs(deviation) > tolerance)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == deviation.size - 1:
        raise SettleError(f"outside the {100 * band:g}% band at the last sample, "
                          f"{deviation[-1] * 1e3:+.3f} mV from the final value")

    level = tolerance if deviation[last] > 0 else -tolerance
    fraction = (deviation[last] - level) / (deviation[last] - deviation[last + 1])
    crossing = t[last] + fraction * (t[last + 1] - t[last])
    if t[-1] - crossing < hold:
        raise SettleError(f"inside the {100 * band:g}% band only for the last "
                          f"{(t[-1] - crossing) * 1e9:.3f} ns, need {hold * 1e9:.3f} ns")
    return max(crossing - t_start, 0.0)


def window_mean(t, v, t_from, t_to):
    """Time average of v over [t_from, t_to], trapezoidal on the samples inside."""
    t, v = _checked(t, v)

    # the simulator's last point can fall a rounding error short of the stop time
    if t[-1] < t_to <= t[-1] * (1 + 1e-9):
        t_to = t[-1]
    if not (t[0] <= t_from < t_to <= t[-1]):
        raise SettleError(f"window {t_from:.4g} to {t_to:.4g} s lies outside the waveform")
    grid = np.concatenate(([t_from], t[(t > t_from) & (t < t_to)], [t_to]))
    values = np.interp(grid, t, v)
    return float(np.trapezoid(values, grid) / (t_to - t_from))


def window_span(t, v, t_from, t_to):
    t, v = _checked(t, v)
    inside = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(inside) < 2:
        raise SettleError(f"fewer than two samples between {t_from:.4g} and {t_to:.4g} s")
    return float(v[inside].min()), float(v[inside].max())


def largest_deviation(t, v, t_start, final):
    """Signed deviation from final of largest size after t_start."""
    t, v = _checked(t, v)
    deviation = v[t >= t_start] - final
    if deviation.size == 0:
        raise SettleError(f"no samples after {t_start:.4g} s")
    return float(deviation[np.argmax(np.abs(deviation))])


def peak_ui_mean(t, i, t_first, bits):
    """Highest one-UI mean of i over the bits starting at t_first."""
    return max(window_mean(t, i, t_first + k * UI, t_first + (k + 1) * UI) for k in range(bits))


# stimulus and deck

@dataclass
class Stimulus:
    bits: np.ndarray
    t_exit: float
    t_final: float
    t_stop: float


def make_stimulus():
    bits = np.concatenate((np.ones(EQUAL_BITS, dtype=np.uint8), prbs.prbs7(RUN_BITS - EQUAL_BITS)))
    t_exit = IDLE_TIME
    t_stop = t_exit + bits.size * UI
    return Stimulus(bits, t_exit, t_stop - FINAL_BITS * UI, t_stop)


def pwl_levels(levels, t_first, high):
    """PWL text for levels held from t = 0, level k launched at t_first + (k - 1)*UI."""
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            start = t_first + (k - 1) * UI
            points += [(start, levels[k - 1]), (start + EDGE, levels[k])]
    text = [f"{t:.6e} {high * level:.6g}" for t, level in points]
    return "\n+ ".join(" ".join(text[i:i + 8]) for i in range(0, len(text), 8))


def write_deck(path, corner, header, netlist, codes, stimulus, driver=DRIVER, shunt=SHUNT_OHM):
    vdd = corner.vdd
    vref = VREF * corner.params["vref_scale"]

    # every post leg is on, so the 14 post slices of a side fold into one
    folded = Path(path).parent / "sst_driver_folded.sp"
    tied = [[f"post{leg}" for leg in range(POST_LEGS)]]
    folded.write_text(merge.fold(Path(driver).read_text(), tied,
                                 merge.multiplier_cells(Path(netlist).read_text())))

    # dm holds 0 through idle, so the first bit after exit is a transition and the
    # next six are repeated bits; dp is the inverted previous bit of dm
    main = np.concatenate(([0], stimulus.bits)).astype(int)
    post = np.concatenate(([1], 1 - main[:-1]))
    streams = {"dm": main, "dmb": 1 - main, "dp": post, "dpb": 1 - post}

    lines = [
        "mimet reg, regulator into the driver at idle exit",
        f".include {header}",
        f".include {netlist}",
        f".include {folded}",
        "",
        "* operating points go straight to source stepping, gmin stepping is slow on the driver",
        ".option klu gminsteps=0" + (f" rshunt={shunt:g}" if shunt else ""),
        "",
        "vdd vdd 0 {vdd}",
        f"vref vref_src 0 {vref:.6g}",
        f"rref vref_src vref {LEVEL_OHM:g}",
        f"vidle idle_src 0 pwl(0 {vdd:.6g} {stimulus.t_exit:.6e} {vdd:.6g} "
        f"{stimulus.t_exit + EDGE:.6e} 0)",
        f"ridle idle_src idle {SOURCE_OHM:g}",
        "",
        "* data",
    ]
    for name, levels in streams.items():
        lines.append(f"v{name} {name}_src 0 pwl({pwl_levels(levels, stimulus.t_exit, vdd)})")
        lines.append(f"r{name} {name}_src {name} {SOURCE_OHM:g}")

    lines += ["", "* codes and post legs"]
    for prefix in ("pu", "pd"):
        code = codes[prefix + "_code"]
        for bit in range(CODE_BITS):
            level = vdd if (code >> bit) & 1 else 0.0
            lines.append(f"v{prefix}{bit} {prefix}{bit}_src 0 {level:.6g}")
            lines.append(f"r{prefix}{bit} {prefix}{bit}_src {prefix}{bit} {LEVEL_OHM:g}")
    for leg in range(POST_LEGS):
        lines.append(f"vpost{leg} post{leg}_src 0 {vdd:.6g}")
        lines.append(f"rpost{leg} post{leg}_src post{leg} {LEVEL_OHM:g}")

    pins = "dm dmb dp dpb " + " ".join(f"post{leg}" for leg in range(POST_LEGS)) + " idle "
    pins += " ".join(f"pu{bit}" for bit in range(CODE_BITS)) + " "
    pins += " ".join(f"pd{bit}" for bit in range(CODE_BITS))
    lines += [
        "",
        "* regulator into the driver, vsense reads the driver current",
        "xreg vref idle vdrv vdd 0 regulator",
        "vsense vdrv vdrv_drv 0",
        f"xdrv {pins} txp txn vdrv_drv vdd 0 sst_driver",
        "",
        "* pads and the far end",
        "xpadp txp vdd 0 esd_pad",
        "xpadn txn vdd 0 esd_pad",
        "rterm txp txn 100",
        "",
        ".save v(vdrv) vsense#branch",
        f".tran {TIME_STEP:.3e} {stimulus.t_stop:.6e} 0 {TIME_STEP:.3e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata reg.txt " + " ".join(COLUMNS),
        "echo mimet_done",
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")


# figures

def evaluate(table, stimulus):
    t = table["time"]
    vdrv = table["v(vdrv)"]
    current = table["vsense#branch"]
    t_exit, t_final, t_stop = stimulus.t_exit, stimulus.t_final, stimulus.t_stop

    # final value: mean over the last whole PRBS7 period, 127 bits
    final = window_mean(t, vdrv, t_final, t_stop)
    settle = settle_time(t, vdrv, t_exit, final, hold=SETTLE_HOLD)
    idle_low, idle_high = window_span(t, vdrv, 0.0, t_exit)
    ripple_low, ripple_high = window_span(t, vdrv, max(t_final, t_exit + settle), t_stop)
    equal_start, equal_stop = t_exit, t_exit + EQUAL_BITS * UI

    return {
        "settle_ns": settle * 1e9,
        "vdrv_idle_max_mv": idle_high * 1e3,
        "vdrv_idle_min_mv": idle_low * 1e3,
        "vdrv_final_mv": final * 1e3,
        "vdrv_ripple_mv": (ripple_high - ripple_low) * 1e3,
        "vdrv_exit_dev_mv": abs(largest_deviation(t, vdrv, t_exit, final)) * 1e3,
        "vdrv_peak_ma": peak_ui_mean(t, current, equal_start + UI, EQUAL_BITS - 1) * 1e3,
        "vdrv_peak_instant_ma": window_span(t, current, equal_start, equal_stop)[1] * 1e3,
        "vdrv_mean_ma": window_mean(t, current, t_final, t_stop) * 1e3,
    }


def run_bench(corner, header, netlist, workdir, codes):
    stimulus = make_stimulus()
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / "reg.sp"
    write_deck(deck, corner, header, netlist, codes, stimulus)
    try:
        spice.run(deck, workdir)
    except spice.SimulationError as error:
        if not spice.OPERATING_POINT_FAILED.search(str(error)):
            raise

        # a shunt can also lose an operating point that settles without one, so the deck
        # without shunts comes next, then the lower shunts
        plain = workdir / "reg_unshunted.sp"
        write_deck(plain, corner, header, netlist, codes, stimulus, shunt=None)
        try:
            spice.run_settled(plain, workdir, shunts=[ohm for ohm in spice.SHUNT_OHMS if ohm < SHUNT_OHM])
        except spice.SimulationError as later:
            raise spice.SimulationError(f"{deck.name}: {error}\n{later}") from None
    table = spice.read_table(workdir / "reg.txt", ["time"] + COLUMNS, t_end=stimulus.t_stop)
    return evaluate(table, stimulus)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mimet.reg")
    parser.add_argument("--codes", nargs=2, type=int, metavar=("PU", "PD"),
                        help="development only: skip the calibration and use these codes")
    args = parser.parse_args(argv)

    corner = Corner.from_env("reg")
    header, netlist, workdir = signoff_files("reg")

    if args.codes:
        pu, pd = args.codes
        if not all(0 <= code < 1 << CODE_BITS for code in (pu, pd)):
            raise SystemExit(f"reg: codes {pu} {pd} out of range")
        codes = {"pu_code": pu, "pd_code": pd}
        print("reg: fixed codes from --codes, not a signoff result", file=sys.stderr)
    else:
        from mimet import codes as calibration

        try:
            codes = calibration.find_codes(corner, header, netlist, workdir / "codes")
        except calibration.CodeError as error:
            print(f"reg: FAIL: calibration: {error}", file=sys.stderr)
            return 1
    print(f"pu_code = {codes['pu_code']}")
    print(f"pd_code = {codes['pd_code']}")

    try:
        figures = run_bench(corner, header, netlist, workdir / "reg", codes)
    except (spice.SimulationError, SettleError) as error:
        print(f"reg: FAIL: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
