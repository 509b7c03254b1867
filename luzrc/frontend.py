# ==============================================================================
# frontend.py     front-end stimulus and decision flip
# ==============================================================================

import numpy as np

from luzrc.ngspice import SpiceError

DIVIDE = 32
EDGE = 10e-9
RISE = 100e-12
WIDTH = 18e-9


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def _pwl(points):
    return " ".join(f"{t:.12e} {v}" for t, v in points)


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


# ------------------------------------------------------------------------------
# Waveform reading
# ------------------------------------------------------------------------------

def _rising(time, wave):
    """Times where WAVE crosses zero upwards, linearly interpolated."""
    index = np.nonzero((wave[:-1] < 0) & (wave[1:] >= 0))[0]
    share = -wave[index] / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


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
    if len(delays) < 2:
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
