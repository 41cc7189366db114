"""Diffusion-sharing chains: Euler trails through each row's transistor graph.

A row (all NMOS, or all PMOS) is a multigraph whose vertices are nets and whose edges are
transistor fingers (source-drain). A trail through it is a strip of Activ in which
neighbouring fingers share a diffusion. The fewest trails cover the graph when a dummy
vertex is joined to every odd vertex and an Euler circuit is cut at the dummy.
"""
import math
from dataclasses import dataclass

import networkx as nx

from shtick.errors import ShtickError

DUMMY = "\0dummy"


@dataclass(frozen=True)
class Finger:
    device: str     # CDL device name
    index: int      # finger number within the device
    kind: str       # 'n' or 'p'
    gate: str
    a: str          # one diffusion net (the CDL drain)
    b: str          # the other (the CDL source)
    w: int          # finger width, nm


@dataclass(frozen=True)
class Placed:
    finger: Finger
    left: str       # net on the left diffusion
    right: str      # net on the right diffusion


def fingers(cell, frame):
    """Split each device into fingers that fit the row (nm), on the manufacturing grid."""
    out = []
    for d in cell.devices:
        w_total = round(d.w * 1000)
        wmax = frame.wn_max if d.kind == "n" else frame.wp_max
        nf = d.ng
        while w_total % (nf * frame.grid) or w_total // nf > wmax:
            nf += 1
            if nf > 64:
                raise ShtickError(f"{d.name}: w={d.w}u cannot be split into fingers of at most "
                                  f"{wmax / 1000}u on the {frame.grid / 1000}u grid",
                                  cell=cell.name, line=d.line, path=cell.path)
        if w_total // nf < frame.r["Act_a"]:
            raise ShtickError(f"{d.name}: finger width {w_total / nf / 1000}u is below Act.a",
                              cell=cell.name, line=d.line, path=cell.path, rule="Act.a")
        for m in range(d.m):
            for i in range(nf):
                out.append(Finger(d.name, m * nf + i, d.kind, d.gate, d.drain, d.source,
                                  w_total // nf))
    return out


def row_graph(fs):
    g = nx.MultiGraph()
    for f in fs:
        g.add_edge(f.a, f.b, key=(f.device, f.index), finger=f)
    return g


def trails(fs, start_order=None):
    """Cover the fingers with the fewest trails; start_order varies the circuit's start."""
    g = row_graph(fs)
    chains = []
    for comp in sorted(nx.connected_components(g), key=lambda c: sorted(c)):
        h = g.subgraph(comp).copy()
        odd = sorted(v for v in h if h.degree(v) % 2)
        for v in odd:
            h.add_edge(DUMMY, v, key=("dummy", v))
        nodes = sorted(v for v in h if v != DUMMY)
        if odd:
            source = DUMMY
        else:
            source = nodes[(start_order or 0) % len(nodes)]
        circuit = list(nx.eulerian_circuit(h, source=source, keys=True))
        cur = []
        for u, v, k in circuit:
            if DUMMY in (u, v):
                if cur:
                    chains.append(cur)
                cur = []
                continue
            f = h.edges[u, v, k]["finger"]
            cur.append(Placed(f, u, v))
        if cur:
            chains.append(cur)
    return chains


def candidate_rows(fs, limit=6):
    """Several trail covers of one row, varying the start and orientation."""
    seen, out = set(), []
    if not fs:
        return [[]]
    for s in range(limit):
        base = trails(fs, s)
        for variant in (base, [list(reversed([Placed(p.finger, p.right, p.left) for p in c]))
                               for c in base]):
            key = tuple((p.finger.device, p.finger.index, p.left) for c in variant for p in c)
            if key not in seen:
                seen.add(key)
                out.append(variant)
    return out
