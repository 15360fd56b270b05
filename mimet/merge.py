"""Parallel copies in a parent cell folded into one instance with a multiplier."""

import re
from dataclasses import dataclass, field
from pathlib import Path


class MergeError(ValueError):
    pass


@dataclass
class Subckt:
    name: str
    ports: list
    header_params: list
    elements: list = field(default_factory=list)


@dataclass
class Element:
    name: str
    kind: str
    nets: list
    model: str
    value: str
    params: dict
    scale: int


INTEGER = re.compile(r"\d+")
TOKEN = re.compile(r"[^\s{]*\{[^}]*\}\S*|\S+")


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MergeError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def split_params(tokens):
    """Plain tokens and name=value pairs, with spaces around '=' allowed."""
    joined = re.sub(r"\s*=\s*", "=", " ".join(tokens))
    plain, params = [], {}
    for token in TOKEN.findall(joined):
        if "=" in token:
            key, value = token.split("=", 1)
            params[key.lower()] = value
        else:
            plain.append(token)
    return plain, params


def multiplier_cells(text):
    """Names of the subcircuits that declare a mult parameter."""
    found = set()
    for line in logical_lines(text):
        tokens = line.split()
        if tokens[0].lower() == ".subckt":
            _, params = split_params(tokens[2:])
            if "mult" in params:
                found.add(tokens[1].lower())
    return found


def parse_element(line, scalable):
    tokens = line.split()
    name = tokens[0]
    kind = name[0].lower()
    if kind == "x":
        plain, params = split_params(tokens[1:])
        if len(plain) < 2:
            raise MergeError(f"instance without nets: {line!r}")
        nets, model = plain[:-1], plain[-1].lower()
        key = "mult" if model in scalable else None
        value = ""
    elif kind in "rc":
        plain, params = split_params(tokens[1:])
        if len(plain) < 3:
            raise MergeError(f"two-terminal element without a value: {line!r}")
        nets, value, model = plain[:2], " ".join(plain[2:]), ""
        key = "m"
    elif kind in "mn":
        plain, params = split_params(tokens[1:])
        if len(plain) < 5:
            raise MergeError(f"transistor without four nets and a model: {line!r}")
        nets, model, value = plain[:4], plain[4].lower(), " ".join(plain[5:])
        key = "m"
    else:
        raise MergeError(f"element kind '{name[0]}' cannot be folded: {line!r}")

    # an instance whose multiplier is an expression, or a cell without one, is never folded
    scale = 0
    if key is not None:
        text = params.get(key, "1")
        scale = int(text) if INTEGER.fullmatch(text) else 0
    return Element(name, kind, nets, model, value, params, scale)


def parse_subckt(text, scalable):
    subckt = None
    for line in logical_lines(text):
        tokens = line.split()
        word = tokens[0].lower()
        if word == ".subckt":
            if subckt is not None:
                raise MergeError("nested or second .subckt")
            plain, _ = split_params(tokens[2:])
            subckt = Subckt(tokens[1], plain, tokens[2 + len(plain):])
        elif word == ".ends":
            if subckt is None:
                raise MergeError(".ends without .subckt")
            return subckt
        elif word.startswith("."):
            raise MergeError(f"control line inside the cell: {line!r}")
        elif subckt is None:
            raise MergeError(f"element outside a .subckt: {line!r}")
        else:
            subckt.elements.append(parse_element(line, scalable))
    raise MergeError("no complete .subckt found")


def renumber(signatures):
    table = {}
    return [table.setdefault(signature, len(table)) for signature in signatures]


def partition(subckt, tied):
    """Group numbers of the nets and elements, refined until stable.

    Elements are grouped by kind, value and the groups of their nets, and nets by the
    elements on them. The stable partition is equitable, so a solution of the folded cell,
    spread back over each group, solves the whole cell with the same node voltages.
    """
    nets = list(dict.fromkeys(subckt.ports + [n for e in subckt.elements for n in e.nets]))
    index = {net: i for i, net in enumerate(nets)}
    lower = {net.lower(): net for net in subckt.ports}

    # ports keep their own group unless tied, internal nets start in one group
    start = {}
    for group, names in enumerate(tied):
        for name in names:
            if name.lower() not in lower:
                raise MergeError(f"tied net {name} is not a port of {subckt.name}")
            start[lower[name.lower()]] = ("tied", group)
    colour = renumber([start.get(net, ("port", net.lower())) if net in subckt.ports or net == "0"
                       else ("internal",) for net in nets])

    attached = [[] for _ in nets]
    for number, element in enumerate(subckt.elements):
        for pin, net in enumerate(element.nets):
            attached[index[net]].append((number, pin))

    while True:
        labels = []
        for number, element in enumerate(subckt.elements):
            fixed = (element.kind, element.model, element.value,
                     tuple(sorted((k, v) for k, v in element.params.items())))
            if not element.scale:
                fixed += (element.name,)
            labels.append((fixed, tuple(colour[index[n]] for n in element.nets)))
        element_group = renumber(labels)
        refined = renumber([(colour[i], tuple(sorted((element_group[e], pin) for e, pin in attached[i])))
                            for i in range(len(nets))])
        if len(set(refined)) == len(set(colour)):
            return nets, colour, element_group
        colour = refined


def fold(text, tied=(), scalable=()):
    """Text of the one .subckt in text with its parallel copies folded.

    tied lists groups of ports that the deck holds at the same signal. scalable names the
    child cells whose mult parameter scales every device and wire load inside. A deck that
    applies mismatch must not use it, because there the copies differ.
    """
    subckt = parse_subckt(text, {name.lower() for name in scalable})
    nets, colour, element_group = partition(subckt, tied)

    # first net of each group stands for the group, ports first
    representative = {}
    for net, group in zip(nets, colour):
        representative.setdefault(group, net)
    rename = {net: representative[group] for net, group in zip(nets, colour)}

    counts = {}
    for group in element_group:
        counts[group] = counts.get(group, 0) + 1

    lines = [f".subckt {subckt.name} " + " ".join(subckt.ports + subckt.header_params)]
    written = set()
    for element, group in zip(subckt.elements, element_group):
        if group in written:
            continue
        written.add(group)
        params = dict(element.params)
        count = counts[group]
        if count > 1:
            key = "mult" if element.kind == "x" else "m"
            params[key] = str(element.scale * count)
        nets = " ".join(rename[n] for n in element.nets)
        middle = {"x": element.model, "r": element.value, "c": element.value,
                  "m": f"{element.model} {element.value}".strip(),
                  "n": f"{element.model} {element.value}".strip()}[element.kind]
        tail = " ".join(f"{k}={v}" for k, v in params.items())
        lines.append(" ".join(part for part in (element.name, nets, middle, tail) if part))
    lines.append(f".ends {subckt.name}")
    return "\n".join(lines) + "\n"


# the slice's parents above the leaf cells, in the order a deck includes them
SLICE_PARENTS = ["retimer8to4", "mux4to1", "sst_driver", "replica", "tx_slice"]
POST_SLICES = 14


def folded_parents(folder, netlist, post_k):
    """Parents with the idle replica's slices and each post group folded, for decks without mismatch."""
    cells = Path(__file__).resolve().parents[1] / "cells"
    scalable = multiplier_cells(Path(netlist).read_text())
    tied = {"replica": [],
            "sst_driver": [[f"post{i}" for i in range(post_k)],
                           [f"post{i}" for i in range(post_k, POST_SLICES)]]}
    parents = []
    for name in SLICE_PARENTS:
        source = cells / (name + ".sp")
        if name in tied:
            folded = Path(folder) / (name + "_folded.sp")
            folded.write_text(fold(source.read_text(), tied[name], scalable))
            source = folded
        parents.append(source)
    return parents
