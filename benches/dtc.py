#!/usr/bin/env python3
# ==============================================================================
# dtc.py     DTC linearity, trim and ring tracking at the loop's current
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from luzrc import dco, dtc  # noqa: E402
from luzrc.ngspice import SpiceError, corner_from_env, run_deck  # noqa: E402

TEMPS      = (-40.0, 27.0, 85.0)
STEP       = 0.1e-9
RING_STEP  = 0.1e-9
PERIOD     = 100e-9
HIGH       = 17.857e-9
START      = 200e-9
EDGE_RISE  = 100e-12
WARM       = 2
LOAD       = "40f"
SEARCH_BANDS = (0, 8, 16, 24, 31)

# project limits the bench's own figures are judged against, for the halving check
LIMITS = {"inl_step": (None, 0.15), "tracking_pct": (None, 0.3), "trim_room_pct": (4.0, None),
          "trim_step_ps": (None, 14.0)}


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
    periods = []
    for index, point in enumerate(points):
        value = run.figures.get(f"period_{index}")
        if value is None or not value > 0:
            raise SpiceError(f"{name}: no period at {point} (see {run.deck.with_suffix('.log')})")
        periods.append(value)
    return periods, run.cpu_s


def loop_codes(corner):
    """Band and fine code nearest 28 MHz at the trim temperature."""
    temp = dtc.TRIM_TEMP
    points = [(band, dco.FINE_CODES // 2, temp) for band in SEARCH_BANDS]
    periods, cpu = ring_periods(corner, points, "dtc_search", 0.18e-9, 3, f_low=10e6)
    freqs = [1 / period for period in periods]
    guess = SEARCH_BANDS[0]
    for (low, f_low), (high, f_high) in zip(zip(SEARCH_BANDS, freqs), zip(SEARCH_BANDS[1:], freqs[1:])):
        if f_low <= dco.TARGET_HZ <= f_high:
            guess = int(round(low + (high - low) * (dco.TARGET_HZ - f_low) / (f_high - f_low)))
        if dco.TARGET_HZ > f_high:
            guess = high
    for _ in range(3):
        ends, more = ring_periods(corner, [(guess, 0, temp), (guess, dco.FINE_CODES - 1, temp)],
                                  "dtc_ends", 0.18e-9, 4, f_low=15e6)
        cpu += more
        f_low, f_high = 1 / ends[0], 1 / ends[1]
        if dco.TARGET_HZ < f_low and guess > 0:
            guess -= 1
        elif dco.TARGET_HZ > f_high and guess < dco.BANDS - 1:
            guess += 1
        else:
            break
    fine = dco.fine_for(f_low, f_high, dco.TARGET_HZ)
    fine = int(round(min(max(fine, 0), dco.FINE_CODES - 1)))
    return guess, fine, cpu


# ------------------------------------------------------------------------------
# DTC deck
# ------------------------------------------------------------------------------

def pwl(levels, vdd):
    """Complement of a bit sequence, one value a cycle, changed between edges."""
    points = [f"0 {vdd * (1 - levels[0]):.4g}"]
    for index in range(1, len(levels)):
        if levels[index] == levels[index - 1]:
            continue
        when = START + index * PERIOD - 0.2 * PERIOD
        points.append(f"{when:.6g} {vdd * (1 - levels[index - 1]):.4g}")
        points.append(f"{when + EDGE_RISE:.6g} {vdd * (1 - levels[index]):.4g}")
    return "pwl(" + " ".join(points) + ")"


def dtc_text(corner, band, fine, cycles):
    vdd = corner.vdd
    code = [cycle[0] for cycle in cycles]
    cal = [cycle[1] for cycle in cycles]
    gain = [cycle[2] for cycle in cycles]
    lines = [".option method=trap",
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
             dco.port_load().split("\n")[0], dco.port_load().split("\n")[1],
             "",
             "* edge through a kit inverter",
             f"Vedge edge_n 0 pulse({vdd} 0 {START:.6g} {EDGE_RISE:.4g} {EDGE_RISE:.4g} "
             f"{HIGH:.6g} {PERIOD:.6g})",
             "Xedge edge_n 0 0 vdd vdd edge sky130_fd_sc_hd__inv_2"]
    for k in range(6):
        lines.append(f"Vc{k} code{k}_n 0 {pwl([(c >> k) & 1 for c in code], vdd)}")
        lines.append(f"Xc{k} code{k}_n 0 0 vdd vdd code{k} sky130_fd_sc_hd__inv_2")
    lines.append(f"Vcal cal_n 0 {pwl(cal, vdd)}")
    lines.append("Xcal cal_n 0 0 vdd vdd cal sky130_fd_sc_hd__inv_2")
    for k in range(7):
        lines.append(f"Vg{k} gain{k}_n 0 {pwl([(g >> k) & 1 for g in gain], vdd)}")
        lines.append(f"Xg{k} gain{k}_n 0 0 vdd vdd gain{k} sky130_fd_sc_hd__inv_2")
    lines += ["",
              "Xdtc edge code5 code4 code3 code2 code1 code0 cal gain6 gain5 gain4 gain3 gain2 "
              "gain1 gain0 idtc target vdtc 0 luzrc_dtc",
              "* two StrongARM clock inputs plus wire",
              f"Cload target 0 {LOAD}"]
    return "\n".join(lines)


def dtc_delays(corner, band, fine, runs, name, step):
    """Edge-to-target delay of every cycle; RUNS is a list of (temp, cycles)."""
    half = corner.vdd / 2
    control = []
    first = runs[0][1]
    for index, (temp, cycles) in enumerate(runs):
        if cycles != first:
            raise ValueError("every run of one deck uses the same cycles")
        tstop = START + (len(cycles) + 0.6) * PERIOD
        control += [f"option temp={temp:g}",
                    f"tran 10p {tstop:.6g} 0 {step:.4g}",
                    f"meas tran i_avg avg i(vdtc) from={START:.6g} to={tstop - PERIOD:.6g}"]
        control.append(f"echo idd_{index} = $&i_avg")
        for n in range(WARM, len(cycles)):
            control.append(f"meas tran d{n} trig v(edge) val={half:.4g} rise={n + 1} "
                           f"targ v(target) val={half:.4g} rise={n + 1}")
            control.append(f"echo d_{index}_{n} = $&d{n}")
        control.append("destroy all")
    body = "\n".join([dtc_text(corner, band, fine, first), "", ".control",
                      "set num_threads=1", *control, ".endc"])
    run = run_deck(corner, name, body)
    results = []
    for index, (temp, cycles) in enumerate(runs):
        delays = []
        for n in range(WARM, len(cycles)):
            value = run.figures.get(f"d_{index}_{n}")
            if value is None or isinstance(value, list) or not value > 0:
                raise SpiceError(f"{name}: no delay in cycle {n} at {temp:g} C "
                                 f"(see {run.deck.with_suffix('.log')})")
            delays.append(value)
        supply = run.figures.get(f"idd_{index}")
        if supply is None:
            raise SpiceError(f"{name}: no supply current at {temp:g} C")
        results.append((delays, -supply))
    return results, run.cpu_s


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def sweep_cycles(gain):
    warm = [(0, 0, gain)] * WARM
    codes = [(code, 0, gain) for code in range(dtc.CODES)]
    return warm + codes + [(dtc.CODES - 1, 1, gain), (0, 0, 0), (dtc.CODES - 1, 0, 0),
                           (0, 0, dtc.GAINS - 1), (dtc.CODES - 1, 0, dtc.GAINS - 1)]


def fullscale(first, last):
    return (last - first) * dtc.CODES / (dtc.CODES - 1)


def measure(corner, band, fine, step, tag):
    """Every figure at one time step."""
    cpu = 0.0
    periods, more = ring_periods(corner, [(band, fine, temp) for temp in TEMPS],
                                 f"dtc_ring{tag}", step, 4)
    cpu += more
    eighth = {temp: period / 8 for temp, period in zip(TEMPS, periods)}

    # code sweep and trim ends at the trim temperature
    results, more = dtc_delays(corner, band, fine, [(dtc.TRIM_TEMP, sweep_cycles(64))],
                               f"dtc_sweep{tag}", step)
    cpu += more
    delays, _ = results[0]
    line = dtc.transfer(delays[:dtc.CODES])
    rest = delays[dtc.CODES:]
    cal_step = (rest[0] - delays[dtc.CODES - 1]) / line["step"]
    ends = [fullscale(rest[1], rest[2]), fullscale(rest[3], rest[4])]
    # the full scale follows the diode's unit count, so it is straight in the gain code
    needed = dtc.trim_needed([0, dtc.GAINS - 1], ends, eighth[dtc.TRIM_TEMP])
    gain = int(round(needed))

    # frozen trim at every temperature
    frozen = [(0, 0, gain)] * WARM + [(0, 0, gain), (dtc.CODES - 1, 0, gain)] * 2 + \
             [(0, 0, gain + 1), (dtc.CODES - 1, 0, gain + 1)]
    results, more = dtc_delays(corner, band, fine, [(temp, frozen) for temp in TEMPS],
                               f"dtc_temps{tag}", step)
    cpu += more
    ratios, trims, rooms = {}, {}, []
    for temp, (delays, supply) in zip(TEMPS, results):
        scale = fullscale(delays[2], delays[3])
        ratios[temp] = scale / eighth[temp]
        trims[temp] = fullscale(delays[4], delays[5]) - scale
        rooms.append(dtc.trim_room_pct(gain + (eighth[temp] - scale) / trims[temp]))
    return {"step_ps": line["step"] * 1e12,
            "fullscale_ns": line["fullscale"] * 1e9,
            "inl_step": line["inl"],
            "dnl_step": line["dnl"],
            "cal_step": cal_step,
            "trim_min_pct": ends[0] / eighth[dtc.TRIM_TEMP] * 100,
            "trim_max_pct": ends[1] / eighth[dtc.TRIM_TEMP] * 100,
            "trim_gain": needed,
            "trim_room_pct": min(rooms),
            "trim_step_ps": max(trims.values()) * 1e12,
            "tracking_pct": dtc.tracking_pct(ratios),
            "t_dco_ns": periods[1] * 1e9,
            "t_d0_ns": delays[0] * 1e9}, cpu


def main():
    corner = corner_from_env()
    band, fine, cpu = loop_codes(corner)
    figures, more = measure(corner, band, fine, STEP, "")
    cpu += more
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
