# ==============================================================================
# dco.py     DCO testbench text and frequency measurement
# ==============================================================================

from dataclasses import dataclass

from .ngspice import Corner, SpiceError, run_deck

BANDS = 32
FINE_CODES = 1024
TARGET_HZ = 28e6
LEVEL = "luzrc_dco.spice"

MAX_STEP = "0.7n"
SETTLE_CYCLES = 2
COUNT_CYCLES = 8
START_S = 0.1e-6
PROBE = "v(xdco.xring.op0)"

BITS = [f"band{k}" for k in range(4, -1, -1)] + [f"fine{k}" for k in range(9, -1, -1)]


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
    """Load on the eight phases.

    Kit inverters plus capacitors stand in for the selector (about 15 fF a
    phase) and, on ph0, for the divider clock and the output buffer (about
    30 fF more). Swap this text for the real cells to load the ring with them."""
    lines = []
    for k in range(8):
        lines.append(f"Xsel{k} ph{k} 0 0 vload vload sel{k} sky130_fd_sc_hd__inv_2")
        lines.append(f"Csel{k} ph{k} 0 11f")
    lines.append("Xdiv ph0 0 0 vload vload div_clk sky130_fd_sc_hd__inv_2")
    lines.append("Xout ph0 0 0 vload vload out_in sky130_fd_sc_hd__inv_2")
    lines.append("Cdivout ph0 0 22f")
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


def bench_text(band: int, fine: int, vdd: float) -> str:
    codes = " ".join(BITS)
    phases = " ".join(f"ph{k}" for k in range(8))
    return "\n".join([
        ".option method=trap",
        "Vdco vdco 0 {vdd}",
        "Vload vload 0 {vdd}",
        "",
        "* codes through kit inverters",
        code_drivers(band, fine, vdd),
        "",
        "* DCO and its loads",
        f"Xdco {codes} {phases} idtc ibias_cmpa ibias_cmpb vref vdco 0 luzrc_dco",
        phase_load(),
        port_load(),
    ])


# ------------------------------------------------------------------------------
# Frequency at given codes and temperatures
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


def stop_time(f_low_hz: float, cycles: int) -> float:
    return START_S + (SETTLE_CYCLES + cycles + 1) / f_low_hz


def point_control(index: int, point: Point, previous: dict, vdd: float, tstop: float,
                  cycles: int) -> list:
    lines = [f"option temp={point.temp:g}"]
    for name, bit in code_bits(point.band, point.fine).items():
        if previous.get(name) != bit:
            lines.append(f"alter vc_{name} dc={drive_level(bit, vdd):.4g}")
    first, last = SETTLE_CYCLES, SETTLE_CYCLES + cycles
    # A failed meas keeps no vector here, because every plot is destroyed
    # after its point, so a ring that stops makes the let fail loudly.
    lines += [
        f"tran {MAX_STEP} {tstop:.4g}",
        f"meas tran t_first when {PROBE}={vdd / 2:.4g} rise={first} from={START_S:.4g}",
        f"meas tran t_last when {PROBE}={vdd / 2:.4g} rise={last} from={START_S:.4g}",
        "meas tran i_avg avg i(vdco) from=t_first to=t_last",
        f"let f_point = {cycles}/(t_last - t_first)",
        "let i_point = -i_avg",
        f"echo freq_{index} = $&f_point",
        f"echo supply_{index} = $&i_point",
        "destroy all",
    ]
    return lines


def measure(corner: Corner, points, name: str = "dco", f_low_hz: float = 20e6,
            cycles: int = COUNT_CYCLES) -> Sweep:
    """One ngspice run through every point, in the order given.

    F_LOW_HZ sets the run length, so a point below it fails rather than
    returning a frequency counted over too few cycles."""
    points = list(points)
    if not points:
        raise ValueError("no points to measure")
    tstop = stop_time(f_low_hz, cycles)
    first = points[0]
    control, previous = [], code_bits(first.band, first.fine)
    for index, point in enumerate(points):
        control += point_control(index, point, previous, corner.vdd, tstop, cycles)
        previous = code_bits(point.band, point.fine)
    body = "\n".join([bench_text(first.band, first.fine, corner.vdd), "",
                      ".control", "set num_threads=1", *control, ".endc"])
    run = run_deck(corner, name, body, levels=(LEVEL,))

    results = []
    for index, point in enumerate(points):
        f_hz = run.figures.get(f"freq_{index}")
        supply = run.figures.get(f"supply_{index}")
        if f_hz is None or supply is None or not f_hz > 0:
            raise SpiceError(f"{name}: no frequency at band {point.band}, fine {point.fine}, "
                             f"{point.temp:g} C (see {run.deck.with_suffix('.log')})")
        results.append(Result(point, f_hz, supply))
    return Sweep(results, run.cpu_s, tstop * len(points))


# ------------------------------------------------------------------------------
# Fine code for a frequency
# ------------------------------------------------------------------------------

def fine_for(f_low: float, f_high: float, target_hz: float,
             low: int = 0, high: int = FINE_CODES - 1) -> float:
    """Fine code at TARGET_HZ by straight-line interpolation between two codes."""
    if not f_high > f_low:
        raise SpiceError(f"fine code does not raise the frequency ({f_low:.6g} to {f_high:.6g} Hz)")
    return low + (high - low) * (target_hz - f_low) / (f_high - f_low)


@dataclass
class Tuning:
    band: int
    fine: float
    f_hz: float
    hz_per_code: float
    cpu_s: float


def fine_ends(corner: Corner, bands, temps, name: str, f_low_hz: float = 20e6) -> tuple:
    """Frequency at both ends of the fine range: {(band, temp): (f_low, f_high)}."""
    points = [Point(band, fine, temp) for temp in temps for band in bands
              for fine in (0, FINE_CODES - 1)]
    sweep = measure(corner, points, name, f_low_hz)
    found = {(result.point.band, result.point.temp, result.point.fine): result.f_hz
             for result in sweep.results}
    ends = {(band, temp): (found[band, temp, 0], found[band, temp, FINE_CODES - 1])
            for temp in temps for band in bands}
    return ends, sweep


def margin_pct(f_low: float, f_high: float, target_hz: float = TARGET_HZ) -> float:
    """How far TARGET_HZ lies inside [f_low, f_high], in % of the target; negative outside."""
    return min(f_high - target_hz, target_hz - f_low) / target_hz * 100


def best_band(ends: dict, temp: float, target_hz: float = TARGET_HZ) -> int:
    bands = sorted(band for band, at in ends if at == temp)
    if not bands:
        raise ValueError(f"no band measured at {temp:g} C")
    return max(bands, key=lambda band: margin_pct(*ends[band, temp], target_hz))


def nearest_band(corner: Corner, temp: float, target_hz: float, name: str) -> tuple:
    """Band whose mid-scale frequency is nearest the target, from a sparse band
    sweep and a check of its neighbours; the frequency rises with the band code."""
    sparse = [0, 6, 12, 18, 24, BANDS - 1]
    sweep = measure(corner, [Point(band, FINE_CODES // 2, temp) for band in sparse],
                    name + "_sparse", f_low_hz=12e6, cycles=4)
    freqs = [result.f_hz for result in sweep.results]
    guess = sparse[0]
    for low, high, f_low, f_high in zip(sparse, sparse[1:], freqs, freqs[1:]):
        if f_low <= target_hz <= f_high:
            guess = int(round(low + (high - low) * (target_hz - f_low) / (f_high - f_low)))
            break
        if target_hz > f_high:
            guess = high
    return guess, sweep.cpu_s


def preset(corner: Corner, target_hz: float = TARGET_HZ, name: str = "dco_preset") -> Tuning:
    """Band and fine code that give TARGET_HZ at the corner's own temperature.

    The band is the one whose fine range best centres the target; the fine
    code is interpolated from the range ends and refined at the estimate."""
    temp = corner.temp
    guess, cpu = nearest_band(corner, temp, target_hz, name)
    bands = [band for band in (guess - 1, guess, guess + 1) if 0 <= band < BANDS]
    ends, sweep = fine_ends(corner, bands, [temp], name + "_ends")
    cpu += sweep.cpu_s
    band = best_band(ends, temp, target_hz)
    f_low, f_high = ends[band, temp]
    if margin_pct(f_low, f_high, target_hz) < 0:
        raise SpiceError(f"{target_hz / 1e6:g} MHz lies in no band near band {guess} at {temp:g} C")
    estimate = int(round(fine_for(f_low, f_high, target_hz)))

    check = measure(corner, [Point(band, estimate, temp)], name + "_check")
    cpu += check.cpu_s
    f_check = check.results[0].f_hz
    if target_hz < f_check:
        fine = fine_for(f_low, f_check, target_hz, 0, estimate) if estimate > 0 else 0.0
    else:
        fine = (fine_for(f_check, f_high, target_hz, estimate, FINE_CODES - 1)
                if estimate < FINE_CODES - 1 else float(FINE_CODES - 1))
    slope = (f_high - f_low) / (FINE_CODES - 1)
    return Tuning(band, fine, f_check + slope * (fine - estimate), slope, cpu)


# ------------------------------------------------------------------------------
# Phase spacing
# ------------------------------------------------------------------------------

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
    control.append("let period = t_b - t_a")
    control.append("echo period = $&period")
    for k in range(1, 8):
        control.append(f"let edge_{k} = t_{k} - t_a")
        control.append(f"echo edge_{k} = $&edge_{k}")
    body = "\n".join([bench_text(band, fine, corner.vdd), "", ".control", "set num_threads=1",
                      *control, ".endc"])
    run = run_deck(corner, name, body, levels=(LEVEL,))
    period = run.figures.get("period")
    edges = [0.0] + [run.figures.get(f"edge_{k}") for k in range(1, 8)] + [period]
    if period is None or any(edge is None for edge in edges):
        raise SpiceError(f"{name}: phases not timed (see {run.deck.with_suffix('.log')})")
    worst = max(abs(later - earlier - period / 8) for earlier, later in zip(edges, edges[1:]))
    return worst, run.cpu_s
