# ==============================================================================
# targetpath.py     target edge after the drive edge, on transistors
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from luzrc import dtc, measure
from luzrc.loopdeck import CONTROL
from luzrc.ngspice import Corner, SpiceError
from luzrc.supply import run_paused

CODES   = 16384
QUARTER = CODES // 4
LEVELS  = ("luzrc_dco.spice", "luzrc_frontend.spice", "luzrc_analog.spice")
GAIN    = 256
# the divider's first d0 rise can come a whole drive cycle after start, so
# the code is timed half a cycle on, after d2 (driven from ib) rises
DRIVE_PHASE = 2
PERIODS     = 8
STOP_SHARE  = 0.95


@dataclass
class Path:
    code: int
    delay_s: float
    dtc_s: float
    f_dco: float
    t_drive: float
    t_target: float
    cpu_s: float

    @property
    def offset_s(self) -> float:
        """Target time after the drive edge less the code's share of the
        drive cycle at the run's own DCO frequency."""
        return self.delay_s - self.code * 32 / self.f_dco / CODES

    def offset_at(self, f_dco: float) -> float:
        """offset_s moved to F_DCO. The DTC's delay less its code's share
        scales with the DCO period (the DTC is ratiometric to the ring);
        the gate delays of selector, divider and drivers do not."""
        if not f_dco > 0:
            raise ValueError(f"frequency {f_dco} is not positive")
        own = self.dtc_s - (self.code & 63) * 32 / self.f_dco / CODES
        return self.offset_s + own * (self.f_dco / f_dco - 1)


def code_bits(band: int, fine: int, code: int) -> dict:
    """Every analog control bit for the DCO codes and a target code."""
    if not (0 <= band < 32 and 0 <= fine < 1024 and 0 <= code < CODES):
        raise ValueError(f"codes out of range: band {band}, fine {fine}, target {code}")
    values = {"band": (band, 5), "fine": (fine, 10), "sel_st": (code >> 9, 5),
              "sel_ph": ((code >> 6) & 7, 3), "dtc_code": (code & 63, 6),
              "dtc_cal": (0, 1), "dtc_gain": (GAIN, dtc.GAIN_BITS)}
    bits = {}
    for stem, (value, width) in values.items():
        if width == 1:
            bits[stem] = value & 1
        else:
            bits.update({f"{stem}{k}": (value >> k) & 1 for k in range(width)})
    missing = set(CONTROL) - set(bits)
    if missing:
        raise ValueError("no value for control bits " + ", ".join(sorted(missing)))
    return bits


def deck(band: int, fine: int, code: int, tstop: float, maxstep: float, data: str,
         vdd: float) -> str:
    """Every analog block on transistors at fixed codes, each code bit from a
    kit inverter, clk_out into 2 pF and the decisions into kit inverters."""
    shifted = (code + DRIVE_PHASE * QUARTER) % CODES
    bits = code_bits(band, fine, shifted)
    lines = ["Vdd vdd 0 {vdd}",
             "Cload clk_out 0 2p",
             f"Xana {' '.join(CONTROL)} clk_out clk_drv dec_a dec_b vdd 0 luzrc_analog",
             "Vone one 0 0",
             "Vzero zero 0 {vdd}"]
    lines += [f"Xc_{name} {'one' if bits[name] else 'zero'} 0 0 vdd vdd {name} sky130_fd_sc_hd__inv_2"
              for name in CONTROL]
    lines += ["Xla dec_a 0 0 vdd vdd la sky130_fd_sc_hd__inv_2",
              "Xlb dec_b 0 0 vdd vdd lb sky130_fd_sc_hd__inv_2",
              "Xlc clk_drv 0 0 vdd vdd lc sky130_fd_sc_hd__inv_2",
              # the samplers' kickback into the filters needs trtol=1
              ".option method=trap klu trtol=1",
              ".control",
              "save v(xana.xfe.da2) v(xana.xfe.vdrv_hi) v(xana.xfe.vdrv_lo) v(xana.target)"
              " v(xana.edge) v(xana.ph0) v(vdd)",
              # the run ends once the first target edge is complete
              f"stop when v(xana.target) gt {vdd * STOP_SHARE:.4g}",
              f"tran 0.1n {tstop:.6e} 0 {maxstep:.4g}",
              "let drive = v(xana.xfe.da2) - (v(xana.xfe.vdrv_hi) + v(xana.xfe.vdrv_lo)) / 2",
              "set wr_singlescale",
              "set wr_vecnames",
              f"wrdata {data} drive v(xana.target) v(xana.edge) v(xana.ph0) v(vdd)",
              "echo run_done = 1",
              ".endc"]
    return "\n".join(lines)


def timing(wave: dict, vdd: float) -> tuple:
    """The last target rise, the drive-edge and selector-edge rises before
    it, and the DCO frequency over the PERIODS ph0 periods before that
    target rise. The drive edge must come after PERIODS / 2 ph0 periods,
    so that the ring runs at its own frequency by then."""
    time = wave["time"]
    drive = measure.edge_times(time, wave["drive"], 0.0)
    target = measure.edge_times(time, wave["v(xana.target)"], vdd / 2)
    selected = measure.edge_times(time, wave["v(xana.edge)"], vdd / 2)
    ph0 = measure.edge_times(time, wave["v(xana.ph0)"], vdd / 2)
    if not len(target):
        raise SpiceError("the target never rose")
    fired = target[-1]
    drive = drive[drive < fired]
    if not len(drive):
        raise SpiceError("no d2 rise came before the target edge")
    edge = drive[-1]
    before = ph0[ph0 < fired]
    if len(before) < PERIODS + 1 or ph0[PERIODS // 2] > edge:
        raise SpiceError(f"the ring ran {len(before)} periods before the target edge, "
                         f"or d2 rose within its first {PERIODS // 2}")
    selected = selected[(selected > edge) & (selected < fired)]
    if len(selected) != 1:
        raise SpiceError(f"{len(selected)} selector edges between d2 and the target edge")
    f_dco = PERIODS / (before[-1] - before[-1 - PERIODS])
    return float(edge), float(selected[0]), float(fired), float(f_dco)


def path(corner: Corner, band: int, fine: int, code: int, maxstep: float, name: str,
         tstop: float = 1.6e-6) -> Path:
    data = f"{name}.txt"
    run = run_paused(corner, name, deck(band, fine, code, tstop, maxstep, data, corner.vdd),
                     levels=LEVELS)
    wave = measure.read_wrdata(corner.workdir / data)
    supply = float(np.median(wave["v(vdd)"]))
    if abs(supply - corner.vdd) > 1e-3:
        raise SpiceError(f"{name} ran at {supply:.4f} V, not {corner.vdd:g} V")
    edge, selected, target, f_dco = timing(wave, supply)
    return Path(code=code, delay_s=target - edge, dtc_s=target - selected, f_dco=f_dco,
                t_drive=edge, t_target=target, cpu_s=run.cpu_s)


# ------------------------------------------------------------------------------
# Target path in steady state, as the loop bench integrates it
# ------------------------------------------------------------------------------

STEADY_LEVELS = ("kit_inv2_merged.spice", "luzrc_dco.spice", "luzrc_frontend.spice",
                 "luzrc_analog.spice")
STEADY_PROBES = ("xana.xfe.da2", "xana.xfe.vdrv_hi", "xana.xfe.vdrv_lo", "xana.target",
                 "xana.edge", "xana.ph0")
# Target edges come once a drive cycle, so a stop armed after this time
# waits for the second one. The target swings to the DTC's regulated rail,
# not to VDD, so the stop sits below that rail.
SECOND_AFTER = 0.6e-6
STEADY_STOP_SHARE = 0.6
SHARE_PERIODS = 4


def steady_deck(band: int, fine: int, code: int, gain: int, edges: int, maxstep: float,
                data: str, vdd: float, trtol: float, reltol: float, tstop: float = 2.5e-6) -> str:
    """The loop bench's path deck (kit inverter pairs merged, divider started
    from its set state) at CODE half a drive cycle on, run until the EDGES-th
    target edge."""
    from luzrc import loopdeck

    if edges not in (1, 2):
        raise ValueError(f"a steady path run reads 1 or 2 target edges, not {edges}")
    values = loopdeck.code_values(band, fine, (code + DRIVE_PHASE * QUARTER) % CODES, gain)
    lines = loopdeck._analog(None) + ["* fixed codes through kit inverters"]
    for name in CONTROL:
        lines.append(f"Vc_{name} c_{name} 0 {'0' if values[name] else '{vdd}'}")
        lines.append(f"Xc_{name} c_{name} 0 0 vdd vdd {name} kit_inv2_merged")
    lines += loopdeck._divider_start()

    level = vdd * STEADY_STOP_SHARE
    stop = f"stop when v(xana.target) gt {level:.4g}"
    if edges == 2:
        stop += f" when time gt {SECOND_AFTER:.4g}"
    saves = " ".join(f"v({name})" for name in STEADY_PROBES)
    lines += ["",
              f".option method=trap klu trtol={trtol:g} xtrtol={trtol:g} reltol={reltol:g}",
              ".control",
              f"save {saves} v(vdd)",
              stop,
              f"tran 0.2n {tstop:.6e} 0 {maxstep:.4g}",
              "set wr_singlescale",
              "set wr_vecnames",
              f"wrdata {data} {saves} v(vdd)",
              "echo run_done = 1",
              ".endc"]
    return "\n".join(lines)


@dataclass
class SteadyPath:
    """The last target edge of a steady path run timed from the d2 rise
    before it: its delay, the DTC's share (target less the selector edge
    before it) and the DCO frequency over the SHARE_PERIODS ph0 periods
    before it."""
    code: int
    delay: float
    dtc: float
    f_dco: float
    cpu_s: float = 0.0

    def offset(self, f_dco: float) -> float:
        """The delay less its code's share of the drive cycle, at F_DCO. The
        selector's ring phases scale with the DCO period, while the DTC's
        delay, trimmed in seconds, does not."""
        if not f_dco > 0:
            raise ValueError(f"frequency {f_dco} is not positive")
        own = self.f_dco
        offset = self.delay - self.code * 32 / own / CODES
        return offset + (self.code & 63) * 32 * (1 / own - 1 / f_dco) / CODES


# the DTC's longest delay at its top code and gain, with room
DTC_LONGEST = 30e-9


def steady_times(wave: dict, vdd: float, edges: int, code: int) -> SteadyPath:
    """The last of exactly EDGES target rises, with its d2 rise within a
    quarter drive cycle before it and a selector edge within one DCO period
    and the DTC's longest delay before it. Earlier edges follow the ring's
    start and are not timed."""
    time = wave["time"]
    drive = measure.edge_times(time, wave["v(xana.xfe.da2)"]
                               - (wave["v(xana.xfe.vdrv_hi)"] + wave["v(xana.xfe.vdrv_lo)"]) / 2,
                               0.0)
    target = measure.edge_times(time, wave["v(xana.target)"], vdd / 2)
    selected = measure.edge_times(time, wave["v(xana.edge)"], vdd / 2)
    ph0 = measure.edge_times(time, wave["v(xana.ph0)"], vdd / 2)
    if len(target) != edges:
        raise SpiceError(f"the run holds {len(target)} target edges, not {edges}")
    fired = target[-1]
    periods = ph0[ph0 < fired]
    if len(periods) < SHARE_PERIODS + 1:
        raise SpiceError(f"the ring ran {len(periods)} periods before the target edge at "
                         f"{fired * 1e9:.3f} ns")
    f_dco = SHARE_PERIODS / (periods[-1] - periods[-1 - SHARE_PERIODS])
    before = drive[(drive < fired) & (drive > fired - 8 / f_dco)]
    if len(before) != 1:
        raise SpiceError(f"{len(before)} d2 rises in the quarter cycle before the target "
                         f"edge at {fired * 1e9:.3f} ns")
    edge = selected[(selected < fired) & (selected > fired - 1 / f_dco - DTC_LONGEST)]
    if not len(edge):
        raise SpiceError(f"no selector edge before the target edge at {fired * 1e9:.3f} ns")
    return SteadyPath(code=code, delay=float(fired - before[0]), dtc=float(fired - edge[-1]),
                      f_dco=float(f_dco))


def steady_path(corner: Corner, band: int, fine: int, code: int, gain: int, edges: int,
                maxstep: float, name: str, trtol: float, reltol: float) -> SteadyPath:
    data = f"{name}.txt"
    run = run_paused(corner, name, steady_deck(band, fine, code, gain, edges, maxstep, data,
                                               corner.vdd, trtol, reltol),
                     levels=STEADY_LEVELS)
    wave = measure.read_wrdata(corner.workdir / data)
    supply = float(np.median(wave["v(vdd)"]))
    if abs(supply - corner.vdd) > 1e-3:
        raise SpiceError(f"{name} ran at {supply:.4f} V, not {corner.vdd:g} V")
    result = steady_times(wave, supply, edges, code)
    result.cpu_s = run.cpu_s
    return result
