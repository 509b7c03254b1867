# ==============================================================================
# rungraph.py     dependent simulation jobs run in parallel
# ==============================================================================

from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from typing import Callable

from luzrc.ngspice import stop_runs


@dataclass
class Job:
    """FUNCTION is called with {dependency name: its result} once every job
    named in AFTER has finished."""
    name: str
    function: Callable
    after: tuple = ()


def check_graph(jobs) -> None:
    names = [job.name for job in jobs]
    if len(set(names)) != len(names):
        raise ValueError("job names repeat: " + ", ".join(sorted(names)))
    unknown = {dependency for job in jobs for dependency in job.after} - set(names)
    if unknown:
        raise ValueError("jobs wait on unknown jobs: " + ", ".join(sorted(unknown)))

    # every job must be reachable in some order
    done: set = set()
    for _ in range(len(jobs)):
        ready = [job.name for job in jobs if job.name not in done and set(job.after) <= done]
        if not ready:
            break
        done.update(ready)
    if len(done) != len(jobs):
        raise ValueError("jobs wait on each other: "
                         + ", ".join(sorted(set(names) - done)))


def run_graph(jobs, workers: int = 3, stop: Callable = stop_runs) -> dict:
    """Every job's result by name. Jobs run as soon as their dependencies
    have finished, at most WORKERS at a time, and an earlier job in JOBS goes
    first among those ready. The first failure cancels the jobs not yet
    started, calls STOP to kill the running simulations, and is raised once
    the running jobs have ended."""
    jobs = list(jobs)
    if workers < 1:
        raise ValueError(f"{workers} workers cannot run a job")
    check_graph(jobs)

    results: dict = {}
    waiting = list(jobs)
    running: dict = {}
    pool = ThreadPoolExecutor(max_workers=workers)
    try:
        # each pass ends at least one job
        for _ in range(len(jobs)):
            for job in [job for job in waiting if set(job.after) <= results.keys()]:
                if len(running) >= workers:
                    break
                waiting.remove(job)
                inputs = {name: results[name] for name in job.after}
                running[pool.submit(job.function, inputs)] = job.name
            if not running:
                break
            finished, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in finished:
                results[running.pop(future)] = future.result()
    except BaseException:
        for future in running:
            future.cancel()
        stop()
        raise
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    if len(results) != len(jobs):
        raise RuntimeError("jobs left unrun: "
                           + ", ".join(job.name for job in jobs if job.name not in results))
    return results
