"""Simulator scaffolding the view tests share (not a test file): an ngspice transient whose
outputs are read as digital levels at sample times, the Icarus run of a testbench whose
$display lines carry the same samples, and an OpenSTA script run. The divider tests hold an
extracted cell against its Verilog model with these; one copy, so both sides of every such
comparison are read the same way.
"""
import subprocess

from shtick.characterise import corners as C

LOGIC_HI, LOGIC_LO = 0.8, 0.2       # of VDD: above is 1, below is 0, between is x


def deck_head(title, corner, netlist, pins, subckt):
    """The first lines of a deck: title, models, temperature, the netlist, the cell as XDUT
    and its supplies (`corner`: shtick.characterise.corners.Corner)."""
    return [f"* {title} at {corner.library}", f".lib {C.MODEL_LIB} {corner.section}",
            f".temp {corner.temp}", f".include {netlist.name}",
            f"XDUT {' '.join(pins)} {subckt}", f"VVDD VDD 0 DC {corner.vdd}",
            "VVSS VSS 0 DC 0"]


def ngspice_samples(work, env, head, stop_ns, samples_ns, outputs, vdd):
    """Run the deck `head` (sources and loads included) to `stop_ns`, every output sampled
    at each of `samples_ns`: [(level per output)] per sample, 1 above LOGIC_HI x vdd, 0
    below LOGIC_LO x vdd, else "x". Only whole samples: a sample at the run's last instant
    may find nothing (ngspice drops that measurement), and the list ends before it."""
    lines = head + [".control", "set noaskquit", f"tran 5p {stop_ns:.4f}n 0 20p"]
    names = []
    for n, t in enumerate(samples_ns):
        for o in outputs:
            lines.append(f"meas tran {o}{n} find v({o}) at={t:.4f}n")
            names.append(f"$&{o}{n}")
    lines += [f'echo "{" ".join(names)}" > results.txt', "quit", ".endc", ".end"]
    (work / "f.sp").write_text("\n".join(lines) + "\n")
    p = subprocess.run(["ngspice", "-b", "f.sp"], cwd=work, env=env, capture_output=True,
                       text=True)
    res = work / "results.txt"
    assert p.returncode == 0 and res.exists(), p.stdout[-2000:] + p.stderr[-2000:]
    vals = [float(x) for x in res.read_text().split()]

    def digital(x):
        return 1 if x > LOGIC_HI * vdd else 0 if x < LOGIC_LO * vdd else "x"
    no = len(outputs)
    return [tuple(digital(x) for x in vals[n * no:(n + 1) * no])
            for n in range(len(vals) // no)]


def delays(events):
    """Testbench statements from [(t ns, statement)] in time order: `#dt statement`."""
    body, now = [], 0.0
    for t, stmt in events:
        body.append(f"    #{t - now:.4f} {stmt}")
        now = t
    return body


def icarus(model, tb_lines, work, specify=True):
    """Compile the testbench `tb_lines` (top module tb) with `model` (its specify blocks
    too unless `specify` is False), run it; its stdout."""
    work.mkdir(parents=True, exist_ok=True)
    (work / "tb.v").write_text("\n".join(tb_lines))
    flags = ["-gspecify"] if specify else []
    subprocess.run(["iverilog", *flags, "-o", str(work / "tb.vvp"), "-s", "tb",
                    str(model), str(work / "tb.v")], check=True)
    return subprocess.run(["vvp", "-n", str(work / "tb.vvp")], capture_output=True,
                          text=True, check=True).stdout


def icarus_samples(model, tb_lines, work, n_outputs, n_samples, specify=True):
    """Run the testbench; its `$display("%0d %b ...", sample, outputs...)` lines as
    [(level per output) or None (never printed)] per sample."""
    got = {}
    for ln in icarus(model, tb_lines, work, specify).splitlines():
        f = ln.split()
        if len(f) == 1 + n_outputs and f[0].isdigit() and all(x in "01xz" for x in f[1:]):
            got[int(f[0])] = tuple(int(x) if x in "01" else x for x in f[1:])
    return [got.get(n) for n in range(n_samples)]


def sta(script, tmp_path):
    """Run an OpenSTA script: (exit code, stdout + stderr)."""
    f = tmp_path / "s.tcl"
    f.write_text(script)
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(f)],
                       capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr
