"""The channel ladder's 12-port network, cascaded section by section from its own netlist."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

ROOT = Path(__file__).resolve().parents[2]
CHANNEL = ROOT / "benches" / "channel.sp"

# element name, two nodes and a value; the generator writes plain numbers
ELEMENT = re.compile(r"^([RLCK])(\S+)\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)\s*$")


class LadderError(RuntimeError):
    pass


@dataclass
class Section:
    """Series branch of one section: resistances, skin blocks and the coupled inductance."""
    resistance: np.ndarray
    skin: list
    inductance: np.ndarray


@dataclass
class Ladder:
    ports: list
    conductors: int
    shunts: list
    sections: list


def _number(text, line):
    try:
        return float(text)
    except ValueError:
        raise LadderError(f"not a number in: {line}") from None


def read_ladder(path=CHANNEL):
    """Element values of the generated ladder, by node and section."""
    path = Path(path)
    if not path.is_file():
        raise LadderError(f"{path} not found")
    text = path.read_text()
    header = re.search(r"^\.subckt\s+channel\s+(.+)$", text, re.MULTILINE)
    if not header or ".ends channel" not in text:
        raise LadderError(f"{path.name} holds no channel subcircuit")
    ports = header.group(1).split()
    if len(ports) % 2:
        raise LadderError("the channel has an odd number of ports")
    n = len(ports) // 2
    near, far = ports[:n], ports[n:]

    elements = []
    for line in text[header.end():text.index(".ends channel")].splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = ELEMENT.match(line)
        if not match:
            raise LadderError(f"unread line: {line}")
        kind, name, a, b, number = match.groups()
        elements.append((kind, name, a, b, _number(number, line)))

    # series inductors L{conductor}_{section}; the skin inductors are Ls...
    inductors = {name: (a, b, val) for kind, name, a, b, val in elements
                 if kind == "L" and not name.startswith("s")}
    indices = sorted({int(name.rsplit("_", 1)[1]) for name in inductors})
    count = len(indices)
    if count < 1 or indices != list(range(count)):
        raise LadderError("the sections are not numbered 0 to N-1")

    # conductor names in port order, from the dc resistors of section 0
    resistors = {name: (a, b, val) for kind, name, a, b, val in elements if kind == "R"}
    conductor_names = []
    for port in near:
        hits = [name[:-2] for name, (a, b, _) in resistors.items() if name.endswith("_0") and a == port
                and not name.startswith(("d", "s"))]
        if len(hits) != 1:
            raise LadderError(f"no single dc resistor leaves port {port}")
        conductor_names.append(hits[0])

    def node_of(k, index):
        if index == 0:
            return near[k]
        if index == count:
            return far[k]
        return f"{conductor_names[k]}_{index}"

    # elements by kind and name, and the shunt elements by the node they hang on
    by_name = {(kind, name): (a, b, val) for kind, name, a, b, val in elements}
    at_node = {}
    for kind, name, a, b, val in elements:
        if kind in "RC" and name[:1] in "gmd" and not (kind == "C" and name.startswith("d")):
            at_node.setdefault(a, []).append((kind, name, a, b, val))

    # shunt admittance parts at each node: ground C, dielectric R-C branches, coupling C
    used = set()
    shunts = []
    for index in range(count + 1):
        nodes = {node_of(k, index): k for k in range(n)}
        ground = np.zeros(n)
        branches = [[] for _ in range(n)]
        coupling = np.zeros((n, n))
        for node in nodes:
            for kind, name, a, b, val in at_node.get(node, []):
                if kind == "C" and name.startswith("g") and b == "0":
                    ground[nodes[a]] += val
                elif kind == "C" and name.startswith("m") and b in nodes:
                    coupling[nodes[a], nodes[b]] += val
                    coupling[nodes[b], nodes[a]] += val
                elif kind == "R" and name.startswith("d"):
                    capacitor = by_name.get(("C", f"d{name[1:]}"))
                    if capacitor is None or capacitor[0] != b:
                        raise LadderError(f"dielectric resistor R{name} has no capacitor")
                    branches[nodes[a]].append((val, capacitor[2]))
                    used.add(f"Cd{name[1:]}")
                else:
                    continue
                used.add(kind + name)
        shunts.append((ground, branches, coupling))

    series = []
    for index in range(count):
        resistance = np.zeros(n)
        skin = [[] for _ in range(n)]
        selfs = np.zeros(n)
        for k, name in enumerate(conductor_names):
            key = f"{name}_{index}"
            if key not in resistors or key not in inductors:
                raise LadderError(f"section {index + 1} lacks R{key} or L{key}")
            resistance[k] = resistors[key][2]
            selfs[k] = inductors[key][2]
            used.update({"R" + key, "L" + key})
            block = 0
            while ("R", f"s{key}_{block}") in by_name:
                henry = by_name.get(("L", f"s{key}_{block}"))
                if henry is None:
                    raise LadderError(f"skin resistor Rs{key}_{block} has no inductor")
                skin[k].append((by_name[("R", f"s{key}_{block}")][2], henry[2]))
                used.update({f"Rs{key}_{block}", f"Ls{key}_{block}"})
                block += 1
        matrix = np.diag(selfs)
        for i in range(n):
            for j in range(i + 1, n):
                pair = by_name.get(("K", f"{conductor_names[i]}{conductor_names[j]}_{index}"))
                if pair is not None:
                    matrix[i, j] = matrix[j, i] = pair[2] * np.sqrt(selfs[i] * selfs[j])
                    used.add(f"K{conductor_names[i]}{conductor_names[j]}_{index}")
        series.append(Section(resistance, skin, matrix))

    # every element must sit in a node or a section, or the ladder was not read as written
    left = [kind + name for kind, name, a, b, val in elements if kind + name not in used]
    if left:
        raise LadderError(f"{len(left)} elements lie outside the ladder's nodes and sections, such as {left[0]}")
    return Ladder(ports, n, shunts, series)


def _shunt_admittance(shunt, w):
    ground, branches, coupling = shunt
    n = ground.size
    y = np.zeros((w.size, n, n), dtype=complex)
    for k in range(n):
        y[:, k, k] += 1j * w * ground[k]
        for r, c in branches[k]:
            y[:, k, k] += 1j * w * c / (1 + 1j * w * r * c)
        for j in range(n):
            if j != k and coupling[k, j]:
                y[:, k, k] += 1j * w * coupling[k, j]
                y[:, k, j] -= 1j * w * coupling[k, j]
    return y


def _series_impedance(section, w):
    n = section.resistance.size
    z = 1j * w[:, None, None] * section.inductance[None, :, :]
    for k in range(n):
        z[:, k, k] += section.resistance[k]
        for r, l in section.skin[k]:
            z[:, k, k] += r * 1j * w * l / (r + 1j * w * l)
    return z


def network(freq, ladder=None, z0=50.0):
    """S-parameters of the ladder on z0, ports in the subcircuit's order (near ends, then far ends)."""
    ladder = read_ladder() if ladder is None else ladder
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or freq.size < 1 or np.any(freq <= 0):
        raise LadderError("frequencies must be a 1-D array above 0 Hz")
    w = 2 * np.pi * freq
    n = ladder.conductors
    eye = np.broadcast_to(np.eye(n, dtype=complex), (w.size, n, n))
    zero = np.zeros((w.size, n, n), dtype=complex)

    # chain matrix [[A, B], [C, D]] from the near end, shunt then series, section by section
    a, b, c, d = eye.copy(), zero.copy(), zero.copy(), eye.copy()
    for index, section in enumerate(ladder.sections):
        y = _shunt_admittance(ladder.shunts[index], w)
        c, d = c + d @ y, d
        a, b = a + b @ y, b
        z = _series_impedance(section, w)
        a, b = a, a @ z + b
        c, d = c, c @ z + d
    y = _shunt_admittance(ladder.shunts[-1], w)
    a, b = a + b @ y, b
    c, d = c + d @ y, d

    # power waves at both ends: v1 = A v2 - B i2, i1 = C v2 - D i2 with i2 leaving the far end
    incident = np.block([[a + z0 * c, b + z0 * d], [eye, -z0 * eye]])
    reflected = np.block([[a - z0 * c, b - z0 * d], [eye, z0 * eye]])
    s = np.swapaxes(np.linalg.solve(np.swapaxes(incident, 1, 2), np.swapaxes(reflected, 1, 2)), 1, 2)
    if not np.all(np.isfinite(s)):
        raise LadderError("the cascade gave a non-finite S-parameter")
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=z0)
