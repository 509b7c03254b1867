#!/usr/bin/env python3
# ==============================================================================
# dtc.py     DTC linearity, trim and ring tracking at the loop's current
# ==============================================================================

import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from luzrc import dco, dtc  # noqa: E402
from luzrc.ngspice import SpiceError, corner_from_env, run_deck  # noqa: E402

TEMPS      = (-40.0, 27.0, 85.0)
STEP       = 0.18e-9
PERIOD     = 60e-9
HIGH       = 17.857e-9
START      = 5e-9
F_DRIVE    = 875e3
EDGE_RISE  = 100e-12
LOAD       = "40f"
RELTOL     = 1e-5
SECANT     = 32

PRINTED    = threading.Lock()

# project limits the bench's own figures are judged against, for the halving check
LIMITS = {"inl_step": (None, 0.15), "tracking_pct": (None, 0.3), "trim_room_pct": (4.0, None),
          "trim_step_ps": (None, 14.0)}


def report(name, cpu):
    # one write under a lock, since two runs finish on their own threads
    with PRINTED:
        sys.stdout.write(f"cpu_{name}_s = {cpu:.1f}\n")
        sys.stdout.flush()


# ------------------------------------------------------------------------------
# Ring period at given codes
# ------------------------------------------------------------------------------

def ring_periods(corner, points, name, step, cycles, f_low=20e6):
    """T_DCO at each (band, fine, temp), one ngspice run."""
    start, settle = 0.1e-6, 2
    tstop = start + (settle + cycles + 1) / f_low
    half = corner.vdd / 2
    control = []
    previous = dco.code_bits(points[0][0], points[0][1])
    for index, (band, fine, temp) in enumerate(points):
        control.append(f"option temp={temp:g}")
        bits = dco.code_bits(band, fine)
        for bit, value in bits.items():
            if previous.get(bit) != value:
                control.append(f"alter vc_{bit} dc={dco.drive_level(value, corner.vdd):.4g}")
        previous = bits
        control += [
            f"tran {step:.4g} {tstop:.4g} 0 {step:.4g}",
            f"meas tran t_a when {dco.PROBE}={half:.4g} rise={settle} from={start:.4g}",
            f"meas tran t_b when {dco.PROBE}={half:.4g} rise={settle + cycles} from={start:.4g}",
            f"let period = (t_b - t_a)/{cycles}",
            f"echo period_{index} = $&period",
            "destroy all",
        ]
    band, fine, _ = points[0]
    body = "\n".join([dco.bench_text(band, fine, corner.vdd), "", ".control",
                      "set num_threads=1", *control, ".endc"])
    run = run_deck(corner, name, body, levels=(dco.LEVEL,))
    report(name, run.cpu_s)
    periods = []
    for index, point in enumerate(points):
        value = run.figures.get(f"period_{index}")
        if value is None or not value > 0:
            raise SpiceError(f"{name}: no period at {point} (see {run.deck.with_suffix('.log')})")
        periods.append(value)
    return periods, run.cpu_s


def loop_codes(corner):
    """Band and fine code nearest 28 MHz at the trim temperature.

    The band and a first fine code come from operating points and one ring
    run, and a secant through two fine codes either side of it in one more run
    gives the code."""
    temp = dtc.TRIM_TEMP
    band, table, amps, cpu = dco.nearest_band(corner, temp, dco.TARGET_HZ, "dtc_band")
    guess = int(round(dco.code_for(table, amps)))
    if not 0 <= guess < dco.FINE_CODES:
        raise SpiceError(f"28 MHz lies in no band at {temp:g} C (band {band} needs fine code {guess})")
    low = min(max(guess - SECANT, 0), dco.FINE_CODES - 1 - 2 * SECANT)
    high = low + 2 * SECANT
    sweep = dco.measure(corner, [dco.Point(band, low, temp), dco.Point(band, high, temp)],
                        "dtc_secant")
    report("dtc_band", cpu)
    report("dtc_secant", sweep.cpu_s)
    cpu += sweep.cpu_s
    f_low, f_high = (result.f_hz for result in sweep.results)
    fine = dco.fine_for(f_low, f_high, dco.TARGET_HZ, low, high)
    fine = int(round(min(max(fine, 0), dco.FINE_CODES - 1)))
    return band, fine, cpu


# ------------------------------------------------------------------------------
# DTC deck
# ------------------------------------------------------------------------------

def level(bit, vdd):
    """The DC level in front of a kit inverter, so that its output is BIT."""
    return 0.0 if bit else vdd


def control_bits(code, cal, gain):
    bits = {f"c{k}": (code >> k) & 1 for k in range(6)}
    bits["cal"] = cal
    bits.update({f"g{k}": (gain >> k) & 1 for k in range(7)})
    return bits


def dtc_text(corner, band, fine, first):
    vdd = corner.vdd
    lines = [".option method=trap",
             f".option reltol={RELTOL:g}",
             f"Vdd vdd 0 {vdd}",
             f"Vdtc vdtc 0 {vdd}",
             "",
             "* bias and DAC at the loop's codes",
             dco.code_drivers(band, fine, vdd),
             "Xbias ibias_dco ibias_cmpa ibias_cmpb vref vdd 0 luzrc_bias",
             "Xdac band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 "
             "fine1 fine0 ibias_dco ictl idtc vdd 0 luzrc_dac",
             "* the ring's ictl diode and the comparator inputs",
             "Xictl ictl ictl vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 "
             "pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1",
             *dco.port_load().split("\n")[:2],
             "",
             "* edge, code, cal and gain through kit inverters",
             f"Vedge edge_n 0 pulse({vdd} 0 {START:.6g} {EDGE_RISE:.4g} {EDGE_RISE:.4g} "
             f"{HIGH:.6g} {PERIOD:.6g})",
             "Xedge edge_n 0 0 vdd vdd edge sky130_fd_sc_hd__inv_2"]
    pins = {f"c{k}": f"code{k}" for k in range(6)}
    pins["cal"] = "cal"
    pins.update({f"g{k}": f"gain{k}" for k in range(7)})
    for name, bit in control_bits(*first).items():
        lines.append(f"V{name} {name}_n 0 {level(bit, vdd):.4g}")
        lines.append(f"X{name} {name}_n 0 0 vdd vdd {pins[name]} sky130_fd_sc_hd__inv_2")
    lines += ["",
              "Xdtc edge code5 code4 code3 code2 code1 code0 cal gain6 gain5 gain4 gain3 gain2 "
              "gain1 gain0 idtc target vdtc 0 luzrc_dtc",
              "* two StrongARM clock inputs plus wire",
              f"Cload target 0 {LOAD}"]
    return "\n".join(lines)


def dtc_delays(corner, band, fine, points, name, step, power_at=None):
    """Delay from edge to target for each (temp, code, cal, gain).

    Every point is its own transient from the operating point, so each edge
    finds the bias settled, as it is after a whole drive cycle in the loop."""
    vdd, half = corner.vdd, corner.vdd / 2
    control, previous = [], control_bits(*points[0][1:])
    for index, (temp, code, cal, gain) in enumerate(points):
        control.append(f"option temp={temp:g}")
        bits = control_bits(code, cal, gain)
        for bit, value in bits.items():
            if previous[bit] != value:
                control.append(f"alter v{bit} dc={level(value, vdd):.4g}")
        previous = bits
        powered = index == power_at
        tstop = START + (PERIOD if powered else HIGH)
        control += [f"tran 10p {tstop:.6g} 0 {step:.4g}",
                    f"meas tran d trig v(edge) val={half:.4g} rise=1 "
                    f"targ v(target) val={half:.4g} rise=1",
                    f"echo delay_{index} = $&d"]
        if powered:
            control += [f"meas tran q_cycle integ i(vdtc) from=0 to={tstop:.6g}",
                        "meas tran i_rest find i(vdtc) at=1n",
                        f"let p_dtc = -{vdd} * (i_rest + (q_cycle - i_rest * {tstop:.6g}) * {F_DRIVE:.6g})",
                        "echo power = $&p_dtc"]
        control.append("destroy all")
    body = "\n".join([dtc_text(corner, band, fine, points[0][1:]), "", ".control",
                      "set num_threads=1", *control, ".endc"])
    run = run_deck(corner, name, body)
    report(name, run.cpu_s)
    delays = []
    for index, point in enumerate(points):
        value = run.figures.get(f"delay_{index}")
        if value is None or isinstance(value, list) or not value > 0:
            raise SpiceError(f"{name}: no delay at {point} (see {run.deck.with_suffix('.log')})")
        delays.append(value)
    power = run.figures.get("power") if power_at is not None else None
    if power_at is not None and (power is None or not power > 0):
        raise SpiceError(f"{name}: no supply power (see {run.deck.with_suffix('.log')})")
    return delays, power, run.cpu_s


# ------------------------------------------------------------------------------
# Figures at one time step
# ------------------------------------------------------------------------------

TOP = dtc.CODES - 1
HALF = 31
SAMPLED = (0, 1, 15, 16, 31, 32, 47, 48, 62, 63)
# the trim step is read as the mean over this many codes above the trim, since
# a single code's change is within the simulator's timing noise
TRIM_SPAN = 8


def fullscale(first, last):
    return (last - first) * dtc.CODES / TOP


def ends_delays(corner, band, fine, step, tag):
    """Codes 0 and 31 at both trim ends at the trim temperature."""
    # code 31 rather than 63, which at a trim end may come after edge falls
    points = [(dtc.TRIM_TEMP, code, 0, g) for g in (0, dtc.GAINS - 1) for code in (0, HALF)]
    delays, _, cpu = dtc_delays(corner, band, fine, points, f"dtc_ends{tag}", step)
    return delays, cpu


def trim_gain(ends, eighth, gain=None):
    """Needed trim and the gain code the sweep runs at."""
    scales = [(ends[1] - ends[0]) * dtc.CODES / HALF, (ends[3] - ends[2]) * dtc.CODES / HALF]
    needed = dtc.trim_line([0, dtc.GAINS - 1], scales, eighth)
    if gain is None:
        gain = int(round(needed))
    return scales, needed, min(max(gain, 0), dtc.GAINS - 1 - TRIM_SPAN)


def measure(corner, band, fine, step, tag, periods, ends, gain=None):
    """Every figure at one time step from the ring periods and trim ends.
    With GAIN given, the code sweep is thinned to SAMPLED and the trim is not
    searched again."""
    eighth = dict(zip(TEMPS, [period / 8 for period in periods]))
    scales, needed, gain = trim_gain(ends, eighth[dtc.TRIM_TEMP], gain)

    # code sweep, calibration unit and frozen trim at every temperature
    codes = range(dtc.CODES) if tag == "" else SAMPLED
    points = [(dtc.TRIM_TEMP, code, 0, gain) for code in codes] + [(dtc.TRIM_TEMP, TOP, 1, gain)]
    frozen = [(temp, code, 0, g) for temp in TEMPS for g in (gain, gain + TRIM_SPAN) for code in (0, TOP)]
    delays, power, cpu = dtc_delays(corner, band, fine, points + frozen, f"dtc_codes{tag}", step,
                                    power_at=len(points) - 1)
    sweep = dict(zip(codes, delays[:len(codes)]))
    rest = delays[len(points):]
    step_s = (sweep[TOP] - sweep[0]) / TOP
    bow = {code: (sweep[code] - sweep[0]) / step_s - code for code in codes}

    ratios, rooms, trims = {}, [], []
    for index, temp in enumerate(TEMPS):
        at = rest[4 * index:4 * index + 4]
        scale = fullscale(at[0], at[1])
        trim = (fullscale(at[2], at[3]) - scale) / TRIM_SPAN
        if not trim > 0:
            raise SpiceError(f"gain code {gain + TRIM_SPAN} does not lengthen the full scale at {temp:g} C")
        ratios[temp] = scale / eighth[temp]
        trims.append(trim)
        # the trim that the part would need at this temperature, from the local trim step
        rooms.append(dtc.trim_room_pct(gain + (eighth[temp] - scale) / trim))
    rooms.append(dtc.trim_room_pct(needed))

    figures = {"step_ps": step_s * 1e12,
               "fullscale_ns": fullscale(sweep[0], sweep[TOP]) * 1e9,
               "cal_step": (delays[len(codes)] - sweep[TOP]) / step_s,
               "trim_gain": gain,
               "trim_needed": needed,
               "trim_room_pct": min(rooms),
               "trim_step_ps": max(trims) * 1e12,
               "trim_min_pct": scales[0] / eighth[dtc.TRIM_TEMP] * 100,
               "trim_max_pct": scales[1] / eighth[dtc.TRIM_TEMP] * 100,
               "tracking_pct": dtc.tracking_pct(ratios),
               "ratio_cold": ratios[TEMPS[0]] / ratios[dtc.TRIM_TEMP],
               "ratio_hot": ratios[TEMPS[-1]] / ratios[dtc.TRIM_TEMP],
               "t_dco_ns": periods[1] * 1e9,
               "t_d0_ns": sweep[0] * 1e9,
               "latest_ns": delays[len(codes)] * 1e9,
               "power_uw": power * 1e6}
    if tag == "":
        line = dtc.transfer([sweep[code] for code in range(dtc.CODES)])
        figures["inl_step"] = line["inl"]
        figures["dnl_step"] = line["dnl"]
    return figures, bow, cpu


def main():
    corner = corner_from_env()
    band, fine, cpu = loop_codes(corner)

    # two runs at once: the halving repeat runs beside its own step
    with ThreadPoolExecutor(max_workers=2) as pool:
        rings = {tag: pool.submit(ring_periods, corner, [(band, fine, temp) for temp in TEMPS],
                                  f"dtc_ring{tag}", step, 4)
                 for tag, step in (("", STEP), ("_half", STEP / 2))}
        ends = {tag: pool.submit(ends_delays, corner, band, fine, step, tag)
                for tag, step in (("", STEP), ("_half", STEP / 2))}
        rings = {tag: job.result() for tag, job in rings.items()}
        ends = {tag: job.result() for tag, job in ends.items()}
        cpu += sum(more for _, more in rings.values()) + sum(more for _, more in ends.values())
        eighth = rings[""][0][1] / 8
        gain = trim_gain(ends[""][0], eighth)[2]
        full = pool.submit(measure, corner, band, fine, STEP, "", rings[""][0], ends[""][0])
        half = pool.submit(measure, corner, band, fine, STEP / 2, "_half", rings["_half"][0],
                           ends["_half"][0], gain)
        figures, bow, more = full.result()
        cpu += more
        halved, halved_bow, more = half.result()
        cpu += more

    # the INL at the sampled codes bounds how far halving moved it
    figures["inl_halving_step"] = max(abs(halved_bow[code] - bow[code]) for code in SAMPLED)
    moved = {"inl_step": figures["inl_step"] + figures["inl_halving_step"]}
    for name in ("tracking_pct", "trim_room_pct", "trim_step_ps"):
        moved[name] = halved[name]
    sound = True
    for name, (low, high) in LIMITS.items():
        ok = dtc.halving_ok(figures[name], moved[name], low, high)
        print(f"* halving {name}: {figures[name]:.5g} against {moved[name]:.5g}: "
              f"{'within' if ok else 'beyond'} a tenth of the margin")
        sound = sound and ok
    figures["halving_ok"] = 1 if sound else 0
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"dco_band = {band}")
    print(f"dco_fine = {fine}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, ValueError, KeyError) as error:
        print(f"dtc: {error}", file=sys.stderr)
        sys.exit(1)
