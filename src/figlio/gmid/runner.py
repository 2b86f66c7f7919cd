# ============================================================================
# gmid/runner.py   Batch runner of ngspice decks in run folders
# ============================================================================

import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from figlio import FiglioError

# a hung simulator is stopped here and counted as a failed run
RUN_TIMEOUT_S = 900


@dataclass
class Job:
    name:    str
    folder:  Path
    deck:    str
    env:     dict = field(default_factory=dict)
    seconds: float = 0.0
    stdout:  str = ""


def _run(job):
    if shutil.which("ngspice") is None:
        raise FiglioError("ngspice is not installed")
    environment = dict(os.environ)
    environment.update(job.env)
    start = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", job.deck], cwd=job.folder, env=environment,
                                capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise FiglioError(f"ngspice run {job.name} did not finish within {RUN_TIMEOUT_S} s") from None
    job.seconds = time.monotonic() - start
    job.stdout = result.stdout
    (job.folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FiglioError(f"ngspice run {job.name} failed with exit {result.returncode} "
                          f"(log in {job.folder / 'ngspice.log'})")
    return job


def _bar(done, total, label, width=24):
    filled = width * done // total
    sys.stderr.write(f"\r{label} [{'#' * filled}{'.' * (width - filled)}] {done}/{total}")
    if done == total:
        sys.stderr.write("\n")
    sys.stderr.flush()


def run_jobs(jobs, workers=1, label="runs", executor=None):
    """Run each job in its own folder, one ngspice thread each, and return them
    in the order given. A failed run stops the batch with its reason."""
    if not jobs:
        return []
    own = executor is None
    executor = executor or ThreadPoolExecutor(max_workers=max(1, workers))
    try:
        futures = {executor.submit(_run, job): job for job in jobs}
        _bar(0, len(jobs), label)
        for done, future in enumerate(as_completed(futures), start=1):
            future.result()
            _bar(done, len(jobs), label)
    finally:
        if own:
            executor.shutdown(wait=True, cancel_futures=True)
    return jobs
