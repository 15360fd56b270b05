"""Decks with a threshold draw on every transistor, each block's hierarchy made unique."""

import re
import zlib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from mimet.merge import split_params

SIGMA_V = 0.015

# blocks by their role in the product, whatever a deck calls their instance
ROLES = ("regulator", "replica", "comparator", "rcal_pad", "driver", "txp_pad", "txn_pad",
         "clock", "retimer", "mux", "predriver")

DEVICE_MODEL = re.compile(r"[np]mos_\w+", re.IGNORECASE)
INTEGER = re.compile(r"\d+")
PARAMETER = re.compile(r"\{?\s*([A-Za-z_]\w*)\s*\}?")
LIBRARY = "<library>"
INCLUDE = re.compile(r"\.inc\w*\s+['\"]?([^'\"\s]+)", re.IGNORECASE)


class NetlistError(ValueError):
    pass


class Draws:
    """Threshold offset in volts for a device path, the same for a seed and path in any deck.

    A seed of None gives 0 V everywhere, the nominal circuit with the same deck structure.
    """

    def __init__(self, seed, sigma=SIGMA_V):
        self.seed = seed
        self.sigma = sigma
        self.count = 0
        # every deck of a seed draws the same devices again, and a generator per device costs
        # more than the rest of the rewrite, so each path is drawn once
        self.drawn = {}

    def __call__(self, path):
        self.count += 1
        if self.seed is None:
            return 0.0
        path = path.lower()
        if path not in self.drawn:
            key = zlib.crc32(path.encode())
            self.drawn[path] = float(self.sigma * np.random.default_rng([self.seed, key]).standard_normal())
        return self.drawn[path]


@dataclass
class Cell:
    name: str
    ports: list
    defaults: dict
    lines: list = field(default_factory=list)


def logical_lines(text):
    """Lines with continuations joined and comments dropped, the .control block kept as it is."""
    lines = []
    control = False
    for raw in text.splitlines():
        stripped = raw.strip()
        if control:
            if stripped:
                lines.append(stripped)
                control = not stripped.lower().startswith(".endc")
            continue
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
            continue
        lines.append(stripped)
        control = stripped.lower().startswith(".control")
    return lines


def read_cells(lines, where):
    """Subcircuits of a file, by lower-case name, and the lines outside them."""
    cells, outside = {}, []
    cell = None
    for line in lines:
        word = line.split()[0].lower()
        if word == ".subckt":
            if cell is not None:
                raise NetlistError(f"{where}: .subckt inside {cell.name}")
            words = line.split()
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            plain, defaults = split_params(words[2:])
            cell = Cell(words[1], plain, defaults)
        elif word == ".ends":
            if cell is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            if cell.name.lower() in cells:
                raise NetlistError(f"{where}: {cell.name} defined twice")
            cells[cell.name.lower()] = cell
            cell = None
        elif cell is not None:
            if word.startswith("."):
                raise NetlistError(f"{where}: control line inside {cell.name}: {line!r}")
            cell.lines.append(line)
        else:
            outside.append(line)
    if cell is not None:
        raise NetlistError(f"{where}: .subckt {cell.name} has no .ends")
    return cells, outside


def multiplier(text, context, line):
    """Integer value of an m or mult entry, a literal or a parameter of the enclosing cell."""
    if text is None:
        return 1
    if INTEGER.fullmatch(text):
        value = int(text)
    else:
        match = PARAMETER.fullmatch(text)
        if not match or match.group(1).lower() not in context:
            raise NetlistError(f"multiplier {text!r} cannot be resolved: {line!r}")
        value = context[match.group(1).lower()]
    if value < 1:
        raise NetlistError(f"multiplier {text!r} is not a positive integer: {line!r}")
    return value


def integer_params(params):
    context = {}
    for key, value in params.items():
        if INTEGER.fullmatch(value):
            context[key] = int(value)
    return context


def copy_name(name, index):
    return name if index == 0 else f"{name}_{index}"


class Uniquifier:
    def __init__(self, cells, draws):
        self.cells = cells
        self.draws = draws
        self.paths = {}
        self.written = {}
        self.order = []

    def cell(self, name, line):
        try:
            return self.cells[name.lower()]
        except KeyError:
            raise NetlistError(f"unknown subcircuit {name}: {line!r}") from None

    def instance(self, line, prefix, context, top=False):
        """X lines for one instance line, one a copy when it carries mult."""
        words = line.split()
        plain, params = split_params(words[1:])
        if len(plain) < 2:
            raise NetlistError(f"instance without nets: {line!r}")
        nets, cell = plain[:-1], self.cell(plain[-1], line)
        count = 1
        if "mult" in params and top:
            raise NetlistError(f"block instance with mult: {line!r}")
        if "mult" in params:
            if "mult" not in cell.defaults:
                raise NetlistError(f"{cell.name} takes no mult: {line!r}")
            count = multiplier(params["mult"], context, line)
            params["mult"] = "1"
        if len(nets) != len(cell.ports):
            raise NetlistError(f"{len(nets)} nets on a {len(cell.ports)}-port {cell.name}: {line!r}")
        inner = integer_params(cell.defaults)
        inner.update(integer_params(params))
        tail = " ".join(f"{key}={value}" for key, value in params.items())
        lines = []
        for index in range(count):
            name = copy_name(words[0], index)
            path = prefix if top else f"{prefix}/{name}"
            unique = self.define(cell, path, inner)
            lines.append(" ".join(part for part in (name, " ".join(nets), unique, tail) if part))
        return lines

    def define(self, cell, path, context):
        unique = f"{cell.name}__{re.sub(r'[^A-Za-z0-9]+', '_', path)}".lower()
        if unique in self.paths:
            if self.paths[unique] != path.lower():
                raise NetlistError(f"paths {self.paths[unique]} and {path} give one name")
            return unique
        self.paths[unique] = path.lower()
        body = []
        for line in cell.lines:
            kind = line[0].lower()
            if kind == "x":
                body += self.instance(line, path, context)
            elif kind in "mn":
                body += self.device(line, path, context)
            elif kind in "rcl":
                body.append(line)
            else:
                raise NetlistError(f"element {line.split()[0]} in {cell.name} is neither a device, a passive nor "
                                   f"an instance")
        header = " ".join([".subckt", unique] + cell.ports + [f"{k}={v}" for k, v in cell.defaults.items()])
        self.written[unique] = "\n".join([header] + body + [f".ends {unique}"])
        self.order.append(unique)
        return unique

    def device(self, line, path, context):
        words = line.split()
        plain, params = split_params(words[1:])
        if len(plain) < 5 or not DEVICE_MODEL.fullmatch(plain[4]):
            raise NetlistError(f"not a transistor line with four nets and a model: {line!r}")
        if "delvtrand" in params:
            raise NetlistError(f"device already carries delvtrand: {line!r}")
        # one instance with m keeps its m and gets one draw of the full sigma, which overstates
        # the spread of its parallel devices and so errs on the safe side
        if "m" in params:
            params["m"] = str(multiplier(params["m"], context, line))
        params["delvtrand"] = f"{self.draws(f'{path}/{words[0]}'):.6g}"
        tail = " ".join(f"{key}={value}" for key, value in params.items())
        return [" ".join([words[0]] + plain + [tail])]


def transform(text, blocks, draws, folder=Path(".")):
    """Deck text with every block instance on its own copy of the cells below it.

    blocks maps a pattern for a top-level instance name to its role. Included files that
    define subcircuits are read in and replaced by the copies; other includes, such as the
    corner header, stay as they are.
    """
    patterns = []
    for pattern, role in blocks.items():
        if role not in ROLES:
            raise NetlistError(f"unknown block {role!r}, expected one of {', '.join(ROLES)}")
        patterns.append((re.compile(pattern, re.IGNORECASE), role))

    raw = text.splitlines()
    if not raw:
        raise NetlistError("empty deck")
    title, lines = raw[0], logical_lines("\n".join(raw[1:]))

    cells = {}
    top = []
    for line in lines:
        match = INCLUDE.match(line)
        if match:
            path = Path(match.group(1))
            path = path if path.is_absolute() else folder / path
            if not path.is_file():
                raise NetlistError(f"included file {path} missing")
            found, outside = read_cells(logical_lines(path.read_text(errors="replace")), path)
            if found:
                if any(not entry.lower().startswith((".param", ".option")) for entry in outside):
                    raise NetlistError(f"{path} holds elements outside its subcircuits")
                twice = set(found) & set(cells)
                if twice:
                    raise NetlistError(f"{sorted(twice)} defined twice in the included files")
                cells.update(found)
                if LIBRARY not in top:
                    top.append(LIBRARY)
                top += outside
                continue
        top.append(line)
    found, top = read_cells(top, "deck")
    cells.update(found)
    if LIBRARY not in top:
        raise NetlistError("the deck includes no file of subcircuits")

    uniquifier = Uniquifier(cells, draws)
    out = []
    control = False
    for line in top:
        lower = line.lower()
        if control or lower.startswith(".control"):
            control = not lower.startswith(".endc")
            out.append(line)
            continue
        kind = lower[0]
        if kind == "x":
            name = line.split()[0]
            role = next((role for pattern, role in patterns if pattern.fullmatch(name)), None)
            if role is None:
                raise NetlistError(f"instance {name} matches no block")
            out += uniquifier.instance(line, role, {}, top=True)
        elif kind in "mn":
            raise NetlistError(f"transistor {line.split()[0]} outside every block")
        else:
            out.append(line)
    out[out.index(LIBRARY)] = "\n".join(uniquifier.written[name] for name in uniquifier.order)
    return "\n".join([title] + out) + "\n"


def prepare(path, blocks, draws):
    """Rewrite a deck in place with the draws, for the benches' prepare hooks."""
    path = Path(path)
    path.write_text(transform(path.read_text(), blocks, draws, path.parent))
