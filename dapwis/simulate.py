import multiprocessing
import os
import re
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from spicelib.simulators.ngspice_simulator import NGspiceSimulator

NGspiceSimulator.set_compatibility_mode(None)

RESULT = re.compile(r"^DAPWIS\s+(.*)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class SimulationError(RuntimeError):
    pass


# SINGLE DECK

def run_deck(folder, text):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck = (folder / "deck.sp").resolve()
    deck.write_text(text)
    os.environ["OMP_NUM_THREADS"] = "1"
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice not found on PATH")
    code = NGspiceSimulator.run(deck, cwd=folder, exe_log=True)
    log = deck.with_suffix(".log")
    output = log.read_text(errors="replace") if log.exists() else ""
    if code != 0:
        raise SimulationError(f"ngspice exited with {code} in {folder}\n{tail(output)}")
    return output


def tail(text, lines=20):
    return "\n".join(text.splitlines()[-lines:])


def records(output, kind, fields, folder=""):
    # Each DAPWIS line of this kind must carry exactly its numeric fields.
    rows = []
    for line in output.splitlines():
        match = RESULT.match(line.strip())
        if not match:
            continue
        words = match.group(1).split()
        if not words or words[0] != kind:
            continue
        values = words[1:]
        if len(values) != len(fields) or not all(NUMBER.match(v) for v in values):
            raise SimulationError(f"garbled ngspice result in {folder}: {line.strip()!r}")
        rows.append(dict(zip(fields, (float(v) for v in values))))
    return rows


def place(results, count, folder):
    # Each point number of a deck must report exactly once.
    seen = [r for r in results if not (0 <= int(r["p"]) < count and float(r["p"]).is_integer())]
    if seen:
        raise SimulationError(f"{folder}: result for point {seen[0]['p']:g}, outside 0 to {count - 1}")
    placed = [None] * count
    for result in results:
        k = int(result["p"])
        if placed[k] is not None:
            raise SimulationError(f"{folder}: point {k} reported twice")
        placed[k] = result
    missing = [k for k, result in enumerate(placed) if result is None]
    if missing:
        raise SimulationError(f"{folder}: no result for point {missing[0]}")
    return placed


def check_errors(output, folder=""):
    for line in output.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or "fatal" in lowered:
            raise SimulationError(f"ngspice error in {folder}: {line.strip()}")


# MANY DECKS

def pin_worker(cpus, counter):
    with counter.get_lock():
        index = counter.value
        counter.value += 1
    os.sched_setaffinity(0, {cpus[index % len(cpus)]})


class Progress:
    # One updating line of decks done for each pool, and the time of each deck for --verbose.

    def __init__(self):
        self.verbose = False
        self.times = []
        self.stream = sys.stderr

    def show(self, label, done, total, started):
        if total > 1:
            end = "\n" if done == total else ""
            print(f"\r{label}: {done} of {total} decks done, {time.time() - started:.0f} s", end=end,
                  file=self.stream, flush=True)


PROGRESS = Progress()


def timed(function, job):
    started = time.time()
    result = function(job)
    return result, time.time() - started


def job_name(job):
    if isinstance(job, tuple):
        job = next((part for part in job if isinstance(part, dict)), None)
    return Path(job["folder"]).name if isinstance(job, dict) and "folder" in job else ""


def run_jobs(function, jobs, workers, label="decks"):
    # Pin each worker, and the ngspice it starts, to its own processor. Left to share one mask,
    # two ngspice runs under `taskset -c 0,1` ran far slower than the same decks pinned apart.
    if not jobs:
        return []
    started = time.time()
    results = [None] * len(jobs)
    seconds = [0.0] * len(jobs)
    if workers <= 1 or len(jobs) == 1:
        # A serial run, as in a fault copy with one job, is pinned too, to a processor chosen by
        # the process id, so that copies running side by side tend to land apart.
        mask = os.sched_getaffinity(0)
        os.sched_setaffinity(0, {sorted(mask)[os.getpid() % len(mask)]})
        try:
            for k, job in enumerate(jobs):
                results[k], seconds[k] = timed(function, job)
                PROGRESS.show(label, k + 1, len(jobs), started)
        finally:
            os.sched_setaffinity(0, mask)
    else:
        cpus = sorted(os.sched_getaffinity(0))
        counter = multiprocessing.Value("i", 0)
        with ProcessPoolExecutor(max_workers=min(workers, len(jobs)), initializer=pin_worker,
                                 initargs=(cpus, counter)) as pool:
            futures = {pool.submit(timed, function, job): k for k, job in enumerate(jobs)}
            for done, future in enumerate(as_completed(futures), start=1):
                k = futures[future]
                results[k], seconds[k] = future.result()
                PROGRESS.show(label, done, len(jobs), started)
    for job, elapsed in zip(jobs, seconds):
        PROGRESS.times.append((label, job_name(job), elapsed))
        if PROGRESS.verbose and job_name(job):
            print(f"  {label} {job_name(job)}: {elapsed:.1f} s", file=PROGRESS.stream, flush=True)
    return results
