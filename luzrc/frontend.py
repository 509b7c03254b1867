# ==============================================================================
# frontend.py     effective crossings of filters A and B
# ==============================================================================

from dataclasses import dataclass, field

import numpy as np

from luzrc.ngspice import Corner, SpiceError, run_deck

LEVELS = ("luzrc_frontend.spice",)
DIVIDE = 32
EDGE = 10e-9
RISE = 100e-12
WIDTH = 18e-9
SETTLE = 6
IDLE_DEG = 150.0


@dataclass
class Crossings:
    f_dco: float
    t_drv: float
    t_a: float
    t_b: float
    phase_a_deg: float
    phase_b_deg: float
    filter_a_deg: float
    filter_b_deg: float
    runs: int
    cpu_s: float
    steps: dict = field(default_factory=dict)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def _pwl(points):
    return " ".join(f"{t:.12e} {v}" for t, v in points)


def _drive(t_drv):
    """Source waveforms of i, q, ib, qb for one drive cycle, repeated."""
    def square(start, falls):
        first, second = ("{vdd}", "0") if falls else ("0", "{vdd}")
        return _pwl([(0, first), (start, first), (start + RISE, second),
                     (start + t_drv / 2, second), (start + t_drv / 2 + RISE, first), (t_drv, first)])
    return "\n".join([
        f"vsi  si  0 pwl({square(EDGE, True)}) r=0",
        f"vsib sib 0 pwl({square(EDGE, False)}) r=0",
        f"vsq  sq  0 pwl({square(EDGE + t_drv / 4, True)}) r=0",
        f"vsqb sqb 0 pwl({square(EDGE + t_drv / 4, False)}) r=0",
    ])


def _target(t_drv, delays):
    """One target pulse per drive cycle, DELAYS after the source edge of I."""
    points = [(0.0, "{vdd}")]
    for cycle, delay in enumerate(delays):
        start = cycle * t_drv + EDGE + delay
        points += [(start, "{vdd}"), (start + RISE, "0"),
                   (start + WIDTH, "0"), (start + WIDTH + RISE, "{vdd}")]
    return f"vst st 0 pwl({_pwl(points)})"


def stimulus(drive, target):
    """Front end on the bias cell, with its drive and target sources through
    kit inverters and its decisions loaded by kit inverters."""
    return f"""
vfe   vfe   0 {{vdd}}
vstim vstim 0 {{vdd}}
xbias ibias_dco ibias_a ibias_b vref vfe 0 luzrc_bias
xdco  ibias_dco ibias_dco 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
{drive}
{target}
xdi  si  0 0 vstim vstim i      sky130_fd_sc_hd__inv_2
xdib sib 0 0 vstim vstim ib     sky130_fd_sc_hd__inv_2
xdq  sq  0 0 vstim vstim q      sky130_fd_sc_hd__inv_2
xdqb sqb 0 0 vstim vstim qb     sky130_fd_sc_hd__inv_2
xdt  st  0 0 vstim vstim target sky130_fd_sc_hd__inv_2
xfe i q ib qb target ibias_a ibias_b vref dec_a dec_b vfe 0 luzrc_frontend
xla dec_a 0 0 vstim vstim la sky130_fd_sc_hd__inv_2
xlb dec_b 0 0 vstim vstim lb sky130_fd_sc_hd__inv_2
"""


def _deck(t_drv, delays, data):
    cycles = len(delays)
    return stimulus(_drive(t_drv), _target(t_drv, delays)) + f""".option method=trap trtol=1
.tran 0.1n {cycles * t_drv:.6e} 0 0.7n
.control
run
let dmid = v(xfe.da0) - (v(xfe.vdrv_hi) + v(xfe.vdrv_lo))/2
let diff_a = v(xfe.fa_p) - v(xfe.fa_n)
let diff_b = v(xfe.fb_p) - v(xfe.fb_n)
let tgt = v(target) - v(vfe)/2
let deca = v(dec_a)/v(vfe)
let decb = v(dec_b)/v(vfe)
set wr_singlescale
wrdata {data} dmid diff_a diff_b tgt deca decb
echo walk_cycles = {cycles}
.endc
"""


# ------------------------------------------------------------------------------
# Waveform reading
# ------------------------------------------------------------------------------

def _rising(time, wave):
    """Times where WAVE crosses zero upwards, linearly interpolated."""
    index = np.nonzero((wave[:-1] < 0) & (wave[1:] >= 0))[0]
    share = -wave[index] / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def _load(path):
    try:
        table = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise SpiceError(f"no waveform data in {path}: {error}") from error
    if table.ndim != 2 or table.shape[1] != 7 or len(table) < 100:
        raise SpiceError(f"waveform data in {path} has shape {table.shape}")
    return {name: table[:, k] for k, name in
            enumerate(["time", "dmid", "diff_a", "diff_b", "tgt", "deca", "decb"])}


def _first_after(times, start, end):
    inside = times[(times >= start) & (times < end)]
    return inside[0] if len(inside) else None


def decisions(wave, t_drv, cycles):
    """Per cycle: d0 rising time, target delay after it, and both decisions."""
    d0 = _rising(wave["time"], wave["dmid"])
    target = _rising(wave["time"], wave["tgt"])
    rows = []
    for cycle in range(cycles):
        start = cycle * t_drv
        edge = _first_after(d0, start, start + t_drv / 2)
        if edge is None:
            continue
        fire = _first_after(target, edge - t_drv / 4, edge + 3 * t_drv / 4)
        if fire is None:
            continue
        at = np.searchsorted(wave["time"], fire + t_drv / 2)
        if at >= len(wave["time"]):
            continue
        rows.append((cycle, edge, fire - edge, wave["deca"][at] > 0.5, wave["decb"][at] > 0.5))
    return rows


def flip(delays, decided, tolerance=1):
    """The delay where decisions turn from 0 to 1, between the two samples around it.

    Up to TOLERANCE disagreeing decisions are accepted, each at most one
    sample from the flip (an adjacent pair swapped), because the first decision after a run of equal ones can lean on
    the latch's previous state. Anything else (inverted, alternating, stuck
    or garbled decisions) raises SpiceError."""
    try:
        delays = np.asarray(delays, dtype=float)
        raw = np.asarray(decided, dtype=float)
    except (TypeError, ValueError) as error:
        raise SpiceError(f"decisions are not numbers: {error}") from error
    if delays.ndim != 1 or raw.ndim != 1 or len(delays) != len(raw):
        raise SpiceError(f"{len(np.atleast_1d(delays))} delays against "
                         f"{len(np.atleast_1d(raw))} decisions")
    if len(delays) < 4:
        raise SpiceError("too few decisions to find a flip")
    if not np.all(np.isfinite(delays)) or not np.all(np.isin(raw, (0.0, 1.0))):
        raise SpiceError("a delay is not finite or a decision is neither 0 nor 1")
    order = np.argsort(delays)
    delays, decided = delays[order], raw[order].astype(bool)
    if np.any(np.diff(delays) <= 0):
        raise SpiceError("two decisions share one delay")
    if decided[0] or not decided[-1]:
        raise SpiceError("decisions do not turn from 0 to 1 inside the window "
                         f"{delays[0]:.4e} to {delays[-1]:.4e} s")

    # Threshold with the fewest disagreeing decisions
    errors = [np.count_nonzero(decided[:cut]) + np.count_nonzero(~decided[cut:])
              for cut in range(1, len(delays))]
    cut = 1 + int(np.argmin(errors))
    early = np.nonzero(decided[:cut])[0]
    late = cut + np.nonzero(~decided[cut:])[0]
    stray = np.concatenate([cut - early, late - cut + 1])
    if len(stray) > tolerance or np.any(stray > tolerance + 1):
        raise SpiceError(f"{len(stray)} decisions disagree with a single flip "
                         f"near {delays[cut]:.4e} s")
    return 0.5 * (delays[cut - 1] + delays[cut])


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def _walk(corner, name, t_drv, offset, center_a, center_b, span, step):
    """Alternate cycles walk the target over A's window and B's window."""
    points = np.arange(-span, span + step / 2, step)
    idle = IDLE_DEG / 360 * t_drv
    delays = [idle] * (SETTLE - 2) + [center_a + offset, center_b + offset]
    for value in points:
        delays += [center_a + value + offset, center_b + value + offset]
    data = corner.workdir / f"{name}.txt"
    run = run_deck(corner, name, _deck(t_drv, delays, data.name), levels=LEVELS)
    rows = [row for row in decisions(_load(data), t_drv, len(delays)) if row[0] >= SETTLE]
    side_a = [row for row in rows if (row[0] - SETTLE) % 2 == 0]
    side_b = [row for row in rows if (row[0] - SETTLE) % 2 == 1]
    t_a = flip([row[2] for row in side_a], [row[3] for row in side_a])
    t_b = flip([row[2] for row in side_b], [row[4] for row in side_b])
    asked = np.array([delays[row[0]] - offset for row in rows])
    skew = float(np.mean(np.array([row[2] for row in rows]) - asked))
    return t_a, t_b, skew, run.cpu_s


def effective_crossings(corner: Corner, f_dco: float = 28e6, fine_step: float = 10e-12) -> Crossings:
    """Target delay after d0 rising at which each sampler's decision flips."""
    if not 20e6 < f_dco < 40e6:
        raise ValueError(f"DCO frequency {f_dco} Hz is outside 20 to 40 MHz")
    t_drv = DIVIDE / f_dco

    # filter crossings and the d0 delay
    probe_delays = [IDLE_DEG / 360 * t_drv] * (SETTLE + 2)
    data = corner.workdir / "frontend_probe.txt"
    run = run_deck(corner, "frontend_probe", _deck(t_drv, probe_delays, data.name), levels=LEVELS)
    cpu = run.cpu_s
    wave = _load(data)
    last = (SETTLE + 1) * t_drv
    d0 = _first_after(_rising(wave["time"], wave["dmid"]), last, last + t_drv / 2)
    if d0 is None:
        raise SpiceError("d0 of filter A does not rise in the probe run")
    cross_a = _first_after(_rising(wave["time"], wave["diff_a"]), d0, d0 + t_drv / 2)
    cross_b = _first_after(_rising(wave["time"], wave["diff_b"]), d0, d0 + t_drv / 2)
    if cross_a is None or cross_b is None:
        raise SpiceError("a filter difference does not cross zero rising after d0")
    offset = d0 - last - EDGE

    # coarse walk, then fine walk
    coarse_a, coarse_b, skew, seconds = _walk(corner, "frontend_coarse", t_drv, offset,
                                              cross_a - d0, cross_b - d0, 6e-9, 400e-12)
    cpu += seconds
    t_a, t_b, _, seconds = _walk(corner, "frontend_fine", t_drv, offset,
                                 coarse_a - skew, coarse_b - skew, 240e-12, fine_step)
    cpu += seconds

    return Crossings(f_dco=f_dco, t_drv=t_drv, t_a=t_a, t_b=t_b,
                     phase_a_deg=t_a / t_drv * 360, phase_b_deg=t_b / t_drv * 360,
                     filter_a_deg=(cross_a - d0) / t_drv * 360,
                     filter_b_deg=(cross_b - d0) / t_drv * 360,
                     runs=3, cpu_s=cpu,
                     steps={"coarse_s": 400e-12, "fine_s": fine_step})


def main():
    from luzrc.ngspice import corner_from_env
    import os
    result = effective_crossings(corner_from_env(), float(os.environ.get("LUZRC_F_DCO", 28e6)))
    for name in ("t_a", "t_b", "phase_a_deg", "phase_b_deg", "filter_a_deg", "filter_b_deg", "cpu_s"):
        print(f"{name} = {getattr(result, name):.6g}")


if __name__ == "__main__":
    main()
