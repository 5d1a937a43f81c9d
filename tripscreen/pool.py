"""Process pool whose workers each own one run folder under build/runs."""

import multiprocessing
import os
from pathlib import Path

BUILD = Path("build")

_worker = None


def _init_worker(counter):
    global _worker
    with counter.get_lock():
        counter.value += 1
        _worker = counter.value


def _call(item):
    """Errors come back as text so that no exception has to cross the pool."""
    function, task, label, parent = item
    try:
        # two pools of one checkout must not share a run folder
        return function(task, BUILD / "runs" / f"{parent}-worker{_worker}")
    except Exception as error:
        return {"error": f"{label}: {type(error).__name__}: {error}"}


def run(function, tasks, jobs, label=str):
    """function(task, folder) for every task on at most `jobs` workers, results in task order."""
    if not tasks:
        return []
    if jobs < 1:
        raise ValueError(f"jobs must be at least 1, got {jobs}")
    counter = multiprocessing.Value("i", 0)
    items = [(function, task, label(task), os.getpid()) for task in tasks]
    with multiprocessing.Pool(min(jobs, len(tasks)), _init_worker, (counter,)) as pool:
        return pool.map(_call, items, chunksize=1)


def errors(results):
    return [result["error"] for result in results if "error" in result]
