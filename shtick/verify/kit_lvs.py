"""Run the IHP SG13G2 kit LVS and read its verdict from the log (exit code is always 0)."""
import concurrent.futures
import os
import subprocess

from shtick.verify.kit_drc import KIT_PYTHON, PDK_ROOT, kit_env

RUN_LVS = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py")
MATCH = "Congratulations! Netlists match"


def run_lvs(gds_path, cdl_path, topcell, run_dir):
    run_dir = os.path.abspath(run_dir)
    os.makedirs(run_dir, exist_ok=True)
    stem = os.path.splitext(os.path.basename(gds_path))[0]
    log = os.path.join(run_dir, f"{stem}.log")  # the deck's own log, named after the layout
    if os.path.exists(log):
        os.remove(log)  # a stale "match" must not survive a failed run
    cmd = [KIT_PYTHON, RUN_LVS, f"--layout={os.path.abspath(gds_path)}",
           f"--netlist={os.path.abspath(cdl_path)}", f"--topcell={topcell}", f"--run_dir={run_dir}"]
    with open(os.path.join(run_dir, "shtick_lvs.log"), "w") as fh:
        subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, env=kit_env(), cwd=run_dir)
    if not os.path.exists(log):
        log = os.path.join(run_dir, "shtick_lvs.log")  # runner died before the deck ran
    text = open(log, errors="replace").read()
    match = MATCH in text
    lines = [l for l in text.splitlines() if "ERROR" in l or MATCH in l]
    summary = lines[-1].split(" : ", 1)[-1].strip() if lines else "no verdict in log"
    return {"match": match, "log": log, "summary": summary}


def run_lvs_many(jobs, max_workers=4):
    """jobs: [(gds_path, cdl_path, topcell, run_dir)]; results in job order.
    Threads suffice: each job is a separate klayout subprocess."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=max_workers) as ex:
        return list(ex.map(lambda j: run_lvs(*j), jobs))
