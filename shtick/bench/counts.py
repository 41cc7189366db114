"""The work of every ngspice process a characterisation runs, counted from its deck.

shtick.characterise.bench.Bench.run (every characterisation bench of the library: static,
domino, flip-flop, toggle and state-machine benches) hands each deck it ran, with ngspice's
results, to ngspice_run(). The record goes to every open `recording()` of this process
and, when $SHTICK_NGSPICE_RECORD names a file, as one JSON line to that file (so the
workers of a process pool are counted too). Nothing is kept when neither is asked for.

The counts come from the deck's .control script, which is exactly what ngspice executes:
a `repeat N` loop runs its body N times, so a transient inside it counts N times. A loop
whose count is not written in the deck (`while`, `dowhile`) cannot be counted: it is
reported as an unbounded loop. An analysis inside an `if` branch is counted as if it ran
(an upper bound) and reported as conditional. shtick's decks have neither (bounds.check).

A bisection inside ngspice (the domino, flip-flop and toggle constraints and pulse widths)
is a `repeat N` loop followed by an echo of its tag, final bracket and its counts of
passing and failing trials ($&okg_k $&okf_k). Each is reported with N (its steps, fixed
before it runs) and the trials ngspice reports (passes + fails): both must agree, and a
bisection that never passed or never failed did not converge on a boundary.
"""
import json
import math
import os
import re
from contextlib import contextmanager

_SINKS = []                         # (list, keep the deck text) of the open recordings
RECORD_ENV = "SHTICK_NGSPICE_RECORD"
ANALYSES = ("tran", "op", "ac", "dc", "noise", "tf", "pz", "sens", "disto", "pss")


_SCALE = (("meg", 1e6), ("mil", 25.4e-6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9),
          ("u", 1e-6), ("m", 1e-3), ("k", 1e3), ("g", 1e9), ("t", 1e12))


def spice_number(word):
    """A SPICE number ('2e-9', '2n', '1.5meg', '3ns')."""
    w = word.lower()
    m = re.match(r"[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?", w)
    if not m:
        raise ValueError(f"not a SPICE number: {word!r}")
    rest = w[m.end():]
    scale = next((v for k, v in _SCALE if rest.startswith(k)), 1.0)
    return float(m.group(0)) * scale


def split_deck(deck):
    """(lines before .control, lines of the control script between `set noaskquit` and
    `quit`) of a Bench deck."""
    lines = deck.splitlines()
    c = lines.index(".control")
    e = lines.index(".endc")
    body = lines[c + 1:e]
    if body and body[0].strip() == "set noaskquit":
        body = body[1:]
    if body and body[-1].strip() == "quit":
        body = body[:-1]
    return lines[:c], body


def deck_work(deck):
    """{transients, ops, acs, other_analyses, sim_time_s, unbounded_loops,
    conditional_analyses, bisections [{tag, steps}]} of one deck, loops expanded."""
    _head, body = split_deck(deck)
    stack = []                       # (keyword, count) of the open blocks
    out = {"transients": 0, "ops": 0, "acs": 0, "other_analyses": 0, "sim_time_s": 0.0,
           "unbounded_loops": 0, "conditional_analyses": 0, "bisections": []}
    last_repeat = None
    for raw in body:
        f = raw.split()
        if not f:
            continue
        w = f[0].lower()
        mult = math.prod(n for _, n in stack)
        if w in ANALYSES and any(kind == "if" for kind, _ in stack):
            out["conditional_analyses"] += 1
        if w == "repeat":
            stack.append((w, int(f[1])))
        elif w in ("while", "dowhile"):
            out["unbounded_loops"] += 1
            stack.append((w, 1))
        elif w in ("if", "foreach"):
            stack.append((w, 1 if w == "if" else len(f) - 2))
        elif w == "end":
            kind, n = stack.pop()
            if kind == "repeat":
                last_repeat = n
        elif w == "tran":
            out["transients"] += mult
            out["sim_time_s"] += mult * spice_number(f[2])
        elif w == "op":
            out["ops"] += mult
        elif w == "ac":
            out["acs"] += mult
        elif w in ANALYSES:
            out["other_analyses"] += mult
        elif w == "echo" and "$&okg_" in raw:
            tag = raw.split('"', 1)[1].split("$&", 1)[0].strip()
            out["bisections"].append({"tag": tag, "steps": last_repeat})
    if stack:
        raise ValueError(f"unclosed control blocks {stack}")
    out["sim_time_s"] = float(f"{out['sim_time_s']:.6g}")
    return out


def bisection_results(bisections, results_text):
    """Each bisection {tag, steps} with the trials ngspice reports for it: passes (okg),
    fails (okf), trials = passes + fails, converged = both seen."""
    lines = [l.split() for l in results_text.splitlines() if l.strip()]
    out = []
    for b in bisections:
        tag = b["tag"].split()
        row = next((l for l in lines if l[:len(tag)] == tag), None)
        r = dict(b)
        if row is None:
            r.update(passes=None, fails=None, trials=None, converged=False)
        else:
            g, f = int(float(row[-2])), int(float(row[-1]))
            r.update(passes=g, fails=f, trials=g + f, converged=g > 0 and f > 0)
        out.append(r)
    return out


def ngspice_run(bench, deck, results_text, work=None):
    """Record the work of one ngspice process (called by Bench.run after a good run, in
    its scratch folder `work`)."""
    try:
        w = deck_work(deck)
        w["bisections"] = bisection_results(w["bisections"], results_text)
    except (ValueError, IndexError) as e:      # counting never stops a characterisation
        w = dict(deck_work("* uncountable\n.control\n.endc\n"), uncountable=str(e))
    rec = {"cell": bench.cell.name, "corner": bench.corner.name,
           "bench": type(bench).__name__,
           "results": sum(1 for l in results_text.splitlines() if l.strip()), **w}
    path = os.environ.get(RECORD_ENV)
    if path:
        with open(path, "a") as fh:
            fh.write(json.dumps(rec, sort_keys=True) + "\n")
    kept = None
    if any(decks for _, decks in _SINKS):
        # what re-runs this process elsewhere: the deck, the files it includes, its results
        head, _ = split_deck(deck)
        names = [l.split(None, 1)[1].strip() for l in head if l.lower().startswith(".include")]
        kept = {"deck": deck, "results_text": results_text,
                "files": {n: (os.path.join(work, n) if work else n) for n in names}}
        kept["files"] = {n: open(p).read() for n, p in kept["files"].items()}
    for runs, decks in _SINKS:
        runs.append(dict(rec, **kept) if decks else dict(rec))
    return rec


@contextmanager
def recording(decks=False):
    """Collect the records of the ngspice runs inside the block (with each deck's text, the
    files it includes and its results when `decks`): `with recording() as runs: ...`."""
    sink = ([], decks)
    _SINKS.append(sink)
    try:
        yield sink[0]
    finally:
        _SINKS.remove(sink)


def per_cell(runs):
    """{(cell, corner): totals over its ngspice processes}: processes, transients, ops,
    acs, sim_time_s, bisections, the most trials of one bisection, how often each
    bisection tag ran (tag_runs), those that did not converge (not_converged: [tag, passes,
    fails]) and those whose reported trials differ from their steps."""
    out = {}
    for r in runs:
        t = out.setdefault((r["cell"], r["corner"]), {
            "processes": 0, "transients": 0, "ops": 0, "acs": 0, "sim_time_s": 0.0,
            "unbounded_loops": 0, "conditional_analyses": 0, "bisections": 0,
            "max_trials": 0, "tag_runs": {}, "uncountable": [],
            "not_converged": [], "trials_not_steps": []})
        t["processes"] += 1
        if r.get("uncountable"):
            t["uncountable"].append(r["uncountable"])
        for k in ("transients", "ops", "acs", "unbounded_loops", "conditional_analyses"):
            t[k] += r[k]
        t["sim_time_s"] = float(f"{t['sim_time_s'] + r['sim_time_s']:.6g}")
        for b in r["bisections"]:
            t["bisections"] += 1
            t["max_trials"] = max(t["max_trials"], b["trials"] or 0)
            t["tag_runs"][b["tag"]] = t["tag_runs"].get(b["tag"], 0) + 1
            if not b["converged"]:
                t["not_converged"].append([b["tag"], b["passes"], b["fails"]])
            if b["trials"] != b["steps"]:
                t["trials_not_steps"].append(b["tag"])
    return out
