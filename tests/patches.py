"""A deliberate test bug kept as a patch (tests/fixtures/*/ *.patch) applied to a copy of the
files it touches, never to the project (not a test file).

A patch against a regenerated file (a Liberty) stops applying as soon as the numbers under it
are regenerated, while the fault it plants (a table scaled) is still meant. Such a patch is
re-based: each hunk whose removed and added lines differ only in their numbers, all by one
factor, is applied where its lines stand in the current file (the lines' words equal, the
numbers masked; the place nearest the line the hunk names), scaling the current numbers that
the hunk scales by that factor and keeping those it keeps. The digits of a JSON object's key
("01": in a datasheet) are words, not numbers. Anything else must apply as written."""
import re
import shutil
import subprocess

NUMBER = re.compile(r"-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
KEY = re.compile(r'"[^"]*"\s*:')     # a JSON object's key is a word, digits and all ("01":)


def _numbers(line):
    """The NUMBER matches of a line that are not inside a JSON key."""
    keys = [m.span() for m in KEY.finditer(line)]
    return [m for m in NUMBER.finditer(line) if not any(a <= m.start() < b for a, b in keys)]


def _sub_numbers(line, fn):
    """`line` with each of its numbers (_numbers) replaced by fn(match)."""
    out, at = [], 0
    for m in _numbers(line):
        out += [line[at:m.start()], fn(m)]
        at = m.end()
    return "".join(out) + line[at:]


def patched_copy(patch, root, dest, include=None):
    """Copy the files `patch` touches (those matching the glob `include` only, when given)
    from `root` into `dest` and apply the patch there with git apply, re-based (module
    docstring) when the numbers under a hunk were regenerated; returns `dest`."""
    text = patch.read_text()
    files = re.findall(r"^diff --git a/(\S+) b/", text, re.M)
    args = ["git", "apply"]
    if include:
        args.append(f"--include={include}")
        files = [f for f in files if re.fullmatch(include.replace("*", ".*"), f)]
    for rel in files:
        (dest / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(root / rel, dest / rel)
    p = subprocess.run(args + [str(patch)], cwd=dest, capture_output=True, text=True)
    if p.returncode:
        for rel, hunks in file_hunks(text).items():
            if rel in files:
                path = dest / rel
                path.write_text(rebased(path.read_text(), hunks, patch.name, rel))
    return dest


def file_hunks(text):
    """{file: [(first old line number, [(' ' | '-' | '+', line), ...]) per hunk]} of a
    unified diff."""
    out, rel, hunk = {}, None, None
    for line in text.splitlines():
        m = re.match(r"^diff --git a/(\S+) b/", line)
        if m:
            rel, hunk = m[1], None
            out[rel] = []
        elif rel and line.startswith("@@"):
            hunk = []
            out[rel].append((int(re.match(r"@@ -(\d+)", line)[1]), hunk))
        elif hunk is not None and line[:1] in (" ", "-", "+") \
                and not line.startswith(("--- ", "+++ ")):
            hunk.append((line[0], line[1:]))
    return out


def _masked(line):
    return _sub_numbers(line.strip(), lambda m: "#")


def scale_factors(hunk, where):
    """Per removed line of a hunk, the factor by which its added line scales each of its
    numbers: one factor for the whole hunk, each number scaled by it or kept (factor 1)."""
    old = [l for k, l in hunk if k == "-"]
    new = [l for k, l in hunk if k == "+"]
    per_line, factors = [], set()
    if len(old) != len(new) or not old:
        raise ValueError(f"{where}: a hunk that does not only change numbers")
    for a, b in zip(old, new):
        if _masked(a) != _masked(b):
            raise ValueError(f"{where}: {a.strip()!r} -> {b.strip()!r} changes more than numbers")
        row = []
        for x, y in zip(_numbers(a), _numbers(b)):
            x, y = float(x[0]), float(y[0])
            row.append(1.0 if x == y or x == 0 else round(y / x, 3))
        factors |= {f for f in row if f != 1.0}
        per_line.append(row)
    if len(factors) != 1:
        raise ValueError(f"{where}: numbers scaled by {sorted(factors)}, not one factor")
    return per_line


def rebased(current, hunks, name, rel):
    """`current` with every hunk applied where its lines stand (of several such places, the
    one nearest the line the hunk names), numbers scaled."""
    lines = current.split("\n")
    masked = [_masked(l) for l in lines]
    for n, (first, hunk) in enumerate(hunks):
        where = f"{name} ({rel}, hunk {n + 1})"
        factors = iter(scale_factors(hunk, where))
        old = [_masked(l) for k, l in hunk if k != "+"]
        at = [i for i in range(len(lines) - len(old) + 1) if masked[i:i + len(old)] == old]
        if not at:
            raise ValueError(f"{where}: its lines stand nowhere in the current file")
        i = min(at, key=lambda j: abs(j + 1 - first))
        for k, _l in (x for x in hunk if x[0] != "+"):
            if k == "-":
                row = iter(next(factors))

                def scaled(m, row=row):
                    f = next(row)
                    return m[0] if f == 1.0 else f"{float(m[0]) * f:.6g}"
                lines[i] = _sub_numbers(lines[i], scaled)
            i += 1
    return "\n".join(lines)
