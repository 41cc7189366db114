"""Read a kit-style CDL file into Subckt/Device records (lengths in micrometres).

The reader is strict on purpose: every problem that would later surface as a wrong
layout or an LVS mismatch is reported here, with file, line and cell. Pure function,
nothing is written.
"""
import os
import re
from pathlib import Path

from shtick.errors import ShtickError
from shtick.netlist.model import NMOS_MODELS, PMOS_MODELS, Device, Subckt

# The finger width grid (w/ng) is the kit's manufacturing grid, which the build reads from
# the tech LEF and passes in; without it (grid=None) the grid check is skipped.
GRID_UM = None

DIRECTIONS = "IOBPG"
# SPICE scale suffixes -> factor to micrometres (plain numbers are metres).
_SCALE = {"": 1e6, "f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3, "k": 1e9}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]?)$", re.I)
_ELEMENT = {"r": "resistor", "c": "capacitor", "d": "diode", "l": "inductor",
            "q": "bipolar transistor", "v": "voltage source", "i": "current source"}


def parse_cdl(path, min_l=None, grid=GRID_UM):
    """One CDL file, or a library list (*.list: one CDL path per line, relative to the
    list, '#' comments) whose files are read in order as one library. A file that cannot
    be read, is not text, or holds no cell is bad input like any other (ShtickError naming
    the file, and the line where there is one): never an empty library."""
    if str(path).endswith(".list"):
        return _parse_list(path, min_l, grid)
    cells = parse_cdl_text(read_text(path), path=str(path), min_l=min_l, grid=grid)
    if not cells:
        raise ShtickError("holds no .SUBCKT: a netlist names at least one cell", path=path)
    return cells


def read_text(path):
    """The text of a netlist or list file: UTF-8, no NUL byte (a binary file is refused with
    the line of its first bad byte)."""
    try:
        data = Path(path).read_bytes()
    except FileNotFoundError:
        raise ShtickError("no such file", path=path) from None
    except IsADirectoryError:
        raise ShtickError("is a folder, not a netlist file", path=path) from None
    except OSError as e:
        raise ShtickError(f"cannot be read ({e.strerror})", path=path) from None

    def line_of(offset):
        return data.count(b"\n", 0, offset) + 1

    if b"\0" in data:
        at = data.index(b"\0")
        raise ShtickError(f"not a text file (a NUL byte at offset {at})", path=path,
                          line=line_of(at))
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as e:
        raise ShtickError(f"not UTF-8 text (byte 0x{data[e.start]:02x} at offset {e.start})",
                          path=path, line=line_of(e.start)) from None


def _parse_list(path, min_l, grid):
    base = os.path.dirname(str(path))
    cells, seen = [], {}
    lines = read_text(path).splitlines()
    for n, line in enumerate(lines, 1):
        entry = line.split("#", 1)[0].strip()
        if not entry:
            continue
        entry_path = os.path.join(base, entry)
        if not os.path.isfile(entry_path):
            raise ShtickError(f"names {entry}, which is not a file", path=path, line=n)
        for c in parse_cdl(entry_path, min_l, grid):
            if c.name in seen:
                raise ShtickError(f"cell {c.name} is defined twice (also in {seen[c.name]})",
                                  cell=c.name, line=c.line, path=c.path)
            seen[c.name] = c.path
            cells.append(c)
    if not cells:
        raise ShtickError("names no netlist file: a library list names at least one", path=path)
    return cells


def parse_cdl_text(text, path="<text>", min_l=None, grid=GRID_UM):
    return _Reader(path, min_l, grid).read(text)


def _to_um(value, what, err):
    m = _NUMBER.match(value)
    if not m or m.group(2).lower() not in _SCALE:
        raise err(f"bad number {what}={value!r}")
    return round(float(m.group(1)) * _SCALE[m.group(2).lower()], 6)


def _positive_int(value, what, err):
    m = _NUMBER.match(value)
    n = float(m.group(1)) if m and not m.group(2) else None
    if n is None or n != int(n) or n < 1:
        raise err(f"{what}={value!r} is not a positive integer")
    return int(n)


class _Reader:
    def __init__(self, path, min_l, grid=GRID_UM):
        self.path = path
        self.min_l = min_l
        self.grid = grid
        self.cells = []
        self.cell = None          # Subckt being read, None outside .SUBCKT/.ENDS
        self.raw = []             # its verbatim lines
        self.dynamic_lines = {}   # *.DYNAMIC net -> line, for error messages

    def error(self, problem, line, cell=None):
        name = cell if cell is not None else (self.cell.name if self.cell else None)
        return ShtickError(problem, cell=name, line=line, path=self.path)

    def read(self, text):
        for lineno, fields in self._logical_lines(text):
            self._statement(lineno, fields)
        if self.cell is not None:
            raise self.error("missing .ENDS at end of file", self.cell.line)
        return self.cells

    def _logical_lines(self, text):
        """Yield (first line number, fields), joining '+' continuations and
        keeping the verbatim text of the current subckt."""
        pending = None
        for lineno, raw in enumerate(text.splitlines(), 1):
            stripped = raw.strip()
            if self.cell is not None or stripped.lower().startswith(".subckt"):
                self.raw.append(raw)
            if stripped.startswith("+"):
                if pending is None:
                    raise self.error("continuation line '+' with nothing to continue", lineno)
                pending[1].extend(stripped[1:].split())
                continue
            if pending is not None:
                yield pending
                pending = None
            if not stripped:
                continue
            if stripped.startswith("*") and not stripped.upper().startswith(("*.PININFO", "*.DYNAMIC")):
                continue  # plain comment; a '+' after it would continue nothing useful
            pending = (lineno, stripped.split())
            # .SUBCKT/.ENDS change which lines belong to a cell; handle them now so
            # the verbatim text stays in step with the lines read.
            if pending[1][0].lower() in (".ends", ".subckt"):
                if pending[1][0].lower() == ".subckt":
                    self.raw = [raw]
                yield pending
                pending = None
        if pending is not None:
            yield pending

    def _statement(self, lineno, fields):
        key = fields[0].lower()
        if key == ".subckt":
            self._subckt(lineno, fields)
        elif key == ".ends":
            self._ends(lineno, fields)
        elif key == "*.pininfo":
            self._pininfo(lineno, fields)
        elif key == "*.dynamic":
            if self.cell is None:
                raise self.error("*.DYNAMIC outside a .SUBCKT", lineno)
            for net in fields[1:]:
                self.cell.dynamic.append(net)
                self.dynamic_lines.setdefault(net, lineno)
        elif key in (".end", ".global"):
            pass  # file-level statements with no effect on cells
        elif key.startswith("."):
            raise self.error(f"unsupported statement {fields[0]}", lineno)
        elif self.cell is None:
            raise self.error(f"device {fields[0]} outside a .SUBCKT", lineno)
        else:
            self._device(lineno, fields)

    def _subckt(self, lineno, fields):
        if self.cell is not None:
            raise self.error(f"nested .SUBCKT (missing .ENDS before line {lineno})", lineno)
        if len(fields) < 2:
            raise self.error("malformed .SUBCKT line: no cell name", lineno)
        name, pins = fields[1], fields[2:]
        if any(c.name == name for c in self.cells):
            raise self.error(f"duplicate subckt name {name}", lineno, cell=name)
        for i, p in enumerate(pins):
            if p in pins[:i]:
                raise self.error(f"duplicate pin {p} in .SUBCKT header", lineno, cell=name)
        self.cell = Subckt(name=name, pins=pins, line=lineno, path=self.path)
        self.dynamic_lines = {}

    def _ends(self, lineno, fields):
        if self.cell is None:
            raise self.error(".ENDS without .SUBCKT", lineno)
        if len(fields) > 1 and fields[1] != self.cell.name:
            raise self.error(f".ENDS {fields[1]} closes .SUBCKT {self.cell.name}", lineno)
        self.cell.text = "\n".join(self.raw) + "\n"
        self._check_cell(self.cell)
        self.cells.append(self.cell)
        self.cell, self.raw = None, []

    def _pininfo(self, lineno, fields):
        if self.cell is None:
            raise self.error("*.PININFO outside a .SUBCKT", lineno)
        for item in fields[1:]:
            pin, sep, d = item.rpartition(":")
            if not sep or not pin:
                raise self.error(f"malformed PININFO entry {item!r} (expected pin:dir)", lineno)
            if pin not in self.cell.pins:
                raise self.error(f"PININFO names pin {pin} which is not in the .SUBCKT header", lineno)
            if len(d) != 1 or d.upper() not in DIRECTIONS:
                raise self.error(f"bad PININFO direction {d!r} for pin {pin} (expected one of I O B P G)", lineno)
            self.cell.directions[pin] = d.upper()

    def _device(self, lineno, fields):
        err = lambda problem: self.error(problem, lineno)
        name = fields[0]
        positional = [f for f in fields[1:] if "=" not in f]
        params = [f for f in fields[1:] if "=" in f]
        kind = name[0].lower()
        if kind not in "mx":
            model = positional[-1] if len(positional) > 2 else _ELEMENT.get(kind, name[0])
            raise err(f"unknown device model {model} ({name}): only {NMOS_MODELS + PMOS_MODELS} are allowed")
        # Params must follow the model: D G S B model params.
        if len(positional) < 5 or fields[1:6] != positional[:5]:
            raise err(f"malformed device line {name}: expected name D G S B model params")
        if len(positional) > 5:
            raise err(f"malformed device line {name}: {positional[5]!r} is not a param (missing '=')")
        d, g, s, b, model = positional
        if model not in NMOS_MODELS + PMOS_MODELS:
            raise err(f"unknown device model {model} ({name})")
        if any(dev.name.lower() == name.lower() for dev in self.cell.devices):
            raise err(f"duplicate device name {name}")
        values = {}
        for p in params:
            key, _, value = p.partition("=")
            if not key or not value:
                raise err(f"malformed param {p!r} on {name}")
            values[key.lower()] = value
        if "w" not in values:
            raise err(f"w missing on {name}")
        if "l" not in values:
            raise err(f"l missing on {name}: the model default is below the kit minimum length")
        w = _to_um(values["w"], "w", err)
        l = _to_um(values["l"], "l", err)
        m = _positive_int(values.get("m", "1"), "m", err)
        ng = _positive_int(values.get("ng", "1"), "ng", err)
        if w <= 0:
            raise err(f"w={values['w']} of {name} must be > 0")
        if l <= 0:
            raise err(f"l={values['l']} of {name} must be > 0")
        dev = Device(name, d, g, s, b, model, w, l, m, ng, lineno)
        if self.min_l is not None and dev.l < self.min_l[dev.kind] - 1e-9:
            rule = "Gat.a3" if dev.kind == "n" else "Gat.a4"
            raise err(f"l={dev.l}u of {name} is below the kit minimum {self.min_l[dev.kind]}u "
                      f"for {model} (rule {rule})")
        steps = w / ng / self.grid if self.grid else 0
        if abs(steps - round(steps)) > 1e-6:
            raise err(f"ng={ng} does not divide w={w}u of {name} onto the {self.grid}u grid")
        self.cell.devices.append(dev)

    def _check_cell(self, cell):
        """Connectivity checks, once the whole cell is known."""
        err = lambda problem, line: self.error(problem, line, cell=cell.name)
        used = {n for dev in cell.devices for n in (dev.drain, dev.gate, dev.source, dev.bulk)}
        channel = {n for dev in cell.devices for n in (dev.drain, dev.source)}
        for dev in cell.devices:
            if dev.gate not in cell.pins and dev.gate not in channel:
                raise err(f"floating gate: net {dev.gate} on {dev.name} is driven by nothing "
                          "(not a pin, not a drain/source)", dev.line)
            ground = dev.kind == "n"
            want, alias = ("G", "VSS") if ground else ("P", "VDD")
            if cell.directions.get(dev.bulk) != want and dev.bulk.upper() != alias:
                raise err(f"bulk of {dev.name} is {dev.bulk}, expected the "
                          f"{'ground' if ground else 'power'} pin", dev.line)
        if cell.devices:  # fill cells have no devices and their pins connect to nothing
            for pin in cell.pins:
                # a row cell carries both rails even when no device uses one (e.g. an
                # all-NMOS switch), so only signal pins must be used
                if pin not in used and cell.directions.get(pin) not in ("P", "G"):
                    raise err(f"header pin {pin} is not used by any device", cell.line)
        for net in cell.dynamic:
            if net not in used:
                raise err(f"*.DYNAMIC net {net} is not used by any device",
                          self.dynamic_lines[net])
