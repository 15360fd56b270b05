import argparse
import os
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import nnls

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "benches" / "channel.sp"
PLOT = ROOT / "doc" / "img" / "channel_loss.png"

CONDUCTORS = ("a1p", "a1n", "vp", "vn", "a2p", "a2n")
NEAR_PORTS = ("a1_np", "a1_nn", "vi_np", "vi_nn", "a2_np", "a2_nn")
FAR_PORTS = ("a1_fp", "a1_fn", "vi_fp", "vi_fn", "a2_fp", "a2_fn")
LANES = {"a1": (0, 1), "vi": (2, 3), "a2": (4, 5)}

# mixed-mode port numbers after se2gmm
DIFF_NEAR = {"a1": 0, "vi": 1, "a2": 2}
DIFF_FAR = {"a1": 3, "vi": 4, "a2": 5}

# six traces at one pitch over a plane (SI units, per metre)
LENGTH = 40e-3
HEIGHT = 25e-6
PITCH = 47.4e-6
L_SELF = 364e-9
VELOCITY = 1.625e8
CAP_COUPLING = 0.66
R_DC = 95.6
F_SKIN = 18.9e6
EPS_REF = 3.6
TAN_DELTA = 0.02
F_REF = 1e9
W_LOW = 2 * np.pi * 1e3
W_HIGH = 2 * np.pi * 1e12

# ladder
SECTIONS = 72
SKIN_POLES = (0.1e9, 0.65e9, 8e9)
DEBYE_POLES = (2e9, 40e9)
FIT_BAND = (10e6, 30e9)

# checks
UI = 62.5e-12
EDGE = 15e-12
PULSE_START = 100e-12
PULSE_AMPLITUDE = 0.5
PULSE_STOP = 3e-9
F_NYQUIST = 8e9
F_CHECK = 16e9
F_PLOT = 20e9
S21_LIMIT_DB = 0.5
PULSE_PEAK_LIMIT = 0.02
PULSE_RMS_LIMIT = 0.005
DELAY_STEP = 20e6
DELAY_START = 100e6
# 1/16 UI, the step of the link model's aggressor-delay sweep
DELAY_LIMIT = 4e-12


def proximity():
    x = PITCH * np.arange(len(CONDUCTORS))
    distance = np.abs(x[:, None] - x[None, :])
    return 1.0 / (1.0 + (distance / HEIGHT) ** 2)


def inductance_matrix():
    return L_SELF * proximity()


def capacitance_matrix():
    # a homogeneous dielectric would give exactly inv(L)/v^2; the mutual terms are cut
    # by CAP_COUPLING because part of the coupling field runs in air, which sets the fext
    homogeneous = np.linalg.inv(inductance_matrix()) / VELOCITY**2
    diagonal = np.diag(np.diag(homogeneous))
    return diagonal + CAP_COUPLING * (homogeneous - diagonal)


def ground_capacitance():
    return capacitance_matrix().sum(axis=1)


def skin_impedance(freq):
    return R_DC * np.sqrt(1.0 + 1j * np.asarray(freq) / F_SKIN)


def permittivity(freq):
    w = 2 * np.pi * np.asarray(freq, dtype=float)
    w_ref = 2 * np.pi * F_REF
    span = np.log(W_HIGH / W_LOW)
    shape = np.log((W_HIGH + 1j * w) / (W_LOW + 1j * w)) / span
    shape_ref = np.log((W_HIGH + 1j * w_ref) / (W_LOW + 1j * w_ref)) / span
    delta = -TAN_DELTA * EPS_REF / shape_ref.imag
    return EPS_REF - delta * shape_ref.real + delta * shape


def line_impedance(freq):
    freq = np.asarray(freq, dtype=float)
    w = 2 * np.pi * freq
    eye = np.eye(len(CONDUCTORS))
    z = 1j * w[:, None, None] * inductance_matrix() + skin_impedance(freq)[:, None, None] * eye

    # dielectric loss sits in the ground capacitance only, the coupling capacitance is lossless
    ratio = permittivity(freq) / EPS_REF
    y = 1j * w[:, None, None] * (capacitance_matrix() + (ratio[:, None, None] - 1.0) * np.diag(ground_capacitance()))
    return z, y


def line_network(freq, z, y, length, z0=50.0):
    # ports: the n near ends, then the n far ends
    freq = np.asarray(freq, dtype=float)
    n = z.shape[-1]

    # chain matrix from the modes of z @ y
    eigenvalues, modes = np.linalg.eig(z @ y)
    gamma = np.sqrt(eigenvalues)
    small = np.abs(gamma) * length < 1e-9
    cosh = np.cosh(gamma * length)
    sinh_over = np.where(small, length, np.sinh(gamma * length) / np.where(small, 1.0, gamma))
    inverse = np.linalg.inv(modes)
    transpose = np.swapaxes(modes, 1, 2)
    inverse_transpose = np.swapaxes(inverse, 1, 2)
    a = modes @ (cosh[..., None] * inverse)
    b = z @ inverse_transpose @ (sinh_over[..., None] * transpose)
    c = y @ modes @ (sinh_over[..., None] * inverse)
    d = inverse_transpose @ (cosh[..., None] * transpose)

    # power waves at both ends
    eye = np.broadcast_to(np.eye(n), a.shape)
    incident = np.block([[a + z0 * c, b + z0 * d], [eye, -z0 * eye]])
    reflected = np.block([[a - z0 * c, b - z0 * d], [eye, z0 * eye]])
    s = np.swapaxes(np.linalg.solve(np.swapaxes(incident, 1, 2), np.swapaxes(reflected, 1, 2)), 1, 2)
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=z0)


def mixed_mode(network):
    mixed = network.copy()
    mixed.se2gmm(p=len(CONDUCTORS))
    return mixed


def reference(freq):
    z, y = line_impedance(freq)
    return mixed_mode(line_network(freq, z, y, LENGTH))


def line_responses(freq):
    s = reference(freq).s
    victim_near, victim_far = DIFF_NEAR["vi"], DIFF_FAR["vi"]
    responses = {"sdd21": s[:, victim_far, victim_near]}
    for lane in ("a1", "a2"):
        responses[f"fext_{lane}"] = s[:, victim_far, DIFF_NEAR[lane]]
        responses[f"next_{lane}"] = s[:, victim_near, DIFF_NEAR[lane]]
    return responses


def differential_impedance(freq):
    z, y = line_impedance(np.atleast_1d(freq))
    eigenvalues, modes = np.linalg.eig(z @ y)
    root = modes @ (np.sqrt(eigenvalues)[..., None] * np.linalg.inv(modes))
    characteristic = np.linalg.solve(root, z)[0]
    p, n = LANES["vi"]
    return (characteristic[p, p] - characteristic[p, n] - characteristic[n, p] + characteristic[n, n]).real


def fit_frequencies():
    return np.logspace(np.log10(FIT_BAND[0]), np.log10(FIT_BAND[1]), 300)


def lumping(freq, sections):
    # a symmetric lumped section attenuates (1 + (w*tau)^2/8) times more than the line it
    # stands for, so the loss targets of both fits are divided by that factor; it stops at
    # the section's cut-off (w*tau = 2), past which it means nothing
    phase = np.minimum(2 * np.pi * np.asarray(freq) * LENGTH / VELOCITY / sections, 2.0)
    return 1.0 / (1.0 + phase**2 / 8)


def fit_skin(sections=SECTIONS):
    freq = fit_frequencies()
    w = 2 * np.pi * freq
    poles = 2 * np.pi * np.asarray(SKIN_POLES)
    internal = skin_impedance(freq)
    target = internal.real * lumping(freq, sections) + 1j * internal.imag - R_DC
    columns = np.array([1j * w] + [(1j * w / p) / (1 + 1j * w / p) for p in poles]).T
    weight = 1.0 / np.abs(internal)
    system = columns * weight[:, None]
    goal = target * weight
    values, _ = nnls(np.vstack([system.real, system.imag]), np.concatenate([goal.real, goal.imag]))
    resistances = values[1:]
    return values[0], resistances, resistances / poles


def fit_dielectric(sections=SECTIONS):
    freq = fit_frequencies()
    freq = freq[freq >= 100e6]
    w = 2 * np.pi * freq
    taus = 1.0 / (2 * np.pi * np.asarray(DEBYE_POLES))
    ratio = permittivity(freq) / EPS_REF
    target = ratio.real + 1j * ratio.imag * lumping(freq, sections)
    columns = np.array([np.ones_like(w)] + [1.0 / (1 + 1j * w * tau) for tau in taus]).T
    weight = 1.0 / np.abs(target.real)
    system = np.vstack([columns.real * weight[:, None], columns.imag / TAN_DELTA])
    values, _ = nnls(system, np.concatenate([target.real * weight, target.imag / TAN_DELTA]))
    return values[0], values[1:], taus


def value(number):
    return f"{number:.6g}"


def shunt_node(conductor, index, sections):
    if index == 0:
        return NEAR_PORTS[conductor]
    if index == sections:
        return FAR_PORTS[conductor]
    return f"{CONDUCTORS[conductor]}_{index}"


def ladder_netlist(sections=SECTIONS):
    n = len(CONDUCTORS)
    step = LENGTH / sections
    extra_inductance, skin_r, skin_l = fit_skin(sections)
    lossless, fractions, taus = fit_dielectric(sections)
    inductance = inductance_matrix() + extra_inductance * np.eye(n)
    coupling = inductance / np.sqrt(np.outer(np.diag(inductance), np.diag(inductance)))
    mutual = -capacitance_matrix()
    ground = ground_capacitance()
    pairs = [(i, j) for i in range(n) for j in range(i + 1, n)]

    lines = [
        "* generated by mimet/channel.py, do not edit by hand",
        f"* {LENGTH * 1e3:g} mm, {sections} sections, conductors {' '.join(CONDUCTORS)}",
        ".subckt channel " + " ".join(NEAR_PORTS + FAR_PORTS),
    ]

    for index in range(sections + 1):
        share = 0.5 if index in (0, sections) else 1.0

        # shunt: ground capacitance with its dielectric branches, then coupling capacitance
        lines.append(f"* node {index}")
        for k, name in enumerate(CONDUCTORS):
            node = shunt_node(k, index, sections)
            cap = ground[k] * step * share
            lines.append(f"Cg{name}_{index} {node} 0 {value(cap * lossless)}")
            for b, (fraction, tau) in enumerate(zip(fractions, taus)):
                lines.append(f"Rd{name}_{index}_{b} {node} {name}_{index}d{b} {value(tau / (cap * fraction))}")
                lines.append(f"Cd{name}_{index}_{b} {name}_{index}d{b} 0 {value(cap * fraction)}")
        for i, j in pairs:
            lines.append(
                f"Cm{CONDUCTORS[i]}{CONDUCTORS[j]}_{index} {shunt_node(i, index, sections)} "
                f"{shunt_node(j, index, sections)} {value(mutual[i, j] * step * share)}"
            )
        if index == sections:
            break

        # series: dc resistance, skin blocks, coupled inductance
        lines.append(f"* section {index + 1}")
        for k, name in enumerate(CONDUCTORS):
            chain = [shunt_node(k, index, sections)] + [f"{name}_{index}s{b}" for b in range(len(skin_r) + 1)]
            lines.append(f"R{name}_{index} {chain[0]} {chain[1]} {value(R_DC * step)}")
            for b, (r, l) in enumerate(zip(skin_r, skin_l)):
                lines.append(f"Rs{name}_{index}_{b} {chain[b + 1]} {chain[b + 2]} {value(r * step)}")
                lines.append(f"Ls{name}_{index}_{b} {chain[b + 1]} {chain[b + 2]} {value(l * step)}")
            lines.append(f"L{name}_{index} {chain[-1]} {shunt_node(k, index + 1, sections)} {value(inductance[k, k] * step)}")
        for i, j in pairs:
            first, second = CONDUCTORS[i], CONDUCTORS[j]
            lines.append(f"K{first}{second}_{index} L{first}_{index} L{second}_{index} {value(coupling[i, j])}")

    lines.append(".ends channel")
    return "\n".join(lines) + "\n"


def netlist_nodes(text):
    nodes = set()
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0].upper() in "RLC":
            nodes.update(fields[1:3])
    nodes.discard("0")
    return nodes


class SimulationError(RuntimeError):
    pass


LOG_ERRORS = ("error", "fatal", "aborted", "timestep too small", "no such command", "unable to open", "unknown subckt", "not a valid")


def ngspice(deck, outputs, folder):
    folder = Path(folder)
    init = folder / "init"
    init.mkdir(exist_ok=True)
    (folder / "run.sp").write_text(deck)

    # an empty start-up folder keeps a user's .spiceinit (osdi loads, options) out of the run
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True,
                                text=True)
    except OSError as error:
        raise SimulationError(f"ngspice did not run: {error}") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    bad = [line.strip() for line in log.splitlines() if any(word in line.lower() for word in LOG_ERRORS)]
    if result.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed (exit {result.returncode}): " + "; ".join(bad[:3]))

    tables = {}
    for name in outputs:
        path = folder / name
        if not path.exists():
            raise SimulationError(f"ngspice wrote no {name}")
        table = np.loadtxt(path, skiprows=1, ndmin=2)
        if table.shape[0] < 2 or not np.all(np.isfinite(table)):
            raise SimulationError(f"ngspice wrote an empty or invalid {name}")
        tables[name] = table
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return tables, cpu


def instance(prefix, sources):
    nodes = [f"{prefix}_{port}" for port in NEAR_PORTS + FAR_PORTS]
    lines = [f"X{prefix} " + " ".join(nodes) + " channel"]
    for conductor, node in enumerate(nodes):
        if conductor in sources:
            lines.append(f"R{node} {node} {node}_src 50")
            lines.append(f"V{node} {node}_src 0 {sources[conductor]}")
        else:
            lines.append(f"R{node} {node} 0 50")
    return lines


def pulse_source(amplitude, period=10e-9, start=PULSE_START):
    return (
        f"pulse(0 {amplitude:g} {start * 1e12:g}p {EDGE * 1e12:g}p {EDGE * 1e12:g}p "
        f"{(UI - EDGE) * 1e12:g}p {period * 1e12:g}p)"
    )


def deck(title, netlist, body, analysis, vectors, output):
    lines = [title, f".include {netlist}", *body, ".control", "set num_threads=1", analysis]
    lines += [f"let {name} = {expression}" for name, expression in vectors.items()]
    lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata {output} " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ac_deck(netlist):
    # one copy of the channel for each driven lane; 125 MHz steps from dc serve the ifft too
    body = []
    for lane, (p, n) in LANES.items():
        body += instance(lane, {p: "dc 0 ac 1", n: "dc 0 ac 1 180"})
    vectors = {"sdd21": "v(vi_vi_fp) - v(vi_vi_fn)"}
    for lane in ("a1", "a2"):
        vectors[f"fext_{lane}"] = f"v({lane}_vi_fp) - v({lane}_vi_fn)"
        vectors[f"next_{lane}"] = f"v({lane}_vi_np) - v({lane}_vi_nn)"
    return deck("channel ac", netlist, body, "ac lin 801 0 100g", vectors, "ac.txt")


def delay_deck(netlist):
    # victim only, on a fine grid that runs a few steps past the band so that the
    # difference quotient at its top is a central one
    p, n = LANES["vi"]
    body = instance("vi", {p: "dc 0 ac 1", n: "dc 0 ac 1 180"})
    count = int(round(F_CHECK / DELAY_STEP)) + 5
    analysis = f"ac lin {count} {DELAY_STEP:g} {count * DELAY_STEP:g}"
    return deck("channel delay", netlist, body, analysis, {"sdd21": "v(vi_vi_fp) - v(vi_vi_fn)"}, "delay.txt")


def pulse_deck(netlist):
    p, n = LANES["vi"]
    body = instance("x", {p: pulse_source(PULSE_AMPLITUDE), n: pulse_source(-PULSE_AMPLITUDE)})
    vectors = {"vd": "v(x_vi_fp) - v(x_vi_fn)"}
    return deck("channel pulse", netlist, body, f"tran 1p {PULSE_STOP * 1e9:g}n 0 1p", vectors, "pulse.txt")


def timing_deck(netlist):
    sources = {}
    for (p, n), period in zip(LANES.values(), (2 * UI, 4 * UI, 6 * UI)):
        sources[p] = pulse_source(PULSE_AMPLITUDE, period, 0.0)
        sources[n] = pulse_source(-PULSE_AMPLITUDE, period, 0.0)
    vectors = {"vd": "v(x_vi_fp) - v(x_vi_fn)"}
    return deck("channel timing", netlist, instance("x", sources), "tran 1p 10n 0 1p", vectors, "timing.txt")


def simulate(netlist, folder):
    runs = {}
    decks = (("ac", ac_deck(netlist)), ("delay", delay_deck(netlist)), ("pulse", pulse_deck(netlist)),
             ("timing", timing_deck(netlist)))
    for name, text in decks:
        (Path(folder) / name).mkdir()
        runs[name] = ngspice(text, [f"{name}.txt"], Path(folder) / name)
    return runs


def pulse_spectrum(freq, start=PULSE_START):
    # incident differential wave: half the source step, trapezoid of one UI at half height
    centre = start + EDGE + (UI - EDGE) / 2
    return PULSE_AMPLITUDE * UI * np.sinc(freq * UI) * np.sinc(freq * EDGE) * np.exp(-2j * np.pi * freq * centre)


def pulse_from_response(freq, response, step=1e-12):
    # response sampled from dc at one even spacing, which sets the window
    count = int(round(1.0 / ((freq[1] - freq[0]) * step)))
    grid = np.fft.rfftfreq(count, step)
    full = np.zeros(len(grid), dtype=complex)
    full[: len(freq)] = response
    wave = np.fft.irfft(full * pulse_spectrum(grid) / step, count)
    return np.arange(count) * step, wave


def db(x):
    return 20 * np.log10(np.maximum(np.abs(x), 1e-30))


def phase_delay(freq, response, at):
    index = int(np.argmin(np.abs(freq - at)))
    return -np.unwrap(np.angle(response))[index] / (2 * np.pi * freq[index])


def group_delay(freq, response):
    return -np.gradient(np.unwrap(np.angle(response)), 2 * np.pi * freq)


def ladder_responses(table):
    names = ("sdd21", "fext_a1", "next_a1", "fext_a2", "next_a2")
    return table[:, 0], {name: table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k, name in enumerate(names)}


def evaluate(runs):
    figures = {}
    checks = {}

    # crosstalk and loss at 8 GHz
    freq, ladder = ladder_responses(runs["ac"][0]["ac.txt"])
    line = line_responses(freq)
    nyquist = int(np.argmin(np.abs(freq - F_NYQUIST)))
    # next ripples by about 2 dB with the round trip, so it is quoted as the rms over 7 to 9 GHz
    ripple = (freq >= F_NYQUIST - 1e9) & (freq <= F_NYQUIST + 1e9)
    for source, responses in (("line", line), ("ladder", ladder)):
        figures[f"{source}_il_8ghz_db"] = -db(responses["sdd21"][nyquist])
        for lane in ("a1", "a2"):
            figures[f"{source}_fext_{lane}_8ghz_db"] = db(responses[f"fext_{lane}"][nyquist])
            figures[f"{source}_next_{lane}_8ghz_db"] = 10 * np.log10(np.mean(np.abs(responses[f"next_{lane}"][ripple]) ** 2))
            figures[f"{source}_next_{lane}_at_8ghz_db"] = db(responses[f"next_{lane}"][nyquist])
            figures[f"{source}_next_{lane}_7to9ghz_max_db"] = db(responses[f"next_{lane}"][ripple]).max()
        figures[f"{source}_delay_ps"] = phase_delay(freq, responses["sdd21"], F_NYQUIST) * 1e12
    figures["line_zdiff_ohm"] = float(differential_impedance(F_NYQUIST))

    # ladder against line
    band = (freq > 0) & (freq <= F_CHECK * (1 + 1e-9))
    deviation = np.abs(db(ladder["sdd21"][band]) - db(line["sdd21"][band]))
    figures["s21_worst_dev_db"] = deviation.max()
    figures["s21_worst_dev_ghz"] = freq[band][np.argmax(deviation)] / 1e9
    checks["s21_match"] = (deviation.max() <= S21_LIMIT_DB, f"ladder sdd21 within {S21_LIMIT_DB} dB of the line to 16 GHz")

    # group delay against the line
    table = runs["delay"][0]["delay.txt"]
    fine = table[:, 0]
    ladder_delay = group_delay(fine, table[:, 1] + 1j * table[:, 2])
    line_delay = group_delay(fine, line_responses(fine)["sdd21"])
    band = (fine >= DELAY_START * (1 - 1e-9)) & (fine <= F_CHECK * (1 + 1e-9))
    difference = (ladder_delay - line_delay)[band]
    worst = int(np.argmax(np.abs(difference)))
    for source, delay in (("line", line_delay), ("ladder", ladder_delay)):
        figures[f"{source}_group_delay_16ghz_ps"] = delay[band][-1] * 1e12
    figures["group_delay_worst_dev_ps"] = difference[worst] * 1e12
    figures["group_delay_worst_dev_ghz"] = fine[band][worst] / 1e9
    checks["group_delay_match"] = (
        abs(difference[worst]) <= DELAY_LIMIT,
        f"ladder sdd21 group delay within {DELAY_LIMIT * 1e12:g} ps of the line from "
        f"{DELAY_START / 1e6:g} MHz to 16 GHz, worst {difference[worst] * 1e12:+.2f} ps at {fine[band][worst] / 1e9:.2f} GHz",
    )

    # transient pulse against the ifft of the ladder's own s21, and of the line's for reference
    transient = runs["pulse"][0]["pulse.txt"]
    time, own = pulse_from_response(freq, ladder["sdd21"])
    _, reference_wave = pulse_from_response(freq, line["sdd21"])
    keep = time <= PULSE_STOP
    simulated = np.interp(time[keep], transient[:, 0], transient[:, 1])
    figures["pulse_peak_mv"] = simulated.max() * 1e3
    errors = {}
    for name, wave in (("pulse", own), ("pulse_line", reference_wave)):
        error = simulated - wave[keep]
        errors[name] = (np.abs(error).max(), np.sqrt(np.mean(error**2)))
        figures[f"{name}_peak_diff_mv"] = errors[name][0] * 1e3
        figures[f"{name}_rms_diff_mv"] = errors[name][1] * 1e3
    peak = own[keep].max()
    checks["pulse_match"] = (
        errors["pulse"][0] <= PULSE_PEAK_LIMIT * peak and errors["pulse"][1] <= PULSE_RMS_LIMIT * peak,
        f"transient pulse within {PULSE_PEAK_LIMIT:.0%} (peak) and {PULSE_RMS_LIMIT:.1%} (rms) of the ifft of the ladder's sdd21",
    )

    figures["tran_cpu_s_10ns"] = runs["timing"][1]

    targets = [abs(figures["ladder_il_8ghz_db"] - 6.0) <= 0.5, abs(figures["line_zdiff_ohm"] - 100.0) <= 10.0]
    for lane in ("a1", "a2"):
        targets.append(abs(figures[f"ladder_fext_{lane}_8ghz_db"] + 26.0) <= 2.0)
        targets.append(abs(figures[f"ladder_next_{lane}_8ghz_db"] + 30.0) <= 2.0)
    checks["targets"] = (all(targets), "at 8 GHz loss 6+-0.5 dB, fext -26+-2 dB, next -30+-2 dB; zdiff 100+-10 ohm")
    return figures, checks, (freq, line, ladder)


def draw(freq, line, ladder, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    keep = (freq > 0) & (freq <= F_PLOT)
    nyquist = int(np.argmin(np.abs(freq - F_NYQUIST)))
    ripple = (freq >= F_NYQUIST - 1e9) & (freq <= F_NYQUIST + 1e9)
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    curves = (("sdd21", "insertion loss", "C0", 6), ("fext_a1", "FEXT", "C1", 6), ("next_a1", "NEXT", "C2", -14))
    for name, label, colour, offset in curves:
        axes.plot(freq[keep] / 1e9, db(line[name][keep]), color=colour, label=f"{label}, line")
        axes.plot(freq[keep] / 1e9, db(ladder[name][keep]), color=colour, linestyle="--", label=f"{label}, ladder")
        if name.startswith("next"):
            at = 10 * np.log10(np.mean(np.abs(ladder[name][ripple]) ** 2))
            axes.plot([(F_NYQUIST - 1e9) / 1e9, (F_NYQUIST + 1e9) / 1e9], [at, at], color=colour, linewidth=2.5)
            text = f"{at:.1f} dB rms"
        else:
            at = db(ladder[name][nyquist])
            text = f"{at:.1f} dB"
        axes.plot(F_NYQUIST / 1e9, at, "o", color=colour)
        axes.annotate(text, (F_NYQUIST / 1e9, at), textcoords="offset points", xytext=(6, offset), fontsize=8)
    axes.axvline(F_NYQUIST / 1e9, color="0.5", linewidth=0.8)
    axes.set_xlim(0, F_PLOT / 1e9)
    axes.set_ylim(-50, 0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential response (dB)")
    axes.set_title("victim lane and aggressor 1 (aggressor 2 is its mirror image)", fontsize=9)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=7, ncol=3, loc="lower left")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def same_netlist(committed, fresh, tolerance=2e-5):
    """Equal line by line, with numbers allowed to differ in their last written digit."""
    if committed is None:
        return False
    old_lines, new_lines = committed.splitlines(), fresh.splitlines()
    if len(old_lines) != len(new_lines):
        return False
    for old_line, new_line in zip(old_lines, new_lines):
        old_words, new_words = old_line.split(), new_line.split()
        if len(old_words) != len(new_words):
            return False
        for old, new in zip(old_words, new_words):
            if old == new:
                continue
            try:
                a, b = float(old), float(new)
            except ValueError:
                return False
            if abs(a - b) > tolerance * max(abs(a), abs(b)):
                return False
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mimet.channel")
    parser.add_argument("--check", action="store_true", help="check the committed netlist against a fresh generation, rewrite nothing")
    args = parser.parse_args(argv)

    text = ladder_netlist()
    if not args.check:
        NETLIST.parent.mkdir(parents=True, exist_ok=True)
        NETLIST.write_text(text)
    committed = NETLIST.read_text() if NETLIST.exists() else None

    print(f"length_mm = {LENGTH * 1e3:g}")
    print(f"sections = {SECTIONS}")
    print(f"nodes = {len(netlist_nodes(text))}")

    checks = {"netlist_current": (same_netlist(committed, text),
                                  f"{NETLIST.name} equals a fresh generation")}
    results = None
    if committed is None:
        checks["ngspice"] = (False, f"no {NETLIST.name} to simulate")
    else:
        with tempfile.TemporaryDirectory(prefix="channel_") as folder:
            try:
                runs = simulate(NETLIST, folder)
            except SimulationError as error:
                print(error, file=sys.stderr)
                checks["ngspice"] = (False, "ac, delay, pulse and timing runs")
            else:
                checks["ngspice"] = (True, "ac, delay, pulse and timing runs")
                figures, more, results = evaluate(runs)
                checks.update(more)
                for name, number in figures.items():
                    print(f"{name} = {number:.4g}")

    if results is not None and not args.check:
        draw(*results, PLOT)

    for name, (passed, what) in checks.items():
        print(f"{'PASS' if passed else 'FAIL'} {name}: {what}")
    return 0 if all(passed for passed, _ in checks.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
