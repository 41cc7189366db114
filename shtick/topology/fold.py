"""Folding: a series stack whose devices need several fingers becomes parallel copies of
the whole stack.

A device wider than the row's finger (frame.wn_max / frame.wp_max), or written with ng >= 2,
is split into fingers. Alone (an inverter's device) its fingers share both diffusions and
sit side by side. Inside a series stack they would not: a trail through the fingers visits
every internal node of the stack once per finger, so each internal node and each gate of
the stack becomes a net running the length of the stack. So a stack (devices of one kind
joined by internal nodes: nets that are no pin, no gate, no dynamic node and that touch
only this stack's diffusions) whose devices need F fingers is laid out as F copies of the
whole stack, each device 1/F of its width (one finger each); copy k's internal nodes are
its own (NET_F<k>), so every internal node stays inside its copy.

The layout then holds F stacks in parallel whose internal nodes are not joined: the "split
gates" form. The kit's LVS compares the layout with this folded schematic exactly
(`folded_cdl`), and `split_gate_difference` proves the folded schematic equals the
designer's: merging each internal node's copies and combining parallel devices (summing W)
gives back the designer's devices. Together: layout = folded = designer's netlist.
"""
import dataclasses
from collections import Counter

from shtick.errors import ShtickError
from shtick.netlist.model import Subckt

MAX_COPIES = 64     # as the finger split (shtick.topology.euler.fingers): a count, not a rule


def finger_count(d, frame):
    """Fingers a device needs alone: at least its ng, each at most the row's finger width,
    each on the manufacturing grid (the same rule as shtick.topology.euler.fingers)."""
    w = round(d.w * 1000)
    wmax = frame.wn_max if d.kind == "n" else frame.wp_max
    nf = d.ng
    while w % (nf * frame.grid) or w // nf > wmax:
        nf += 1
        if nf > MAX_COPIES:
            return None     # euler.fingers names the device and the rule
    return nf * d.m


def internal_nets(cell):
    """Nets that can be split between copies: used only as a diffusion of devices of one
    kind, not a pin, not a gate, not a dynamic node."""
    gates = {d.gate for d in cell.devices}
    kinds = {}
    for d in cell.devices:
        for n in (d.drain, d.source):
            kinds.setdefault(n, set()).add(d.kind)
    pins = set(cell.pins) | {"VDD", "VSS"}
    return {n for n, k in kinds.items()
            if len(k) == 1 and n not in pins and n not in gates and n not in cell.dynamic}


def stacks(cell):
    """Groups of devices joined through internal nets, in netlist order."""
    inner = internal_nets(cell)
    parent = list(range(len(cell.devices)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i
    holder = {}
    for i, d in enumerate(cell.devices):
        for n in (d.drain, d.source):
            if n in inner:
                if n in holder:
                    parent[root(i)] = root(holder[n])
                else:
                    holder[n] = i
    groups = {}
    for i in range(len(cell.devices)):
        groups.setdefault(root(i), []).append(i)
    return sorted(groups.values())


def _split(total, copies, grid):
    """total nm into `copies` widths on the grid, as equal as the grid allows."""
    base = total // copies // grid * grid
    extra = (total - base * copies) // grid
    return [base + (grid if k < extra else 0) for k in range(copies)]


def fold(cell, frame):
    """The cell with every stack that needs fingers folded into parallel copies of itself
    (a new Subckt; the cell itself is returned when nothing folds)."""
    if not cell.devices:
        return cell
    inner = internal_nets(cell)
    names = {d.name for d in cell.devices}
    nets = {n for d in cell.devices for n in (d.drain, d.gate, d.source, d.bulk)} | set(cell.pins)
    out, folded = [None] * len(cell.devices), False
    copy_net = {}       # (internal net, copy) -> its name in that copy
    for group in stacks(cell):
        devs = [cell.devices[i] for i in group]
        counts = [finger_count(d, frame) for d in devs]
        if len(devs) < 2 or None in counts or max(counts) < 2:
            for i in group:
                out[i] = [cell.devices[i]]
            continue
        copies = _copies(devs, max(counts), frame)
        if copies is None:
            for i in group:
                out[i] = [cell.devices[i]]
            continue
        folded = True
        for i, d in zip(group, devs):
            widths = _split(round(d.w * 1000) * d.m, copies, frame.grid)
            out[i] = []
            for k, w in enumerate(widths):
                name = _fresh(f"{d.name}_F{k}", names)
                rename = {}
                for n in (d.drain, d.source):
                    if n in inner:
                        if (n, k) not in copy_net:
                            copy_net[n, k] = _fresh(f"{n}_F{k}", nets)
                        rename[n] = copy_net[n, k]
                out[i].append(dataclasses.replace(
                    d, name=name, w=w / 1000, m=1, ng=1,
                    drain=rename.get(d.drain, d.drain), source=rename.get(d.source, d.source)))
    if not folded:
        return cell
    devices = [x for group in out for x in group]
    f = Subckt(cell.name, list(cell.pins), dict(cell.directions), devices, list(cell.dynamic),
               cell.line, cell.path, "")
    f.text = folded_cdl(f, cell)
    return f


def _fresh(name, taken):
    """A name not among `taken` (then taken)."""
    new = name
    while new in taken:
        new += "_"
    taken.add(new)
    return new


def _copies(devs, need, frame):
    """Fewest copies >= need in which every device's share is at most the row's finger and
    at least Act.a; None if no count up to MAX_COPIES does."""
    for copies in range(need, MAX_COPIES + 1):
        ok = True
        for d in devs:
            wmax = frame.wn_max if d.kind == "n" else frame.wp_max
            ws = _split(round(d.w * 1000) * d.m, copies, frame.grid)
            if max(ws) > wmax or min(ws) < frame.r["Act_a"]:
                ok = False
                break
        if ok:
            return copies
    return None


def _num(um):
    return f"{um:.6g}u"


def folded_cdl(folded, cell, name=None):
    """CDL of the folded cell: the designer's .SUBCKT line and comment cards, the folded
    devices (each line as the designer wrote its device, with the copy's width)."""
    lines = cell.text.splitlines() if cell.text else [".SUBCKT " + cell.name + " " + " ".join(cell.pins)]
    head = lines[0].split()
    if name:
        head[1] = name
    body = [l for l in lines[1:] if l.lstrip().startswith("*")]
    devs = [f"{d.name} {d.drain} {d.gate} {d.source} {d.bulk} {d.model} m={d.m} w={_num(d.w)} "
            f"l={_num(d.l)} ng={d.ng}" for d in folded.devices]
    return "\n".join([" ".join(head)] + body + devs + [".ENDS"]) + "\n"


def _base(name, known):
    """The designer's name behind a copy's name (NAME_F<k>, with '_' added against a clash)."""
    base = name
    while base not in known and "_F" in base:
        base = base.rsplit("_F", 1)[0]
    return base if base in known else name


def split_gate_difference(folded, cell):
    """What differs between the designer's cell and the folded one once each internal
    node's copies are merged and parallel devices combined (W summed): [] when equal.
    Each copy of an internal node must also join copies of the same devices as the node
    itself (a copy left dangling, or wired to another stack, is a difference)."""
    inner = internal_nets(cell)
    names = {d.name for d in cell.devices}
    back = {n: _base(n, inner) for d in folded.devices for n in (d.drain, d.source)}
    touch = {}
    for d in cell.devices:
        for n in {d.drain, d.source} & inner:
            touch.setdefault(n, Counter())[d.name] += 1
    seen = {}
    for d in folded.devices:
        for n in {d.drain, d.source}:
            if back[n] in inner:
                seen.setdefault(n, Counter())[_base(d.name, names)] += 1

    def combined(devices, rename):
        acc = Counter()
        for d in devices:
            a, b = sorted((rename.get(d.drain, d.drain), rename.get(d.source, d.source)))
            acc[(d.kind, d.model, d.gate, a, b, d.bulk, round(d.l * 1000))] += round(d.w * 1000) * d.m
        return acc
    want, got = combined(cell.devices, {}), combined(folded.devices, back)
    diff = [f"copy {n} of internal node {back[n]} joins {sorted(c.elements())}, the node "
            f"joins {sorted(touch[back[n]].elements())}"
            for n, c in sorted(seen.items()) if c != touch[back[n]]]
    for key in sorted(set(want) | set(got), key=str):
        if want.get(key) != got.get(key):
            diff.append(f"{key[1]} gate {key[2]} between {key[3]} and {key[4]}: "
                        f"W {want.get(key, 0) / 1000}u in the netlist, {got.get(key, 0) / 1000}u folded")
    return diff


def check_fold(folded, cell):
    """Refuse a folded cell that is not the designer's (an internal fault, never input)."""
    diff = split_gate_difference(folded, cell)
    if diff:
        raise ShtickError("folded stacks differ from the netlist: " + "; ".join(diff),
                          cell=cell.name, line=cell.line, path=cell.path, rule="split-gate reduction")
