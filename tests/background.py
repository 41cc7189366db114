"""The session's long simulations that read nothing but the verified library build, run beside
the tests (not a test file).

Two of them: the fresh characterisation of the library (tests/test_characterise.py's
`fresh`) and the independent bench of the sequential entries (conftest.py's
`sequential_figures`). Each starts, as a process of its own with $JOBS workers, as soon as the
session's library build is verified (conftest.py's `clean_library`), at the lowest CPU
priority (nice 19): it takes a core only while the tests leave one idle (a kit run starting, a
single-threaded tool, a test's own serial work). The test modules that read them run last in
the session (conftest.py orders them so) and wait for what is left. Their results do not
depend on when they ran or beside what: one thread per ngspice, fixed stimuli, the same
decks.

A job that no collected test reads is not started. A job that was not started when a test asks
for it (its fixture requested without the build fixture first) is started then.
"""
import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NICE = 19

# fixture name -> job name, for the fixtures whose tests run last
READERS = {"fresh": "fresh", "sequential_figures": "sequential"}
WANTED = set()          # job names some collected test reads (conftest.py sets it)
_JOBS = {}              # job name -> (Popen, result path, log path)


def _lowest_priority():
    os.nice(NICE)


def _start(name, argv, out, work):
    log = Path(work) / f"{name}.log"
    with open(log, "w") as f:
        proc = subprocess.Popen(argv, cwd=ROOT, stdout=f, stderr=subprocess.STDOUT,
                                preexec_fn=_lowest_priority)
    _JOBS[name] = (proc, Path(out), log)


def start(name, build_dir, work, jobs):
    """Start job `name` on the verified build `build_dir`, its files in the folder `work`."""
    if name in _JOBS:
        return
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    if name == "fresh":
        from test_characterise import CELLS, FRESH_CELLS, FRESH_CORNERS
        cdl = work / "fresh.cdl"
        cdl.write_text("\n".join(c.text for c in CELLS if c.name in FRESH_CELLS) + "\n")
        out = work / "lib"
        _start(name, [sys.executable, "-m", "shtick.views.liberty", str(build_dir), str(cdl),
                      str(out), "--jobs", str(jobs), "--corners", ",".join(FRESH_CORNERS)],
               out, work)
    elif name == "sequential":
        out = work / "sequential.json"
        _start(name, [sys.executable, str(Path(__file__).resolve()), "sequential",
                      str(build_dir), str(out), str(jobs)], out, work)
    else:
        raise ValueError(f"no background job {name}")


def start_wanted(build_dir, work, jobs):
    for name in sorted(WANTED):
        start(name, build_dir, Path(work) / name, jobs)


def result(name):
    """Wait for job `name`; the path of its result (an error with its log's tail if it
    failed)."""
    proc, out, log = _JOBS[name]
    rc = proc.wait()
    if rc != 0 or not out.exists():
        raise RuntimeError(f"background job {name} ended with {rc}:\n"
                           + log.read_text()[-4000:])
    return out


def stop_all():
    """End every job still running (the session is over)."""
    for proc, _out, _log in _JOBS.values():
        if proc.poll() is None:
            proc.kill()
            proc.wait()


# -- the sequential bench's job ---------------------------------------------------------------
SEQUENTIAL_CORNERS = ("tt", "ss", "ff")


def sequential_bench(build_dir, out, jobs):
    """Write the independent bench's figures of every clocked cell at every corner to `out`
    (JSON: "cell|corner" -> {entry key: [s, resolution s]})."""
    from shtick.characterise import sequential_check as S
    from shtick.netlist.cdl import parse_cdl
    figures = S.measure_all(parse_cdl(ROOT / "cells" / "library.list"), SEQUENTIAL_CORNERS,
                            build_dir, jobs=jobs)
    Path(out).write_text(json.dumps({f"{c}|{k}": v for (c, k), v in figures.items()},
                                    sort_keys=True))


def read_sequential(path):
    """The figures sequential_bench wrote: {(cell, corner): {entry key: (s, resolution s)}}."""
    raw = json.loads(Path(path).read_text())
    return {tuple(key.split("|")): {e: tuple(v) for e, v in entries.items()}
            for key, entries in raw.items()}


if __name__ == "__main__":
    if sys.argv[1] != "sequential":
        sys.exit(f"usage: {sys.argv[0]} sequential BUILD_DIR OUT.json JOBS")
    sequential_bench(Path(sys.argv[2]), Path(sys.argv[3]), int(sys.argv[4]))
