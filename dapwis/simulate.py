import math
import multiprocessing
import os
import re
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy as np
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

# Decks a worker in a pool. The count was set when each deck took 6.6 s to load the kit's whole
# model section, about as much as two bisections. The trimmed models load in about 0.2 s.
DECKS_PER_WORKER = 3


def deck_split(sizes, workers, per_worker=DECKS_PER_WORKER, least=1, most=None):
    # Each group (one arc, polarity and side state) needs decks of its own. The pool gets about
    # per_worker decks a worker, shared out by group size, at least one a group, and no more
    # decks than keep least points in each. A group gets more decks where one would hold more
    # than most points. Returns, for each group, the point indices of each of its decks.
    if any(size < 0 for size in sizes):
        raise SimulationError(f"negative group size in {list(sizes)}")
    total = sum(sizes)
    wanted = min(per_worker * max(int(workers), 1), max(1, total // max(int(least), 1)))
    split = []
    for size in sizes:
        count = min(size, max(1, round(wanted * size / total))) if size else 0
        if most is not None and size:
            count = max(count, math.ceil(size / max(int(most), 1)))
        split.append([[int(k) for k in part] for part in np.array_split(np.arange(size), count)] if count else [])
    return split


def pin_worker(cpus, counter):
    with counter.get_lock():
        index = counter.value
        counter.value += 1
    os.sched_setaffinity(0, {cpus[index % len(cpus)]})


class Progress:
    # One updating line of decks done for each pool, and the time of each deck for --verbose.
    # times holds (pool label, deck folder, seconds) of every deck run since the last take().

    def __init__(self):
        self.verbose = False
        self.times = []
        self.stream = sys.stderr

    def take(self):
        # Each worker runs one single-threaded ngspice on its own processor, so a deck's wall
        # time is taken as its ngspice CPU time.
        taken = [{"label": label, "folder": folder, "seconds": round(seconds, 3)} for label, folder, seconds in self.times]
        self.times = []
        return taken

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


def job_folder(job):
    if isinstance(job, tuple):
        job = next((part for part in job if isinstance(part, dict)), None)
    return str(job["folder"]) if isinstance(job, dict) and "folder" in job else ""


def run_jobs(function, jobs, workers, label="decks", with_times=False):
    # Pin each worker, and the ngspice it starts, to its own processor. Left to share one mask,
    # two ngspice runs under `taskset -c 0,1` ran far slower than the same decks pinned apart.
    if not jobs:
        return ([], []) if with_times else []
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
        folder = job_folder(job)
        if folder:
            PROGRESS.times.append((label, folder, elapsed))
            if PROGRESS.verbose:
                print(f"  {label} {Path(folder).name}: {elapsed:.1f} s", file=PROGRESS.stream, flush=True)
    return (results, seconds) if with_times else results
