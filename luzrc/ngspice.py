# ==============================================================================
# ngspice.py     ngspice runs at a sign-off corner
# ==============================================================================

import os
import re
import subprocess
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LEVELS = ROOT / "spice"

# "name = value" as printed by echo, print and meas
_FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")
_FATAL = re.compile(r"(^|\s)(error|fatal|aborted|doAnalyses|timestep too small|"
                    r"could not find|unknown subckt|singular matrix)", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    header: Path
    netlist: Path
    workdir: Path
    vdd: float
    temp: float
    process: str
    seed: str = ""
    env: dict = field(default_factory=dict)


def corner_from_env() -> Corner:
    """The corner that signoff hands to a command bench."""
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
            "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_PROCESS"]
    missing = [key for key in need if not os.environ.get(key)]
    if missing:
        raise SpiceError("not run by signoff: missing " + ", ".join(missing))
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[key]).is_file():
            raise SpiceError(f"{key} names no file: {os.environ[key]}")
    return Corner(name=os.environ["SIGNOFF_CORNER"],
                  header=Path(os.environ["SIGNOFF_HEADER"]),
                  netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                  workdir=Path(os.environ["SIGNOFF_DIR"]),
                  vdd=float(os.environ["SIGNOFF_VDD"]),
                  temp=float(os.environ["SIGNOFF_TEMP"]),
                  process=os.environ["SIGNOFF_PROCESS"],
                  seed=os.environ.get("SIGNOFF_SEED", ""))


@dataclass
class Run:
    figures: dict
    log: str
    cpu_s: float
    wall_s: float
    deck: Path


def parse_figures(text: str) -> dict:
    """Every "name = number" line; a name printed twice keeps a list."""
    figures: dict = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if not match:
            continue
        name, value = match.group(1).lower(), float(match.group(2))
        if name in figures:
            old = figures[name]
            figures[name] = (old if isinstance(old, list) else [old]) + [value]
        else:
            figures[name] = value
    return figures


DONE = "run_done"


def finished(text: str) -> bool:
    """Whether a log reached the marker that run_deck puts after every deck."""
    return any(_FIGURE.match(line) and line.split("=")[0].strip() == DONE
               for line in text.splitlines())


_RUNNING = set()
_LOCK = threading.Lock()
_STOPPED = threading.Event()


def _run(command, cwd, log):
    """Run COMMAND with its output in LOG; its own CPU seconds from wait4, so
    that runs in parallel threads do not count each other's time. A run has
    no time limit of its own: the bench's limit in its sign-off configuration
    stops a run that hangs."""
    with open(log, "w") as out:
        # checked under the lock, so that no run starts after stop_runs
        with _LOCK:
            if _STOPPED.is_set():
                raise SpiceError(f"not started, runs were stopped: {' '.join(map(str, command))}")
            proc = subprocess.Popen(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT)
            _RUNNING.add(proc)
        try:
            _, status, usage = os.wait4(proc.pid, 0)
        finally:
            with _LOCK:
                _RUNNING.discard(proc)
    proc.returncode = os.waitstatus_to_exitcode(status)
    return proc.returncode, usage.ru_utime + usage.ru_stime


def stop_runs():
    """Kill the ngspice runs that this process started and that still run,
    and refuse every later one."""
    with _LOCK:
        _STOPPED.set()
        running = list(_RUNNING)
    for proc in running:
        proc.kill()


def run_deck(corner: Corner, name: str, body: str, levels=(), title=None) -> Run:
    """Write NAME.sp in the corner's folder with the header, leaf netlist and
    hand-written levels ahead of BODY, run ngspice on one thread, and parse it.

    A deck with a .control section gets a last one that echoes run_done, and
    the run fails without it, so a crash or a cut-off log is never read as a
    result."""
    corner.workdir.mkdir(parents=True, exist_ok=True)
    deck = corner.workdir / f"{name}.sp"
    marked = ".control" in body.lower()
    lines = [title or f"* luzrc {name} at {corner.name}",
             f".include {corner.header}",
             f".include {corner.netlist}"]
    lines += [f".include {LEVELS / level}" for level in levels]
    lines += [".option num_threads=1", body]
    # A deck that echoes the marker itself keeps its own, so it reads one value.
    if marked and f"echo {DONE}" not in body:
        lines += [".control", f"echo {DONE} = 1", ".endc"]
    lines += [".end", ""]
    deck.write_text("\n".join(lines))

    log = corner.workdir / f"{name}.log"
    start_wall = time.monotonic()
    code, cpu = _run(["ngspice", "-b", str(deck)], corner.workdir, log)
    text = log.read_text(errors="replace")

    bad = [line for line in text.splitlines() if _FATAL.search(line)
           and "warning" not in line.lower()]
    if code != 0 or bad:
        detail = "; ".join(bad[:5]) or f"exit {code}"
        raise SpiceError(f"ngspice {name} at {corner.name} failed: {detail} (see {log})")
    if marked and not finished(text):
        raise SpiceError(f"ngspice {name} at {corner.name} did not finish: no {DONE} line "
                         f"(see {log})")
    return Run(parse_figures(text), text, cpu, time.monotonic() - start_wall, deck)


def need(figures: dict, *names):
    """The named figures, or an error naming the ones that a run did not print."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise SpiceError("run printed no " + ", ".join(missing))
    return [figures[name] for name in names]
