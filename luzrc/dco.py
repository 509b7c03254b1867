# ==============================================================================
# dco.py     DCO testbench text, frequency, current and band plan
# ==============================================================================

import math
from dataclasses import dataclass

import numpy as np

from .ngspice import Corner, SpiceError, parse_figures, run_deck

BANDS = 32
FINE_CODES = 1024
TARGET_HZ = 28e6
LEVEL = "luzrc_dco.spice"
MIDDLE = (256, 767)

MAX_STEP = 0.18e-9
SETTLE_CYCLES = 4
COUNT_CYCLES = 2
START_S = 50e-9
PROBE = "v(xdco.xring.op0)"
ICTL = "@m.xdco.xdac.xmictl.msky130_fd_pr__nfet_01v8[id]"

# Frequency against control current is close to a power law
CURRENT_EXPONENT = 0.83
PROBE_LOW_HZ = 18e6
PROBE_AMPS = 5.5e-6          # control current for 28 MHz at tt

BITS = [f"band{k}" for k in range(4, -1, -1)] + [f"fine{k}" for k in range(9, -1, -1)]
SELECT = [f"sel_st{k}" for k in range(4, -1, -1)] + [f"sel_ph{k}" for k in range(2, -1, -1)]


# ------------------------------------------------------------------------------
# Testbench text
# ------------------------------------------------------------------------------

def code_bits(band: int, fine: int) -> dict:
    if not (0 <= band < BANDS and 0 <= fine < FINE_CODES):
        raise ValueError(f"code out of range: band {band}, fine {fine}")
    bits = {f"band{k}": (band >> k) & 1 for k in range(5)}
    bits.update({f"fine{k}": (fine >> k) & 1 for k in range(10)})
    return bits


def drive_level(bit: int, vdd: float) -> float:
    """The DC level in front of a code inverter, so that its output is BIT."""
    return 0.0 if bit else vdd


def code_drivers(band: int, fine: int, vdd: float) -> str:
    bits = code_bits(band, fine)
    lines = []
    for name in BITS:
        lines.append(f"Vc_{name} c_{name} 0 {drive_level(bits[name], vdd):.4g}")
        lines.append(f"Xc_{name} c_{name} 0 0 vload vload {name} sky130_fd_sc_hd__inv_2")
    return "\n".join(lines)


def phase_load() -> str:
    """The ring's own loads: divider, selector and output buffer.

    The selector is held on ph0 of state 0 through kit inverters, as the
    logic drives it. Divider outputs, the selected edge and the buffer
    output carry what their next stages present."""
    phases = " ".join(f"ph{k}" for k in range(8))
    states = " ".join(f"st{k}" for k in range(4, -1, -1))
    lines = [f"Xdiv ph0 {states} div_i div_q div_ib div_qb vload 0 luzrc_div32",
             f"Xsel {phases} {states} {' '.join(SELECT)} edge vload 0 luzrc_selector",
             "Xout ph0 clk_out vload 0 luzrc_outbuf",
             "Cclk clk_out 0 2p",
             "Xedge edge 0 0 vload vload edge_out sky130_fd_sc_hd__inv_2"]
    for name in ("div_i", "div_q", "div_ib", "div_qb"):
        lines.append(f"X{name} {name} 0 0 vload vload {name}_out sky130_fd_sc_hd__inv_2")
    for name in SELECT:
        lines.append(f"Vs_{name} s_{name} 0 {{vdd}}")
        lines.append(f"Xs_{name} s_{name} 0 0 vload vload {name} sky130_fd_sc_hd__inv_2")
    return "\n".join(lines)


def port_load() -> str:
    """Stand-ins for what the other blocks present on the bias outputs."""
    fet = "nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1"
    return "\n".join([
        f"Xcmpa ibias_cmpa ibias_cmpa 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 {fet}",
        f"Xcmpb ibias_cmpb ibias_cmpb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 {fet}",
        f"Xdtc idtc idtc vload vload sky130_fd_pr__pfet_01v8 L=1 W=4 {fet}",
        f"Xref 0 vref 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 {fet}",
    ])


def bench_text(band: int, fine: int, vdd: float, loads: bool = True, trtol=None) -> str:
    codes = " ".join(BITS)
    phases = " ".join(f"ph{k}" for k in range(8))
    return "\n".join([
        ".option method=trap" + (f" trtol={trtol:g}" if trtol is not None else ""),
        "Vdco vdco 0 {vdd}",
        "Vload vload 0 {vdd}",
        "",
        "* codes through kit inverters",
        code_drivers(band, fine, vdd),
        "",
        "* DCO and its loads",
        f"Xdco {codes} {phases} idtc ibias_cmpa ibias_cmpb vref vdco 0 luzrc_dco",
        phase_load() if loads else "",
        port_load(),
    ])


# ------------------------------------------------------------------------------
# Frequency and control current at given codes and temperatures
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    band: int
    fine: int
    temp: float


@dataclass
class Result:
    point: Point
    f_hz: float
    supply_a: float


@dataclass
class Sweep:
    results: list
    cpu_s: float
    simulated_s: float


def result_file(corner: Corner, name: str):
    """A run's figures go to their own file, because ngspice's notes on the
    log can land in the middle of a printed line."""
    corner.workdir.mkdir(parents=True, exist_ok=True)
    path = corner.workdir / f"{name}.results"
    path.unlink(missing_ok=True)
    return path


def done(results) -> list:
    return ["let run_done = 1", f"print run_done >> {results}"]


def read_results(results, run) -> dict:
    """Figures of a finished run; a run that stopped early fails."""
    figures = parse_figures(results.read_text()) if results.is_file() else {}
    if figures.get("run_done") != 1:
        raise SpiceError(f"the run did not finish (see {run.deck.with_suffix('.log')})")
    return figures


def start_state(vdd: float) -> str:
    """Stage 0 held apart for the operating point before each run.

    From the symmetric operating point the ring took 170 ns to start at ss
    and -40 C; released from this state it runs from the first cycle."""
    return f".ic v(xdco.xring.op0)=0 v(xdco.xring.on0)={vdd:.4g}"


def stop_time(f_low_hz: float, cycles: int, settle: int = SETTLE_CYCLES) -> float:
    return START_S + (settle + cycles + 1) / f_low_hz


def code_control(point: Point, previous: dict, vdd: float) -> list:
    lines = [f"option temp={point.temp:g}"]
    for name, bit in code_bits(point.band, point.fine).items():
        if previous.get(name) != bit:
            lines.append(f"alter vc_{name} dc={drive_level(bit, vdd):.4g}")
    return lines


def point_control(index: int, point: Point, previous: dict, vdd: float, tstop: float,
                  cycles: int, step: float, results, settle: int = SETTLE_CYCLES) -> list:
    # The period settles by about a factor of 8 a cycle once the ring runs,
    # so counting starts after SETTLE whole cycles (4 leave about 5 ppm).
    first, last = settle + 1, settle + 1 + cycles
    # A failed meas keeps no vector here, because every plot is destroyed
    # after its point, so a ring that stops makes the let fail loudly.
    return code_control(point, previous, vdd) + [
        f"tran {step:.4g} {tstop:.4g} 0 {step:.4g}",
        f"meas tran t_first when {PROBE}={vdd / 2:.4g} rise={first}",
        f"meas tran t_last when {PROBE}={vdd / 2:.4g} rise={last}",
        "meas tran i_avg avg i(vdco) from=t_first to=t_last",
        f"let freq_{index} = {cycles}/(t_last - t_first)",
        f"let supply_{index} = -i_avg",
        f"print freq_{index} supply_{index} >> {results}",
        "destroy all",
    ]


def measure(corner: Corner, points, name: str = "dco", f_low_hz=20e6,
            cycles: int = COUNT_CYCLES, step: float = MAX_STEP,
            settle: int = SETTLE_CYCLES, trtol=None) -> Sweep:
    """One ngspice run through every point, in the order given, on the
    ring's real loads. F_LOW_HZ (one value, or one a point) sets each run's
    length, so a point below it fails rather than returning a frequency
    counted over too few cycles. TRTOL, when given, replaces ngspice's own."""
    points, lows = checked_points(points, f_low_hz, step)
    stops = [stop_time(low, cycles, settle) for low in lows]
    first = points[0]
    header = [bench_text(first.band, first.fine, corner.vdd, trtol=trtol)]
    return sweep_run(corner, points, name, header, stops, cycles, step, settle)


def checked_points(points, f_low_hz, step: float) -> tuple:
    """The points as a list and one lowest frequency a point, or ValueError."""
    points = list(points)
    if not points:
        raise ValueError("no points to measure")
    if not 0 < step <= MAX_STEP:
        raise ValueError(f"time step {step:g} s lies outside (0, {MAX_STEP:g}]")
    lows = list(f_low_hz) if isinstance(f_low_hz, (list, tuple)) else [f_low_hz] * len(points)
    if len(lows) != len(points) or not all(low > 0 for low in lows):
        raise ValueError("one positive lowest frequency a point is needed")
    return points, lows


def sweep_run(corner: Corner, points, name: str, header: list, stops: list, cycles: int,
              step: float, settle: int) -> Sweep:
    """One ngspice run through every point after the deck lines HEADER."""
    results = result_file(corner, name)
    first = points[0]
    control, previous = [], code_bits(first.band, first.fine)
    for index, point in enumerate(points):
        control += point_control(index, point, previous, corner.vdd, stops[index], cycles, step,
                                 results, settle)
        previous = code_bits(point.band, point.fine)
    body = "\n".join([*header, start_state(corner.vdd), "", ".control", "set num_threads=1",
                      "set numdgt=10", *control, *done(results), ".endc"])
    run = run_deck(corner, name, body, levels=(LEVEL,))
    figures = read_results(results, run)

    found = []
    for index, point in enumerate(points):
        f_hz = figures.get(f"freq_{index}")
        supply = figures.get(f"supply_{index}")
        if not isinstance(f_hz, float) or not isinstance(supply, float) or not f_hz > 0:
            raise SpiceError(f"{name}: no frequency at band {point.band}, fine {point.fine}, "
                             f"{point.temp:g} C (see {run.deck.with_suffix('.log')})")
        found.append(Result(point, f_hz, supply))
    return Sweep(found, run.cpu_s, sum(stops))


# The last counted rise came 3.94 to 4.03 periods after release at every
# sign-off corner (settle 3, count 1), because op0 starts its first rise at
# once. A quarter period covers that.
RELEASE_PERIODS = 0.25


def ring_runs(corner: Corner, points, name: str, f_low_hz, cycles: int = 1,
              settle: int = 3, step: float = MAX_STEP) -> Sweep:
    """Frequency and supply current at each point, counted as measure counts
    them, from runs that end SETTLE + CYCLES + RELEASE_PERIODS periods of
    F_LOW_HZ after release."""
    points, lows = checked_points(points, f_low_hz, step)
    stops = [(settle + cycles + RELEASE_PERIODS) / low for low in lows]
    first = points[0]
    header = [".option klu", bench_text(first.band, first.fine, corner.vdd)]
    return sweep_run(corner, points, name, header, stops, cycles, step, settle)


def currents(corner: Corner, points, name: str = "dco_current") -> tuple:
    """Control current into the ring at each point, from operating points of
    the DCO alone (its loads draw nothing from ictl): ({point: amps}, cpu_s)."""
    return control_currents(corner, points, name, [])


def operating_currents(corner: Corner, points, name: str) -> tuple:
    """Control currents as currents gives them, solved with KLU: ({point: amps}, cpu_s)."""
    return control_currents(corner, points, name, [".option klu"])


def control_currents(corner: Corner, points, name: str, options: list) -> tuple:
    points = list(points)
    if not points:
        raise ValueError("no points to measure")
    first = points[0]
    results = result_file(corner, name)
    control, previous = [], code_bits(first.band, first.fine)
    for index, point in enumerate(points):
        control += code_control(point, previous, corner.vdd)
        control += ["op", f"let ictl_{index} = {ICTL}", f"print ictl_{index} >> {results}",
                    "destroy all"]
        previous = code_bits(point.band, point.fine)
    body = "\n".join([*options, bench_text(first.band, first.fine, corner.vdd, loads=False),
                      "", ".control", "set num_threads=1", "set numdgt=10", *control,
                      *done(results), ".endc"])
    run = run_deck(corner, name, body, levels=(LEVEL,))
    figures = read_results(results, run)
    found = {}
    for index, point in enumerate(points):
        value = figures.get(f"ictl_{index}")
        if not isinstance(value, float) or not value > 0:
            raise SpiceError(f"{name}: no control current at band {point.band}, "
                             f"fine {point.fine}, {point.temp:g} C")
        found[point] = value
    return found, run.cpu_s


# ------------------------------------------------------------------------------
# Fine code for a frequency
# ------------------------------------------------------------------------------

def fine_for(f_low: float, f_high: float, target_hz: float,
             low: int = 0, high: int = FINE_CODES - 1) -> float:
    """Fine code at TARGET_HZ by straight-line interpolation between two codes."""
    values = (f_low, f_high, target_hz)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) and v > 0 for v in values):
        raise ValueError(f"frequencies must be finite and positive: {values}")
    if not high > low:
        raise ValueError(f"codes out of order: {low} to {high}")
    if not f_high > f_low:
        raise SpiceError(f"fine code does not raise the frequency ({f_low:.6g} to {f_high:.6g} Hz)")
    return low + (high - low) * (target_hz - f_low) / (f_high - f_low)


def margin_pct(f_low: float, f_high: float, target_hz: float = TARGET_HZ) -> float:
    """How far TARGET_HZ lies inside [f_low, f_high], in % of the target; negative outside."""
    values = (f_low, f_high, target_hz)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) and v > 0 for v in values):
        raise ValueError(f"frequencies must be finite and positive: {values}")
    if not f_high > f_low:
        raise ValueError(f"fine range falls: {f_low:.6g} to {f_high:.6g} Hz")
    return min(f_high - target_hz, target_hz - f_low) / target_hz * 100


def best_band(ends: dict, temp: float, target_hz: float = TARGET_HZ) -> int:
    """Band whose fine range centres TARGET_HZ best at TEMP; the lower band wins a tie."""
    bands = sorted(band for band, at in ends if at == temp)
    if not bands:
        raise ValueError(f"no band measured at {temp:g} C")
    return max(bands, key=lambda band: (margin_pct(*ends[band, temp], target_hz), -band))


def overlap_pct(ends: dict, bands, temp: float) -> float:
    """Worst overlap of adjacent bands at TEMP, in % of the lower band's fine range."""
    bands = list(bands)
    if len(bands) < 2:
        raise ValueError("overlap needs two bands or more")
    if any(upper != lower + 1 for lower, upper in zip(bands, bands[1:])):
        raise ValueError(f"bands are not consecutive and rising: {bands}")
    worst = None
    for lower, upper in zip(bands, bands[1:]):
        f_low, f_high = ends[lower, temp]
        up_low, up_high = ends[upper, temp]
        if not (f_high > f_low and up_high > up_low):
            raise ValueError(f"fine range falls in band {lower} or {upper} at {temp:g} C")
        if not (up_low > f_low and up_high > f_high):
            raise ValueError(f"band {upper} does not lie above band {lower} at {temp:g} C")
        share = (f_high - up_low) / (f_high - f_low) * 100
        worst = share if worst is None else min(worst, share)
    return worst


# ------------------------------------------------------------------------------
# Frequency against control current
# ------------------------------------------------------------------------------

@dataclass
class Curve:
    """ln f as a polynomial in ln(I / i_ref), fitted at one temperature."""
    coefficients: tuple
    i_ref: float
    residual_ppm: float
    span: tuple = (0.0, math.inf)

    # a curve is read at most this far past its outermost points
    REACH = 1.05

    def hz(self, amps: float) -> float:
        if not amps > 0:
            raise ValueError(f"control current must be positive: {amps}")
        if not self.span[0] / self.REACH <= amps <= self.span[1] * self.REACH:
            raise ValueError(f"{amps:.4g} A lies outside the curve's runs "
                             f"({self.span[0]:.4g} to {self.span[1]:.4g} A)")
        return math.exp(np.polyval(self.coefficients, math.log(amps / self.i_ref)))

    def amps(self, f_hz: float) -> float:
        """Current that gives F_HZ, by bisection over the fitted, rising curve."""
        low, high = math.log(0.5), math.log(2.0)
        target = math.log(f_hz)
        value = lambda x: np.polyval(self.coefficients, x) - target
        if value(low) > 0 or value(high) < 0:
            raise ValueError(f"{f_hz:.6g} Hz lies outside the fitted curve")
        for _ in range(80):
            mid = (low + high) / 2
            low, high = (mid, high) if value(mid) < 0 else (low, mid)
        return self.i_ref * math.exp((low + high) / 2)

    def exponent(self, amps: float) -> float:
        """d ln f / d ln I at AMPS."""
        slope = np.polyder(np.asarray(self.coefficients))
        return float(np.polyval(slope, math.log(amps / self.i_ref)))


def fit_curve(pairs) -> Curve:
    """Curve through (amps, hz) pairs: a line for two points, a parabola for three or more.
    Frequency must rise with current over the points."""
    pairs = sorted(pairs)
    if len(pairs) < 2:
        raise ValueError("a curve needs two points or more")
    amps = np.array([a for a, _ in pairs], dtype=float)
    hz = np.array([f for _, f in pairs], dtype=float)
    if not (np.all(np.isfinite(amps)) and np.all(np.isfinite(hz)) and np.all(amps > 0)
            and np.all(hz > 0)):
        raise ValueError("currents and frequencies must be finite and positive")
    if np.any(np.diff(amps) <= 0) or np.any(np.diff(hz) <= 0):
        raise ValueError("frequency does not rise with control current")
    i_ref = float(np.exp(np.mean(np.log(amps))))
    x, y = np.log(amps / i_ref), np.log(hz)
    coefficients = np.polyfit(x, y, 1 if len(pairs) == 2 else 2)
    residual = float(np.max(np.abs(np.polyval(coefficients, x) - y))) * 1e6
    curve = Curve(tuple(float(c) for c in coefficients), i_ref, residual,
                  (float(amps[0]), float(amps[-1])))
    grid = np.linspace(x[0], x[-1], 50)
    if np.any(np.polyval(np.polyder(coefficients), grid) <= 0):
        raise ValueError("fitted frequency does not rise over the measured currents")
    return curve


def code_for(table: dict, amps: float) -> float:
    """Fine code at AMPS by interpolation in {fine: amps} of one band; may lie
    outside 0..1023 by extrapolation from the nearest two codes."""
    codes = sorted(table)
    if len(codes) < 2:
        raise ValueError("a band needs two fine codes or more")
    values = [table[code] for code in codes]
    if any(b <= a for a, b in zip(values, values[1:])):
        raise ValueError("control current does not rise with the fine code")
    for k in range(len(codes) - 1):
        if amps <= values[k + 1] or k == len(codes) - 2:
            low, high = codes[k], codes[k + 1]
            return low + (high - low) * (amps - table[low]) / (table[high] - table[low])
    raise AssertionError("unreachable")


def accepted_bands(tables: dict, amps: float, middle=MIDDLE) -> list:
    """Bands whose settled code for AMPS lies in the middle half: {band: {fine: amps}}."""
    return sorted(band for band, table in tables.items()
                  if middle[0] <= code_for(table, amps) <= middle[1])


# ------------------------------------------------------------------------------
# Preset for the loop bench
# ------------------------------------------------------------------------------

@dataclass
class Tuning:
    band: int
    fine: float
    f_hz: float
    hz_per_code: float
    cpu_s: float


def nearest_band(corner: Corner, temp: float, target_hz: float, name: str) -> tuple:
    """Band whose fine range best centres TARGET_HZ at TEMP, its fine table and
    the current that the target needs.

    Operating points of every band's fine range (no ring runs) are taken
    first. One ring run at the mid-scale code nearest the typical current
    gives the frequency at a known current, and the power law gives the
    target current."""
    points = [Point(band, fine, temp) for band in range(BANDS) for fine in (0, 512, 1023)]
    found, cpu = currents(corner, points, name + "_current")
    probe = min((point for point in points if point.fine == 512),
                key=lambda point: abs(math.log(found[point] / PROBE_AMPS)))
    sweep = measure(corner, [probe], name + "_probe", f_low_hz=PROBE_LOW_HZ)
    target = found[probe] * (target_hz / sweep.results[0].f_hz) ** (1 / CURRENT_EXPONENT)
    tables = {band: {fine: found[Point(band, fine, temp)] for fine in (0, 512, 1023)}
              for band in range(BANDS)}
    centre = (FINE_CODES - 1) / 2
    band = min(tables, key=lambda b: (abs(code_for(tables[b], target) - centre), b))
    return band, tables[band], target, sweep.cpu_s + cpu


def preset(corner: Corner, target_hz: float = TARGET_HZ, name: str = "dco_preset") -> Tuning:
    """Band and fine code that give TARGET_HZ at the corner's own temperature."""
    temp = corner.temp
    band, table, target, cpu = nearest_band(corner, temp, target_hz, name)
    guess = int(round(code_for(table, target)))
    if not 0 <= guess < FINE_CODES:
        raise SpiceError(f"{target_hz / 1e6:g} MHz lies in no band at {temp:g} C "
                         f"(band {band} needs fine code {guess})")
    low = min(max(guess - 32, 0), FINE_CODES - 65)
    sweep = measure(corner, [Point(band, low, temp), Point(band, low + 64, temp)],
                    name + "_bracket")
    cpu += sweep.cpu_s
    f_low, f_high = (result.f_hz for result in sweep.results)
    fine = fine_for(f_low, f_high, target_hz, low, low + 64)
    fine = min(max(fine, 0.0), FINE_CODES - 1.0)
    slope = (f_high - f_low) / 64
    f_hz = f_low + slope * (fine - low)
    return Tuning(band, fine, f_hz, slope, cpu)


# ------------------------------------------------------------------------------
# Phase spacing
# ------------------------------------------------------------------------------

def spacing_error(edges, period: float) -> float:
    """Worst error of the eight spacings against PERIOD/8: EDGES are the rising
    edges of ph1 to ph7 after the ph0 edge at time 0."""
    edges = list(edges)
    if len(edges) != 7 or not (isinstance(period, (int, float)) and period > 0):
        raise ValueError("spacing needs seven phase edges and a positive period")
    times = [0.0] + edges + [period]
    if any(not isinstance(t, (int, float)) or not math.isfinite(t) for t in times):
        raise ValueError("phase edges must be finite numbers")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("phase edges are out of order")
    return max(abs(later - earlier - period / 8) for earlier, later in zip(times, times[1:]))


def phase_spacing(corner: Corner, band: int, fine: int, temp: float,
                  name: str = "dco_phases", f_low_hz: float = 20e6) -> tuple:
    """Worst error of the eight rising-edge spacings against T/8, in seconds.

    The edges are timed on a fine time step, because at the frequency step
    the interpolated crossing of a sharp phase edge is off by 100 ps or more."""
    first = 3
    tstop = START_S + (first + 3) / f_low_hz
    half = corner.vdd / 2
    control = [f"option temp={temp:g}", f"tran 0.02n {tstop:.4g}",
               f"meas tran t_a when v(ph0)={half:.4g} rise={first} from={START_S:.4g}",
               f"meas tran t_b when v(ph0)={half:.4g} rise={first + 1} from={START_S:.4g}"]
    for k in range(1, 8):
        control.append(f"meas tran t_{k} when v(ph{k})={half:.4g} rise=1 from=t_a")
    results = result_file(corner, name)
    control.append("let period = t_b - t_a")
    control.append(f"print period >> {results}")
    for k in range(1, 8):
        control.append(f"let edge_{k} = t_{k} - t_a")
        control.append(f"print edge_{k} >> {results}")
    body = "\n".join([bench_text(band, fine, corner.vdd), start_state(corner.vdd), "",
                      ".control", "set num_threads=1", "set numdgt=10", *control,
                      *done(results), ".endc"])
    run = run_deck(corner, name, body, levels=(LEVEL,))
    figures = read_results(results, run)
    period = figures.get("period")
    edges = [figures.get(f"edge_{k}") for k in range(1, 8)]
    if period is None or any(edge is None for edge in edges):
        raise SpiceError(f"{name}: phases not timed (see {run.deck.with_suffix('.log')})")
    return spacing_error(edges, period), run.cpu_s
