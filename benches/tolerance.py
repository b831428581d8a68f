#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/signoff/secdl.sim.sfdr/spec/sfdr"
OUT = ROOT / "build/tolerance"


def figure(text, name):
    match = re.search(rf"^{name} = (\S+)", text, re.M)
    if not match:
        raise SystemExit(f"no {name} in the post script's output")
    return float(match.group(1))


def main():
    runs = sorted(RUNS.glob("tt_*"))
    if not runs:
        raise SystemExit(f"no sfdr runs at tt under {RUNS}; run signoff sim first")
    tight_runs = []
    for run in runs:
        tight = OUT / run.name
        shutil.rmtree(tight, ignore_errors=True)
        shutil.copytree(run, tight)
        deck = (tight / "run.sp").read_text()
        if deck.count("reltol=1e-3") != 1:
            raise SystemExit(f"{run}/run.sp does not set reltol=1e-3 exactly once")
        (tight / "run.sp").write_text(deck.replace("reltol=1e-3", "reltol=1e-4"))
        for stale in ("sfdr.txt", "run.log", "post.log"):
            (tight / stale).unlink(missing_ok=True)
        tight_runs.append(tight)

    # one ngspice thread per run, all runs at once
    jobs = []
    for tight in tight_runs:
        log = open(tight / "run.log", "w")
        jobs.append((subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=tight, stdout=log,
                                      stderr=subprocess.STDOUT), log))
    for job, log in jobs:
        if job.wait() != 0:
            raise SystemExit(f"ngspice exited with {job.returncode}, see {log.name}")
        log.close()

    post = [sys.executable, str(ROOT / "benches/sfdr.py")]
    for run, tight in zip(runs, tight_runs):
        loose = subprocess.run(post, env=dict(os.environ, SIGNOFF_DIR=str(run)), capture_output=True,
                               text=True, check=True).stdout
        strict = subprocess.run(post, env=dict(os.environ, SIGNOFF_DIR=str(tight)), capture_output=True,
                                text=True, check=True).stdout
        a, b = figure(loose, "sfdr_dbc"), figure(strict, "sfdr_dbc")
        print(f"{run.name}: reltol=1e-3 {a:.2f} dBc, reltol=1e-4 {b:.2f} dBc, difference {b - a:+.2f} dB")

if __name__ == "__main__":
    main()
