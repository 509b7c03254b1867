# ==============================================================================
# supply.py     effective crossings and lock point against supply
# ==============================================================================

import math
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from luzrc import measure, ngspice
from luzrc.ngspice import LEVELS, Corner, Run, SpiceError, parse_figures

CODES      = 16384
DIVIDE     = 32
F_DCO      = 28e6
EDGE       = 10e-9
RISE       = 100e-12
WIDTH      = 18e-9
IDLE_DEG   = 150.0
READ_SHARE = 0.7
SLOPE_STEP = 0.02
FLIP_TOLERANCE = 5e-12
CONFIRM    = 3 * FLIP_TOLERANCE
FE_LEVELS  = ("luzrc_frontend.spice",)

# ngspice reports each stop of a paused run in these words
_PAUSE = re.compile(r"pause requested|simulation interrupted|condition met")
_FATAL = re.compile(r"(^|\s)(error|fatal|aborted|doAnalyses|timestep too small|"
                    r"could not find|unknown subckt|singular matrix)", re.IGNORECASE)
_PROBE = re.compile(r"^probe\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


# ------------------------------------------------------------------------------
# Runs at a chosen supply
# ------------------------------------------------------------------------------

def at_supply(corner: Corner, vdd: float) -> Corner:
    """The corner with its header's vdd overridden, in the same folder; the
    runs at this supply must carry the supply in their names."""
    if not 1.0 < vdd < 2.0:
        raise ValueError(f"supply {vdd} V is outside 1 to 2 V")
    corner.workdir.mkdir(parents=True, exist_ok=True)
    header = corner.workdir / f"header_{vdd:g}.spice"
    header.write_text(f"* {corner.name} header at {vdd:g} V\n"
                      f".include {corner.header}\n"
                      f".param vdd={vdd:.6g}\n")
    return Corner(name=corner.name, header=header, netlist=corner.netlist,
                  workdir=corner.workdir, vdd=vdd, temp=corner.temp, process=corner.process,
                  seed=corner.seed, env=dict(corner.env))


def fatal_lines(text: str) -> list:
    """Log lines that void a run. A planned stop prints a doAnalyses line
    between "condition met" and "simulation interrupted", sometimes with a
    stale error text, so such a line is no failure."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    bad = []
    for index, line in enumerate(lines):
        if not _FATAL.search(line) or "warning" in line.lower() or _PAUSE.search(line):
            continue
        before = lines[index - 1] if index else ""
        after = lines[index + 1] if index + 1 < len(lines) else ""
        if (line.startswith("doAnalyses:") and "condition met" in before
                and "simulation interrupted" in after):
            continue
        bad.append(line)
    return bad


def run_paused(corner: Corner, name: str, body: str, levels=(), done="run_done") -> Run:
    """run_deck for decks that stop and resume: the stops are expected, and
    the run counts as finished only when it prints DONE."""
    corner.workdir.mkdir(parents=True, exist_ok=True)
    deck = corner.workdir / f"{name}.sp"
    lines = [f"* luzrc {name} at {corner.name}, {corner.vdd:g} V",
             f".include {corner.header}",
             f".include {corner.netlist}"]
    lines += [f".include {LEVELS / level}" for level in levels]
    lines += [".option num_threads=1", body, ".end", ""]
    deck.write_text("\n".join(lines))

    log = corner.workdir / f"{name}.log"
    start = time.monotonic()
    code, cpu = ngspice._run(["ngspice", "-b", str(deck)], corner.workdir, log)
    text = log.read_text(errors="replace")

    bad = fatal_lines(text)
    if code != 0 or bad:
        detail = "; ".join(bad[:5]) or f"exit {code}"
        raise SpiceError(f"ngspice {name} at {corner.name} failed: {detail} (see {log})")
    figures = parse_figures(text)
    if figures.get(done) != 1:
        raise SpiceError(f"ngspice {name} at {corner.name} did not finish (see {log})")
    return Run(figures, text, cpu, time.monotonic() - start, deck)


# ------------------------------------------------------------------------------
# Crossing search deck
# ------------------------------------------------------------------------------

@dataclass
class Window:
    """Initial bracket of one path's search, in seconds of asked delay, from
    the filter's zero crossing in the last settling cycle unless absolute."""
    low: float
    high: float
    absolute: bool = False

    def check(self):
        if not self.high > self.low:
            raise ValueError(f"search window {self.low:.4g} to {self.high:.4g} s is empty")


@dataclass
class Search:
    window_a: Window
    window_b: Window
    steps: int
    maxstep: float
    settle: int = 2
    slope_cycles: int = 2
    confirm: bool = True

    def probes(self) -> int:
        """Probes of each path: the bisection, then one CONFIRM below and one
        CONFIRM above its last bracket, late enough in the run to catch a
        bracket that an early, unsettled decision misled."""
        return self.steps + (2 if self.confirm else 0)

    def cycles(self) -> int:
        return self.slope_cycles + self.settle + 2 * self.probes()


def _pwl(points) -> str:
    return " ".join(f"{t:.12e} {v}" for t, v in points)


def cycle_starts(t_drv: float, slope_cycles: int, total: int) -> np.ndarray:
    """Start of each drive cycle: SLOPE_CYCLES fast cycles, then the rest at T_DRV."""
    fast = t_drv / (1 + SLOPE_STEP)
    periods = [fast] * slope_cycles + [t_drv] * (total - slope_cycles)
    return np.concatenate(([0.0], np.cumsum(periods)))


def _drive(starts) -> str:
    def square(quarter, falls):
        first, second = ("{vdd}", "0") if falls else ("0", "{vdd}")
        points = [(0.0, first)]
        for start, stop in zip(starts[:-1], starts[1:]):
            period = stop - start
            edge = start + EDGE + quarter * period / 4
            points += [(edge, first), (edge + RISE, second),
                       (edge + period / 2, second), (edge + period / 2 + RISE, first)]
        return _pwl(points)
    return "\n".join([
        f"vsi  si  0 pwl({square(0, True)})",
        f"vsib sib 0 pwl({square(0, False)})",
        f"vsq  sq  0 pwl({square(1, True)})",
        f"vsqb sqb 0 pwl({square(1, False)})",
    ])


def crossing_deck(t_drv: float, search: Search, data: str = "crossing.txt") -> str:
    """Front end with luzrc_bias, driven through kit inverters; the target
    pulse is moved cycle by cycle while the run is paused, bisecting A's
    window in even cycles and B's in odd ones after the settling cycles.

    Each probe is echoed as "probe CYCLE PATH DELAY DECISION", DELAY being
    the asked delay after the cycle's source edge."""
    search.window_a.check()
    search.window_b.check()
    total = search.cycles()
    starts = cycle_starts(t_drv, search.slope_cycles, total)
    first = search.slope_cycles + search.settle
    idle = IDLE_DEG / 360 * t_drv
    # PULSE repeats at T_DRV from its delay, so the delay of each cycle is
    # its wanted edge less the whole periods before it.
    lag = [float(starts[c] - c * t_drv) for c in range(total)]
    stops = [starts[c] + EDGE + READ_SHARE * (starts[c + 1] - starts[c]) for c in range(total)]
    reference = starts[first - 1] + EDGE

    control = [
        "save v(xfe.da0) v(xfe.vdrv_hi) v(xfe.vdrv_lo) v(xfe.fa_p) v(xfe.fa_n)"
        " v(xfe.fb_p) v(xfe.fb_n) v(target) v(dec_a) v(dec_b) v(vdd)",
    ]
    control += [f"stop when time = {stop:.12e}" for stop in stops[:-1]]
    control += [f"tran 0.1n {starts[-1]:.12e} 0 {search.maxstep:.4g}",
                "let v_high = v(vdd)[0]"]

    # at stop c, cycle c's target has fired: read it, then set cycle c+1's edge
    script = []
    for cycle in range(total):
        script.append("let last = length(time) - 1")
        script.append("let half = v(vdd)[last] / 2")
        if cycle == first - 1:
            script += [
                "let dmid = v(xfe.da0) - (v(xfe.vdrv_hi) + v(xfe.vdrv_lo)) / 2",
                "let diff_a = v(xfe.fa_p) - v(xfe.fa_n)",
                "let diff_b = v(xfe.fb_p) - v(xfe.fb_n)",
                f"meas tran d0_ref when dmid=0 rise=1 from={reference - 20e-9:.12e}",
                "meas tran fa_ref when diff_a=0 rise=1 from=$&d0_ref",
                "meas tran fb_ref when diff_b=0 rise=1 from=$&d0_ref",
                f"let cross_a = fa_ref - {reference:.12e}",
                f"let cross_b = fb_ref - {reference:.12e}",
            ]
            for path, window in (("a", search.window_a), ("b", search.window_b)):
                base = "0" if window.absolute else f"cross_{path}"
                script += [f"let lo_{path} = {base} + {window.low:.12e}",
                           f"let hi_{path} = {base} + {window.high:.12e}"]
        if cycle >= first:
            probe = cycle - first
            path = "a" if probe % 2 == 0 else "b"
            script += [f"let dec = v(dec_{path})[last] gt half",
                       f"echo probe {cycle} {path} $&at_{path} $&dec"]
            if probe < 2 * search.steps:
                script += ["if dec", f"let hi_{path} = at_{path}", "else",
                           f"let lo_{path} = at_{path}", "end"]
        if cycle == total - 1:
            break

        following = cycle + 1
        if following < first:
            asked = f"{idle:.12e}"
        else:
            probe = following - first
            path = "a" if probe % 2 == 0 else "b"
            step = probe // 2
            if step < search.steps:
                script.append(f"let at_{path} = (lo_{path} + hi_{path}) / 2")
            elif step == search.steps:
                script.append(f"let at_{path} = lo_{path} - {CONFIRM:.4g}")
            else:
                script.append(f"let at_{path} = hi_{path} + {CONFIRM:.4g}")
            asked = f"$&at_{path}"
        script += [f"let td = {lag[following] + EDGE:.12e} + {asked}",
                   f"alter @vst[pulse] = [ $&v_high 0 $&td {RISE:.4g} {RISE:.4g} {WIDTH:.4g} {t_drv:.12e} ]",
                   "resume"]
    control += script
    control += [
        "set wr_singlescale",
        "set wr_vecnames",
        "let dmid = v(xfe.da0) - (v(xfe.vdrv_hi) + v(xfe.vdrv_lo)) / 2",
        "let diff_a = v(xfe.fa_p) - v(xfe.fa_n)",
        "let diff_b = v(xfe.fb_p) - v(xfe.fb_n)",
        f"wrdata {data} dmid diff_a diff_b v(target) v(dec_a) v(dec_b) v(vdd)",
        "echo run_done = 1",
    ]

    first_edge = EDGE + idle
    return "\n".join([
        "* supply, bias and its stand-in load on the DCO output",
        "Vdd vdd 0 {vdd}",
        "Xbias ibias_dco ibias_cmpa ibias_cmpb vref vdd 0 luzrc_bias",
        "XMdac ibias_dco ibias_dco vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58"
        " pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1",
        "",
        "* quadrature drive and target through kit inverters",
        _drive(starts),
        f"vst st 0 pulse({{vdd}} 0 {first_edge:.12e} {RISE:.4g} {RISE:.4g} {WIDTH:.4g} {t_drv:.12e})",
        "xdi  si  0 0 vdd vdd i      sky130_fd_sc_hd__inv_2",
        "xdib sib 0 0 vdd vdd ib     sky130_fd_sc_hd__inv_2",
        "xdq  sq  0 0 vdd vdd q      sky130_fd_sc_hd__inv_2",
        "xdqb sqb 0 0 vdd vdd qb     sky130_fd_sc_hd__inv_2",
        "xdt  st  0 0 vdd vdd target sky130_fd_sc_hd__inv_2",
        "",
        "* front end and the logic's input load",
        "xfe i q ib qb target ibias_cmpa ibias_cmpb vref dec_a dec_b vdd 0 luzrc_frontend",
        "xla dec_a 0 0 vdd vdd la sky130_fd_sc_hd__inv_2",
        "xlb dec_b 0 0 vdd vdd lb sky130_fd_sc_hd__inv_2",
        "",
        "* At the default trtol the StrongARM's 50 ps regeneration gets two or",
        "* three time points and resolves on the integration error.",
        ".option method=trap klu trtol=1",
        ".control",
        *control,
        ".endc",
    ])


# ------------------------------------------------------------------------------
# Probe records and crossings
# ------------------------------------------------------------------------------

@dataclass
class Probe:
    cycle: int
    path: str
    asked: float
    decision: int


def read_probes(text: str, expected: int) -> list:
    """The "probe" lines of a crossing run, in order; any unreadable one fails."""
    probes = []
    for line in text.splitlines():
        if not line.startswith("probe"):
            continue
        match = _PROBE.match(line.strip())
        if not match:
            raise SpiceError(f"unreadable probe line: {line!r}")
        cycle, path, asked, decision = match.groups()
        try:
            value = float(decision)
            probe = Probe(int(cycle), path, float(asked), int(value))
        except ValueError:
            raise SpiceError(f"unreadable probe line: {line!r}") from None
        if path not in ("a", "b") or value not in (0.0, 1.0) or not math.isfinite(probe.asked):
            raise SpiceError(f"unreadable probe line: {line!r}")
        probes.append(probe)
    if len(probes) != expected:
        raise SpiceError(f"crossing run printed {len(probes)} probes, expected {expected}")
    return probes


def flip(delays, decisions, tolerance: float = FLIP_TOLERANCE) -> tuple:
    """Delay where decisions turn from 0 (target before the crossing) to 1,
    as the threshold with the fewest disagreeing decisions, and the width of
    the span it is known to. Disagreeing decisions are allowed only within
    TOLERANCE of the threshold; others fail, and so does a record without
    both decisions."""
    delays = np.asarray(delays, dtype=float)
    decisions = np.asarray(decisions)
    if delays.ndim != 1 or delays.shape != decisions.shape or len(delays) < 2:
        raise SpiceError("a flip needs at least two probes with one decision each")
    if not np.all(np.isfinite(delays)) or not np.all(np.isin(decisions, (0, 1))):
        raise SpiceError("probe delays or decisions are not readable")
    if decisions.all() or not decisions.any():
        raise SpiceError("the decisions never flip: stuck at "
                         f"{int(decisions[0])} over {delays.min():.4e} to {delays.max():.4e} s")
    order = np.argsort(delays, kind="stable")
    delays, decisions = delays[order], decisions[order]
    errors = [np.count_nonzero(decisions[:cut]) + np.count_nonzero(decisions[cut:] == 0)
              for cut in range(1, len(delays))]
    cut = 1 + int(np.argmin(errors))
    middle = 0.5 * (delays[cut - 1] + delays[cut])
    wrong = np.concatenate((delays[:cut][decisions[:cut] == 1],
                            delays[cut:][decisions[cut:] == 0]))
    spread = float(np.max(np.abs(wrong - middle))) if len(wrong) else 0.0
    if spread > tolerance:
        raise SpiceError(f"decisions disagree with one threshold: {len(wrong)} probes "
                         f"up to {spread * 1e12:.1f} ps from {middle:.5e} s")
    return middle, max(delays[cut] - delays[cut - 1], 2 * spread)


def rising_after(times, start, end):
    inside = times[(times > start) & (times < end)]
    return float(inside[0]) if len(inside) else None


@dataclass
class Crossings:
    vdd: float
    t_a: float
    t_b: float
    gap_a: float
    gap_b: float
    filter_a: float
    filter_b: float
    asked_a: tuple = ()
    asked_b: tuple = ()
    scatter_a: float = 0.0
    scatter_b: float = 0.0
    slope_a: float = float("nan")
    slope_b: float = float("nan")
    cpu_s: float = 0.0
    steps: dict = field(default_factory=dict)


def crossings(wave: dict, probes: list, starts, slope_cycles: int, vdd: float) -> Crossings:
    """Effective crossings from the probes, as target delay after d0 rising;
    filter crossings at
    the drive frequency from the last cycle and, with fast cycles, their
    slope against the logarithm of frequency."""
    time = wave["time"]
    d0 = measure.edge_times(time, wave["dmid"], 0.0)
    target = measure.edge_times(time, wave["v(target)"], vdd / 2)
    zero = {path: measure.edge_times(time, wave[f"diff_{path}"], 0.0) for path in "ab"}

    def cycle_times(cycle):
        start, stop = starts[cycle], starts[cycle + 1]
        edge = rising_after(d0, start, start + (stop - start) / 2)
        if edge is None:
            raise SpiceError(f"d0 did not rise in drive cycle {cycle}")
        return edge, stop - start

    def filter_at(cycle):
        edge, period = cycle_times(cycle)
        found = {path: rising_after(zero[path], edge, edge + period / 2) for path in "ab"}
        if None in found.values():
            raise SpiceError(f"a filter difference did not cross zero in drive cycle {cycle}")
        return {path: value - edge for path, value in found.items()}

    # Single edges read off the waveform scatter by a few ps, more than the
    # search's last step, so the flip is found in asked delays and moved by
    # the mean skew of the target edge against d0.
    result, asked, skews = {}, {}, {}
    for path in "ab":
        wanted, decisions, skew = [], [], []
        for probe in (p for p in probes if p.path == path):
            edge, period = cycle_times(probe.cycle)
            fired = rising_after(target, edge - period / 8, edge + period / 2)
            if fired is None:
                raise SpiceError(f"no target edge in drive cycle {probe.cycle}")
            wanted.append(probe.asked)
            decisions.append(probe.decision)
            skew.append(fired - edge - probe.asked)
        middle, gap = flip(wanted, decisions)
        asked[path] = (middle - gap / 2, middle + gap / 2)
        skews[path] = float(np.std(skew))
        result[path] = (middle + float(np.mean(skew)), gap)

    last = filter_at(len(starts) - 2)
    slopes = {"a": float("nan"), "b": float("nan")}
    if slope_cycles:
        fast = filter_at(slope_cycles - 1)
        step = math.log(1 + SLOPE_STEP)
        slopes = {path: (fast[path] - last[path]) / step for path in "ab"}
    return Crossings(vdd=vdd, t_a=result["a"][0], t_b=result["b"][0],
                     gap_a=result["a"][1], gap_b=result["b"][1],
                     filter_a=last["a"], filter_b=last["b"],
                     asked_a=asked["a"], asked_b=asked["b"],
                     scatter_a=skews["a"], scatter_b=skews["b"],
                     slope_a=slopes["a"], slope_b=slopes["b"])


def measure_crossings(corner: Corner, search: Search, name: str,
                      f_dco: float = F_DCO) -> Crossings:
    t_drv = DIVIDE / f_dco
    data = f"{name}.txt"
    run = run_paused(corner, name, crossing_deck(t_drv, search, data), levels=FE_LEVELS)
    probes = read_probes(run.log, 2 * search.probes())
    wave = measure.read_wrdata(corner.workdir / data)
    supply = float(np.median(wave["v(vdd)"]))
    if abs(supply - corner.vdd) > 1e-3:
        raise SpiceError(f"{name} ran at {supply:.4f} V, not {corner.vdd:g} V")
    starts = cycle_starts(t_drv, search.slope_cycles, search.cycles())
    try:
        result = crossings(wave, probes, starts, search.slope_cycles, supply)
    except SpiceError as error:
        # a caller that searches again counts this run too
        error.cpu_s = run.cpu_s
        raise
    result.cpu_s = run.cpu_s
    return result


# ------------------------------------------------------------------------------
# Target polynomial
# ------------------------------------------------------------------------------

_LOCALPARAM = re.compile(r"localparam\s+int\s+(\w+)\s*=\s*([^;]+);")


def package_values(text: str) -> dict:
    """Integer localparams of the p5 package, with << and + resolved."""
    values = {}
    for name, expression in _LOCALPARAM.findall(text):
        expression = expression.strip()
        if not re.fullmatch(r"[\w\s()<>+\-*]+", expression):
            raise ValueError(f"{name}: cannot read {expression!r}")
        tokens = re.findall(r"[A-Za-z_]\w*", expression)
        for token in tokens:
            if token not in values:
                raise ValueError(f"{name}: {token} is not defined before it")
        try:
            values[name] = int(eval(expression, {"__builtins__": {}}, dict(values)))
        except (SyntaxError, TypeError, ValueError) as error:
            raise ValueError(f"{name}: cannot read {expression!r}: {error}") from None
    return values


def p5_slope(text: str) -> float:
    """dtheta_A/du of p5 at the middle of its fitted range, in codes per code,
    with a1 = c1 = 1 (their reset values)."""
    values = package_values(text)
    need = ["FRAC_BITS", "U_SHIFT", "P1"]
    missing = [name for name in need if name not in values]
    if missing:
        raise ValueError("p5 package lacks " + ", ".join(missing))
    return values["P1"] / 2 ** (values["FRAC_BITS"] + values["U_SHIFT"])


# ------------------------------------------------------------------------------
# Lock point
# ------------------------------------------------------------------------------

@dataclass
class Point:
    """One supply: effective crossings after d0 rising at F0, their slopes
    against ln f, and the target path offset (seconds)."""
    t_a: float
    t_b: float
    slope_a: float
    slope_b: float
    offset: float

    def codes(self, log_f: float, f0: float = F_DCO) -> tuple:
        scale = CODES * f0 * math.exp(log_f) / DIVIDE
        return ((self.t_a + self.slope_a * log_f - self.offset) * scale,
                (self.t_b + self.slope_b * log_f - self.offset) * scale)

    def gains(self, log_f: float, f0: float = F_DCO) -> tuple:
        """d code / d ln f of A and B."""
        scale = CODES * f0 * math.exp(log_f) / DIVIDE
        a, b = self.codes(log_f, f0)
        return a + self.slope_a * scale, b + self.slope_b * scale


def _check_point(point: Point):
    for name in ("t_a", "t_b", "slope_a", "slope_b", "offset"):
        if not math.isfinite(getattr(point, name)):
            raise ValueError(f"lock point input {name} is not finite")


def lock_log_f(point: Point, slope: float, c0: float, f0: float = F_DCO) -> float:
    """ln(f/F0) where A's code equals c0 + slope * B's code, both continuous."""
    _check_point(point)

    def error(log_f):
        a, b = point.codes(log_f, f0)
        return a - c0 - slope * b

    low, high = -0.2, 0.2
    if error(low) * error(high) > 0:
        raise ValueError("no lock point within 20% of the nominal frequency")
    for _ in range(200):
        middle = 0.5 * (low + high)
        if error(low) * error(middle) <= 0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


@dataclass
class Shift:
    continuous_ppm: float
    rounding_ppm: float
    a_ppm: float
    b_ppm: float
    path_ppm: float
    log_f_low: float
    log_f_high: float
    rounding_low_ppm: float = float("nan")
    rounding_high_ppm: float = float("nan")

    @property
    def shift_ppm(self) -> float:
        return abs(self.continuous_ppm) + self.rounding_ppm


def _ppm(log_f: float) -> float:
    return math.expm1(log_f) * 1e6


def supply_shift(low: Point, high: Point, slope: float, f0: float = F_DCO) -> Shift:
    """Lock-point move from LOW to HIGH supply, with theta_A = c0 + slope * phi_B.

    c0 puts the continuous lock at F0 midway between the supplies. An
    integer theta_A holds wherever it rounds back to itself, which spreads
    the lock over +-h codes of A, h = 0.5 / (1 - slope * K_B / K_A), so the
    worst pair of supplies adds 2h codes of A to the continuous move."""
    if not 0 <= slope < 1:
        raise ValueError(f"p5 slope {slope} gives no stable lock")
    terms = []
    for point in (low, high):
        _check_point(point)
        a, b = point.codes(0.0, f0)
        terms.append(a - slope * b)
    c0 = 0.5 * sum(terms)

    log_low = lock_log_f(low, slope, c0, f0)
    log_high = lock_log_f(high, slope, c0, f0)
    continuous = _ppm(log_high - log_low)

    def moved(**changes):
        point = Point(**{**low.__dict__, **changes})
        return _ppm(lock_log_f(point, slope, c0, f0) - log_low)

    spreads = []
    for point, log_f in ((low, log_low), (high, log_high)):
        gain_a, gain_b = point.gains(log_f, f0)
        loop = 1 - slope * gain_b / gain_a
        if gain_a <= 0 or loop <= 0:
            raise ValueError("the target follows B faster than A moves: no stable lock")
        spreads.append(0.5 / (loop * gain_a) * 1e6)
    return Shift(continuous_ppm=continuous, rounding_ppm=sum(spreads),
                 a_ppm=moved(t_a=high.t_a), b_ppm=moved(t_b=high.t_b),
                 path_ppm=moved(offset=high.offset),
                 log_f_low=log_low, log_f_high=log_high,
                 rounding_low_ppm=spreads[0], rounding_high_ppm=spreads[1])


def crossing_bound(low: Point, high: Point, slope: float, moves: dict,
                   f0: float = F_DCO) -> float:
    """Largest change of the continuous shift, in ppm, when each named
    crossing (low_a, low_b, high_a, high_b) moves by up to MOVES[name]
    seconds, from the shift's slope against each one."""
    base = supply_shift(low, high, slope, f0).continuous_ppm
    probe = 1e-12
    bound = 0.0
    for name, move in moves.items():
        side, path = name.split("_")
        if side not in ("low", "high") or path not in ("a", "b") or not move >= 0:
            raise ValueError(f"cannot bound a move of {name} by {move}")
        points = {"low": low, "high": high}
        moved = Point(**points[side].__dict__)
        setattr(moved, f"t_{path}", getattr(moved, f"t_{path}") + probe)
        points[side] = moved
        changed = supply_shift(points["low"], points["high"], slope, f0).continuous_ppm
        bound += abs(changed - base) / probe * move
    return bound


def halving_check(shift_ppm: float, halved_ppm: float, limit_ppm: float) -> tuple:
    """Move of the figure when the time step is halved, and what is allowed:
    a tenth of the figure's margin to its limit. Raises when it moves more."""
    for name, value in (("shift", shift_ppm), ("halved", halved_ppm), ("limit", limit_ppm)):
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
    moved = abs(halved_ppm - shift_ppm)
    allowed = abs(limit_ppm - shift_ppm) / 10
    if moved > allowed:
        raise SpiceError(f"halving the time step moved shift_ppm by {moved:.1f} ppm, "
                         f"over a tenth of its margin ({allowed:.1f} ppm)")
    return moved, allowed


# ------------------------------------------------------------------------------
# Accounting of the shift
# ------------------------------------------------------------------------------

# The parts are each computed with one input moved alone, so their sum
# misses the continuous move by the small cross terms only.
SUM_SHARE = 0.02
SUM_FLOOR = 2.0


def accounting(low: Point, high: Point, shift: Shift) -> dict:
    """Every part of the shift: the moves of A, B and the path in ps, the
    common shift (the crossings' common move against the target, positive
    when the crossings move later) and A against B, with the lock point's
    parts in ppm."""
    moves = {name: (getattr(high, key) - getattr(low, key)) * 1e12
             for name, key in (("a", "t_a"), ("b", "t_b"), ("path", "offset"))}
    return {"shift_ppm": shift.shift_ppm,
            "continuous_ppm": shift.continuous_ppm,
            "a_part_ppm": shift.a_ppm,
            "b_part_ppm": shift.b_ppm,
            "path_part_ppm": shift.path_ppm,
            "rounding_ppm": shift.rounding_ppm,
            "rounding_low_ppm": shift.rounding_low_ppm,
            "rounding_high_ppm": shift.rounding_high_ppm,
            "a_move_ps": moves["a"],
            "b_move_ps": moves["b"],
            "path_move_ps": moves["path"],
            "common_ps": (moves["a"] + moves["b"]) / 2 - moves["path"],
            "a_against_b_ps": moves["a"] - moves["b"]}


def accounting_check(parts: dict) -> None:
    """Raise unless the parts add up: A, B and the path to the continuous
    move, that and both roundings to the shift, the moves to the common
    shift and to A against B, and each part in the sense of its move (a
    later A crossing lowers the lock point, a later B crossing or target
    path raises it)."""
    need = ["shift_ppm", "continuous_ppm", "a_part_ppm", "b_part_ppm", "path_part_ppm",
            "rounding_ppm", "rounding_low_ppm", "rounding_high_ppm", "a_move_ps", "b_move_ps",
            "path_move_ps", "common_ps", "a_against_b_ps"]
    missing = [name for name in need if name not in parts]
    if missing:
        raise ValueError("accounting lacks " + ", ".join(missing))
    values = {name: float(parts[name]) for name in need}
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise ValueError("accounting figures are not finite: " + ", ".join(bad))

    ppm = [values[f"{name}_part_ppm"] for name in ("a", "b", "path")]
    if abs(sum(ppm) - values["continuous_ppm"]) > SUM_SHARE * sum(map(abs, ppm)) + SUM_FLOOR:
        raise ValueError(f"the parts add to {sum(ppm):.1f} ppm, the continuous move is "
                         f"{values['continuous_ppm']:.1f} ppm")
    if values["rounding_low_ppm"] < 0 or values["rounding_high_ppm"] < 0:
        raise ValueError("a rounding is negative")
    rounding = values["rounding_low_ppm"] + values["rounding_high_ppm"]
    if abs(rounding - values["rounding_ppm"]) > 0.01:
        raise ValueError(f"the roundings add to {rounding:.2f} ppm, not "
                         f"{values['rounding_ppm']:.2f} ppm")
    total = abs(values["continuous_ppm"]) + rounding
    if abs(total - values["shift_ppm"]) > 0.01:
        raise ValueError(f"continuous move and roundings give {total:.2f} ppm, the shift is "
                         f"{values['shift_ppm']:.2f} ppm")
    common = (values["a_move_ps"] + values["b_move_ps"]) / 2 - values["path_move_ps"]
    if abs(common - values["common_ps"]) > 0.01:
        raise ValueError(f"the moves give a common shift of {common:.2f} ps, not "
                         f"{values['common_ps']:.2f} ps")
    if abs(values["a_move_ps"] - values["b_move_ps"] - values["a_against_b_ps"]) > 0.01:
        raise ValueError("A against B is not A's move less B's")
    for name, sense in (("a", -1), ("b", 1), ("path", 1)):
        move, part = values[f"{name}_move_ps"], values[f"{name}_part_ppm"]
        if abs(move) > 0.5 and abs(part) > 1 and math.copysign(1, part) != sense * math.copysign(1, move):
            raise ValueError(f"{name}'s part of {part:.1f} ppm has the wrong sense for its move "
                             f"of {move:.2f} ps")


# ------------------------------------------------------------------------------
# Target code of A
# ------------------------------------------------------------------------------

def place_code(t_a: float, delay, selector_offset: float, f_dco: float = F_DCO,
               dtc_codes: int = 64) -> int:
    """The target code whose edge lands nearest T_A after d0: selector steps
    of T_DCO/8 each, the selector's offset, and DELAY(code) of the DTC."""
    values = (t_a, selector_offset, f_dco)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values) \
            or not t_a > 0 or not f_dco > 0:
        raise ValueError(f"code placement needs a crossing time, got {values}")
    code_time = DIVIDE / f_dco / CODES
    first = int(round((t_a - selector_offset - delay(0)) / code_time))
    best, miss = None, math.inf
    for code in range(max(first - 2 * dtc_codes, 0), min(first + 2 * dtc_codes, CODES - 1) + 1):
        edge = ((code // dtc_codes) * dtc_codes * code_time + selector_offset
                + delay(code % dtc_codes))
        if not math.isfinite(edge):
            raise ValueError(f"the DTC's delay at code {code % dtc_codes} is not finite")
        if abs(edge - t_a) < miss:
            best, miss = code, abs(edge - t_a)
    if best is None:
        raise ValueError(f"no target code lies near {t_a:.4g} s")
    return best
