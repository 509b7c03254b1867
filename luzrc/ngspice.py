# ==============================================================================
# ngspice.py     ngspice runs at a sign-off corner
# ==============================================================================

import os
import re
import resource
import subprocess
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


def run_deck(corner: Corner, name: str, body: str, levels=(), title=None,
             timeout_s: float = 3600.0) -> Run:
    """Write NAME.sp in the corner's folder with the header, leaf netlist and
    hand-written levels ahead of BODY, run ngspice on one thread, and parse it."""
    corner.workdir.mkdir(parents=True, exist_ok=True)
    deck = corner.workdir / f"{name}.sp"
    lines = [title or f"* luzrc {name} at {corner.name}",
             f".include {corner.header}",
             f".include {corner.netlist}"]
    lines += [f".include {LEVELS / level}" for level in levels]
    lines += [".option num_threads=1", body, ".end", ""]
    deck.write_text("\n".join(lines))

    log = corner.workdir / f"{name}.log"
    start_wall = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as out:
        proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=corner.workdir,
                              stdout=out, stderr=subprocess.STDOUT, timeout=timeout_s)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log.read_text(errors="replace")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    bad = [line for line in text.splitlines() if _FATAL.search(line)
           and "warning" not in line.lower()]
    if proc.returncode != 0 or bad:
        detail = "; ".join(bad[:5]) or f"exit {proc.returncode}"
        raise SpiceError(f"ngspice {name} at {corner.name} failed: {detail} (see {log})")
    return Run(parse_figures(text), text, cpu, time.monotonic() - start_wall, deck)


def need(figures: dict, *names):
    """The named figures, or an error naming the ones that a run did not print."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise SpiceError("run printed no " + ", ".join(missing))
    return [figures[name] for name in names]
