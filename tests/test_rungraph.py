# ==============================================================================
# test_rungraph.py     parallel job graph and stopped runs
# ==============================================================================

import threading
import time

import pytest

from luzrc import ngspice
from luzrc.ngspice import SpiceError
from luzrc.rungraph import Job, check_graph, run_graph


# ------------------------------------------------------------------------------
# Order and results
# ------------------------------------------------------------------------------

def test_results_flow_along_the_dependencies():
    jobs = [Job("sum", lambda done: done["two"] + done["three"], ("two", "three")),
            Job("two", lambda _: 2),
            Job("three", lambda _: 3),
            Job("double", lambda done: 2 * done["sum"], ("sum",))]
    assert run_graph(jobs, workers=3, stop=lambda: None) == {"two": 2, "three": 3, "sum": 5,
                                                             "double": 10}


def test_no_more_than_the_workers_run_at_once():
    lock = threading.Lock()
    state = {"now": 0, "most": 0}

    def busy(_):
        with lock:
            state["now"] += 1
            state["most"] = max(state["most"], state["now"])
        time.sleep(0.02)
        with lock:
            state["now"] -= 1

    run_graph([Job(f"job{k}", busy) for k in range(8)], workers=3, stop=lambda: None)
    assert state["most"] == 3


def test_earlier_jobs_start_first_among_the_ready():
    started = []
    jobs = [Job(name, lambda _, name=name: started.append(name)) for name in "abcd"]
    run_graph(jobs, workers=1, stop=lambda: None)
    assert started == list("abcd")


def test_independent_jobs_overlap():
    # b must start while a still runs, or a waits out its count
    seen = threading.Event()

    def first(_):
        for _ in range(200):
            if seen.is_set():
                return "overlapped"
            time.sleep(0.005)
        return "alone"

    jobs = [Job("a", first), Job("b", lambda _: seen.set())]
    assert run_graph(jobs, workers=2, stop=lambda: None)["a"] == "overlapped"


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_a_failed_job_stops_the_others_and_fails_the_graph():
    stopped = threading.Event()
    ran = []

    def slow(_):
        # runs until stopped, as a killed simulation would end
        for _ in range(400):
            if stopped.is_set():
                raise SpiceError("killed")
            time.sleep(0.005)
        return "finished"

    def broken(_):
        time.sleep(0.02)
        raise SpiceError("ngspice crossing at tt failed")

    jobs = [Job("slow", slow), Job("broken", broken),
            Job("later", lambda _: ran.append("later"), ("broken",)),
            Job("after_slow", lambda _: ran.append("after_slow"), ("slow",))]
    with pytest.raises(SpiceError, match="crossing at tt failed"):
        run_graph(jobs, workers=3, stop=stopped.set)
    assert stopped.is_set() and ran == []


def test_a_job_queued_behind_a_failure_never_starts():
    ran = []

    def broken(_):
        raise ValueError("garbled")

    jobs = [Job("broken", broken)] + [Job(f"queued{k}", lambda _, k=k: ran.append(k))
                                      for k in range(4)]
    with pytest.raises(ValueError):
        run_graph(jobs, workers=1, stop=lambda: None)
    assert ran == []


def test_graphs_that_cannot_run_are_refused():
    with pytest.raises(ValueError, match="unknown"):
        check_graph([Job("a", print, ("missing",))])
    with pytest.raises(ValueError, match="repeat"):
        check_graph([Job("a", print), Job("a", print)])
    with pytest.raises(ValueError, match="each other"):
        check_graph([Job("a", print, ("b",)), Job("b", print, ("a",))])
    with pytest.raises(ValueError):
        run_graph([Job("a", print)], workers=0, stop=lambda: None)


# ------------------------------------------------------------------------------
# Stopped runs
# ------------------------------------------------------------------------------

def test_no_run_starts_after_stop_runs(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "_STOPPED", threading.Event())
    code, _ = ngspice._run(["true"], tmp_path, tmp_path / "first.log")
    assert code == 0
    ngspice.stop_runs()
    with pytest.raises(SpiceError, match="stopped"):
        ngspice._run(["true"], tmp_path, tmp_path / "second.log")


def test_stop_runs_kills_a_running_run(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "_STOPPED", threading.Event())
    result = {}
    thread = threading.Thread(target=lambda: result.update(
        code=ngspice._run(["sleep", "30"], tmp_path, tmp_path / "sleep.log")[0]))
    thread.start()
    for _ in range(200):
        if ngspice._RUNNING:
            break
        time.sleep(0.01)
    ngspice.stop_runs()
    thread.join(10)
    assert not thread.is_alive() and result["code"] != 0
