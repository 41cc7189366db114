"""Running one ngspice deck the way shtick.characterise.bench does: the kit's .spiceinit
copied beside the deck (never committed) with one thread per ngspice, PDK set, corners from
shtick.characterise.corners. Results come back as `echo "KEY value ..."` lines in
results.txt (6 significant digits, the same on every run)."""
import math
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from shtick import cores
from shtick.characterise import corners as C


def header(corner, includes, title):
    return [f"* shtick fcr: {title} at {corner.library}",
            f".lib {C.MODEL_LIB} {corner.section}",
            f".temp {corner.temp}"] + [f".include {Path(p).resolve()}" for p in includes]


def echo(key, names):
    """ngspice control line echoing measured vectors `names` tagged with `key`."""
    return f'echo "{key} ' + " ".join(f"$&{n}" for n in names) + '" >> results.txt'


def run(deck, work):
    """Run `deck` (full text) in directory `work`; returns {key: [floats]}."""
    work, env = C.ngspice_dir(work)
    (work / "deck.sp").write_text(deck)
    res = work / "results.txt"
    res.unlink(missing_ok=True)
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, env=env,
                       capture_output=True, text=True)
    (work / "ngspice.log").write_text(p.stdout + p.stderr)
    text = res.read_text() if res.exists() else ""
    if p.returncode != 0 or not text:
        raise RuntimeError(f"ngspice failed in {work}:\n{p.stdout[-3000:]}{p.stderr[-2000:]}")
    out = {}
    for line in text.splitlines():
        f = line.replace('"', ' ').split()
        try:
            vals = [float(x) for x in f[1:]]
        except ValueError:
            raise RuntimeError(f"measurement failed in {work}: {line}") from None
        if not all(math.isfinite(v) for v in vals):
            raise RuntimeError(f"measurement not finite in {work}: {line}")
        out[f[0]] = vals
    return out


def run_many(jobs, workers=None):
    """jobs: {name: (deck, work)} -> {name: results}, one ngspice per core."""
    workers = workers or cores.jobs()
    with ThreadPoolExecutor(workers) as ex:
        futs = {k: ex.submit(run, d, w) for k, (d, w) in jobs.items()}
        return {k: f.result() for k, f in futs.items()}
