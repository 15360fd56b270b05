"""Bench sources of tx_slice: clocks, data words, codes and controls, as every slice deck drives them."""

BITRATE = 16e9
UI = 1.0 / BITRATE
CK2_PERIOD = 500e-12
CK4_PERIOD = 250e-12
EDGE = 15e-12
AGGRESSOR_EDGE = 20e-12
SOURCE_OHM = 50.0
AGGRESSOR_LEG_OHM = 45.0

# first ck4_0 rising edge; the run starts with every clock settled low or high
CK4_START = 100e-12

# ck2 rises this long after a ck4_0 rising edge at the bench pins, so that the streams
# change 31.25 ps after the ck180 sampling edge, midway to the ck270 one. Set once at tt from
# the clock buffer bench (equal delay on all six paths) and the retimer bench (12.7 ps mean
# from ck2 to a stream), and never retuned at another corner.
CK2_AFTER_CK4 = 143.5e-12

# d[7:0] changes this long after each ck2 rising edge, standing in for the 16:8 stage. The
# nominal launch is used at tt. The datasheet lets d arrive 0 to 250 ps after the edge, so ss
# takes the late end and ff the early end, where a retimer window would close first.
D_LAUNCH = 60e-12
D_LAUNCH_AT = {"ss": 250e-12, "ff": 0.0}
POST_SLICES = 14


def pwl_points(bits, t_first, period, low, high, edge=EDGE):
    """Corners of an NRZ level sequence, each bit starting t_first + k*period."""
    level = high if bits[0] else low
    points = [(0.0, level)]
    for k, bit in enumerate(bits):
        target = high if bit else low
        if target != level:
            start = t_first + k * period
            points.append((start, level))
            points.append((start + edge, target))
            level = target
    return points


def pwl_bits(bits, t_first, period, low, high, edge=EDGE):
    """PWL points for an NRZ level sequence, as the body of a pwl() source."""
    text = [f"{t:.6e} {v:.6g}" for t, v in pwl_points(bits, t_first, period, low, high, edge)]
    return "\n+ ".join(" ".join(text[i:i + 8]) for i in range(0, len(text), 8))


def clock_points(t_rise, period, vdd, t_stop):
    """Corners of a bench clock with EDGE ramps and 50% duty at mid-rail, to past t_stop.

    A clock that is high at t = 0 starts high and falls first, so that every phase
    starts in the state it would have in a running clock."""
    phase = t_rise % period
    if phase == 0 or phase > period / 2:
        first, low, high = phase - period / 2 if phase else period / 2, vdd, 0.0
    else:
        first, low, high = phase, 0.0, vdd
    points = [(0.0, low)]
    start = first
    while start < t_stop + period:
        points += [(start, low), (start + EDGE, high),
                   (start + period / 2, high), (start + period / 2 + EDGE, low)]
        start += period
    return points


def waveform_source(name, node, points, lines):
    """A bench source that follows piecewise-linear corners without making them breakpoints.

    ngspice stops at every corner of a pwl or pulse source and restarts with a short step,
    and the lane's sources have corners at unrelated instants, about six to a UI."""
    kept = []
    for t, v in points:
        if kept and t <= kept[-1][0]:
            kept[-1] = (kept[-1][0], v)
            continue
        kept.append((t, v))
    if len(kept) == 1:
        lines.append(f"b{name} {node} 0 v={kept[0][1]:.6g}")
        return

    # pwl() extends its last segment beyond the last point, so a level is held to 1 s
    kept.append((kept[-1][0] + 1.0, kept[-1][1]))
    pairs = [f"{t:.6e},{v:.6g}" for t, v in kept]
    rows = [", ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]
    lines.append(f"b{name} {node} 0 v=pwl(time, " + ",\n+ ".join(rows) + ")")


def clock_source(name, node, t_rise, period, vdd, t_stop, lines):
    """Bench clock through 50 ohm with 15 ps edges."""
    waveform_source(name, f"{node}_src", clock_points(t_rise, period, vdd, t_stop), lines)
    lines.append(f"r{name} {node}_src {node} {SOURCE_OHM}")


def static_level(name, node, value, vdd, lines):
    lines.append(f"v{name} {node}_src 0 {vdd if value else 0.0}")
    lines.append(f"r{name} {node}_src {node} 1k")


def slice_sources(lines, corner, codes, post_k, words, t_ck2, t_stop):
    """Clocks, d words (bit 0 first), codes and controls of tx_slice, and the slice itself as xdut."""
    vdd = corner.vdd

    # bench clocks
    for phase in (0, 90, 180, 270):
        clock_source(f"ck4_{phase}", f"ck4_{phase}", CK4_START + phase / 360 * CK4_PERIOD,
                     CK4_PERIOD, vdd, t_stop, lines)
    clock_source("ck2", "ck2", t_ck2, CK2_PERIOD, vdd, t_stop, lines)
    clock_source("ck2b", "ck2b", t_ck2 + CK2_PERIOD / 2, CK2_PERIOD, vdd, t_stop, lines)

    # victim words, bit 0 first
    launch = D_LAUNCH_AT.get(corner.name, D_LAUNCH)
    for i in range(8):
        waveform_source(f"d{i}", f"d{i}_src", pwl_points(words[:, i], t_ck2 + launch, CK2_PERIOD, 0.0, vdd),
                        lines)
        lines.append(f"rd{i} d{i}_src d{i} {SOURCE_OHM}")

    # codes and controls from the bench, through 1 kohm
    for name, width in (("pu", 7), ("pd", 7), ("cmp_trim", 7)):
        code = codes[name if name == "cmp_trim" else name + "_code"]
        for bit in range(width):
            static_level(f"{name}{bit}", f"{name}{bit}", (code >> bit) & 1, vdd, lines)
    for bit in range(POST_SLICES):
        static_level(f"post{bit}", f"post{bit}", bit < post_k, vdd, lines)
    for name in ("idle", "cal_en", "cal_sel0", "cal_sel1", "cal_sel2", "cal_clk"):
        static_level(name, name, 0, vdd, lines)
    lines.append(f"vref vref_src 0 {0.45 * corner.params['vref_scale']:.6g}")
    lines.append("rvref vref_src vref 1k")
    lines.append("rcal rcal 0 {50*rcal_scale}")

    pins = " ".join(f"d{i}" for i in range(8))
    pins += " ck2 ck2b ck4_0 ck4_90 ck4_180 ck4_270"
    pins += " " + " ".join(f"pu{i}" for i in range(7))
    pins += " " + " ".join(f"pd{i}" for i in range(7))
    pins += " " + " ".join(f"cmp_trim{i}" for i in range(7))
    pins += " " + " ".join(f"post{i}" for i in range(14))
    pins += " idle cal_en cal_sel0 cal_sel1 cal_sel2 cal_clk cal_out vref rcal txp txn vdd 0"
    lines.append(f"xdut {pins} tx_slice")
