# ==============================================================================
# dtcdeck.py     DTC decks timed as the loop drives the DTC
# ==============================================================================

from collections import namedtuple

from luzrc import dco, dtc
from luzrc.ngspice import SpiceError, run_deck

STEP       = 0.18e-9
IDLE_STEP  = 5e-9
HIGH       = 17.857e-9
F_DRIVE    = 875e3
CYCLE      = 1 / F_DRIVE
EDGE_RISE  = 100e-12
LOAD       = "40f"
# At reltol 1e-5 halving the step moved single edges by up to 1.4 ps, which
# is a tenth of the memory row's limit. At 1e-6 they moved 0.2 to 0.33 ps,
# nearly in common, for about twice the CPU (tt, static and alternating codes).
RELTOL     = 1e-6

# Drive cycle as the loop runs it: the selector edge near 50 degrees, the
# code change at 180 degrees. The step is held to STEP from BEFORE_EDGE ahead
# of each edge to the end of its window, the target edge being expected from
# the trim ends with this slack.
FIRST_EDGE  = CYCLE * 50 / 360
CHANGE      = CYCLE / 2 - FIRST_EDGE
BEFORE_EDGE = 0.5e-9
LATE_RATIO  = 1.1
LATE_S      = 0.5e-9
LEAD        = 2

TOP  = dtc.CODES - 1
HALF = 31
TRIM = dtc.TRIM_TEMP
# The trim line is read at gain 0 and three eighths of the range. At the top
# of the range the delay at ss outlasts the selector edge.
TRIM_ENDS = (0, dtc.GAINS * 3 // 8)


# ------------------------------------------------------------------------------
# DTC deck
# ------------------------------------------------------------------------------

def level(bit, vdd):
    """The DC level in front of a kit inverter, so that its output is BIT."""
    return 0.0 if bit else vdd


def control_bits(code, cal, gain):
    bits = {f"c{k}": (code >> k) & 1 for k in range(6)}
    bits["cal"] = cal
    bits.update({f"g{k}": (gain >> k) & 1 for k in range(dtc.GAIN_BITS)})
    return bits


def source(name, node, level_or_points):
    """A DC source, or a PWL source written out on continuation lines, since
    ngspice garbles a PWL given to alter on a long line."""
    if not isinstance(level_or_points, list):
        return f"V{name} {node} 0 {level_or_points:.4g}"
    pairs = [f"{t:.9g} {v:.4g}" for t, v in level_or_points]
    return "\n".join([f"V{name} {node} 0 pwl("] +
                     ["+ " + " ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)] + ["+ )"])


def dtc_text(corner, band, fine, first, waves=None):
    """The DTC deck, its control bits held at FIRST = (code, cal, gain), or
    driven by WAVES, which maps a source (edge, mark, c0 to c5, cal) to PWL
    points."""
    vdd = corner.vdd
    waves = waves or {}
    edge = waves.get("edge") or (f"pulse({vdd} 0 {FIRST_EDGE:.6g} {EDGE_RISE:.4g} {EDGE_RISE:.4g} "
                                 f"{HIGH:.6g} {CYCLE:.6g})")
    lines = [".option method=trap",
             f".option reltol={RELTOL:g}",
             f"Vdd vdd 0 {vdd}",
             f"Vload vload 0 {vdd}",
             "",
             "* bias and DAC at the loop's codes, idtc through a sense source",
             dco.code_drivers(band, fine, vdd),
             "Xbias ibias_dco ibias_cmpa ibias_cmpb vref vdd 0 luzrc_bias",
             "* DTC rail from the regulator on the bias reference, its current through a sense source",
             "Xldo vref vdtc_ldo vdd vdd 0 luzrc_ldo",
             "Vdtc vdtc_ldo vdtc 0",
             "Xdac band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 "
             "fine1 fine0 ibias_dco ictl idtc_dac vdd 0 luzrc_dac",
             "Vidtc idtc idtc_dac 0",
             "* the ring's ictl diode and the comparator inputs",
             "Xictl ictl ictl vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 "
             "pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1",
             *dco.port_load().split("\n")[:2],
             "",
             "* edge, code, cal and gain through kit inverters",
             source("edge", "edge_n", edge) if isinstance(edge, list) else f"Vedge edge_n 0 {edge}",
             "Xedge edge_n 0 0 vdd vdd edge sky130_fd_sc_hd__inv_2"]
    pins = {f"c{k}": f"code{k}" for k in range(6)}
    pins["cal"] = "cal"
    pins.update({f"g{k}": f"gain{k}" for k in range(dtc.GAIN_BITS)})
    for name, bit in control_bits(*first).items():
        lines.append(source(name, f"{name}_n", waves.get(name, level(bit, vdd))))
        lines.append(f"X{name} {name}_n 0 0 vdd vdd {pins[name]} sky130_fd_sc_hd__inv_2")
    lines += ["",
              "Xdtc edge code5 code4 code3 code2 code1 code0 cal gain8 gain7 gain6 gain5 gain4 "
              "gain3 gain2 gain1 gain0 idtc target vdtc 0 luzrc_dtc",
              "* two StrongARM clock inputs plus wire",
              f"Cload target 0 {LOAD}",
              "* time marks that hold the step near each edge (see fine_marks)",
              source("mark", "mark", waves.get("mark", 0.0))]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Chains of edges as the loop drives them
# ------------------------------------------------------------------------------

# A chain is one transient from the operating point with one selector edge a
# drive cycle, its code changed at 180 degrees before the next edge, as the
# logic does. Edges before LEAD are never read, because the first edge after
# an operating point finds every floating node at its DC value.
Chain = namedtuple("Chain", "temp gain codes")


def edge_times(count):
    return [FIRST_EDGE + k * CYCLE for k in range(count)]


def pwl(points):
    return "[ " + " ".join(f"{t:.9g} {v:.4g}" for t, v in points) + " ]"


def edge_wave(count, vdd):
    points = [(0.0, vdd)]
    for at in edge_times(count):
        points += [(at, vdd), (at + EDGE_RISE, 0.0), (at + EDGE_RISE + HIGH, 0.0),
                   (at + 2 * EDGE_RISE + HIGH, vdd)]
    return points


def bit_wave(levels):
    """Levels held from one code change at 180 degrees to the next."""
    points = [(0.0, levels[0])]
    for k, (before, after) in enumerate(zip(levels, levels[1:])):
        if before != after:
            change = FIRST_EDGE + k * CYCLE + CHANGE
            points += [(change, before), (change + EDGE_RISE, after)]
    if len(points) == 1:
        points.append((CYCLE, levels[0]))
    return points


def fine_marks(ends, step):
    """A square wave that toggles every STEP from just before each edge to the
    end of its window. Each toggle is a breakpoint, so the step there is never
    longer than STEP, while the idle rest of the cycle runs at IDLE_STEP."""
    points, value = [(0.0, 0.0)], 0.0
    for at, end in zip(edge_times(len(ends)), ends):
        t = at - BEFORE_EDGE
        while t < at + end:
            points.append((t, value))
            value = 1.0 - value
            t += step
    return points


def chain_waves(chain, ends, step, vdd):
    count = len(chain.codes)
    waves = {"edge": edge_wave(count, vdd), "mark": fine_marks(ends, step)}
    for k in range(6):
        waves[f"c{k}"] = bit_wave([level((code >> k) & 1, vdd) for code, _ in chain.codes])
    waves["cal"] = bit_wave([level(cal, vdd) for _, cal in chain.codes])
    return waves


def edge_delays(figures, number, chain):
    """The delays that a run printed for chain NUMBER. The target must rise
    once an edge, before the edge falls, so a missed or doubled target edge
    shows as a delay outside that window."""
    delays = []
    for k in range(len(chain.codes)):
        value = figures.get(f"delay_{number}_{k}")
        if not isinstance(value, float) or not 0 < value < HIGH:
            raise SpiceError(f"edge {k + 1} of chain {number} at {chain.temp:g} C, gain "
                             f"{chain.gain}, gave no target edge within {HIGH * 1e9:.3g} ns ({value!r})")
        delays.append(value)
    return delays


def dtc_chains(corner, band, fine, chains, name, step, expect=None, power_of=None):
    """Delays from edge to target of every edge, by chain, one ngspice run a
    chain, with the supply power of one chain and the runs' CPU seconds.

    EXPECT, when given, maps (code, gain) to the expected delay, and each
    edge's fine window ends shortly after it. POWER_OF names the chain whose
    last two whole cycles give the DTC's supply power."""
    vdd, half = corner.vdd, corner.vdd / 2
    idle = IDLE_STEP * step / STEP
    found, power, cpu = {}, None, 0.0
    for number, chain in enumerate(chains):
        if expect:
            ends = [dtc.window(expect(code + cal, chain.gain), HIGH, LATE_RATIO, LATE_S)
                    for code, cal in chain.codes]
        else:
            ends = [HIGH] * len(chain.codes)
        times = edge_times(len(chain.codes))
        control = [f"option temp={chain.temp:g}", f"tran 10p {times[-1] + ends[-1]:.9g} 0 {idle:.4g}"]
        for k in range(len(chain.codes)):
            control += [f"meas tran d_{number}_{k} trig v(edge) val={half:.4g} rise={k + 1} "
                        f"targ v(target) val={half:.4g} rise={k + 1}",
                        f"let delay_{number}_{k} = d_{number}_{k}",
                        f"print delay_{number}_{k}"]
        if number == power_of:
            first, last = times[-3], times[-1]
            control += [f"meas tran q_cycles integ i(vdtc) from={first:.9g} to={last:.9g}",
                        f"let p_dtc = {vdd} * q_cycles / {last - first:.9g}",
                        "echo power = $&p_dtc"]
        text = dtc_text(corner, band, fine, (0, 0, chain.gain), chain_waves(chain, ends, step, vdd))
        # print, unlike echo, gives the delays to numdgt digits
        body = "\n".join([text, "", ".control", "set num_threads=1", "set numdgt=10",
                          *control, ".endc"])
        run = run_deck(corner, f"{name}_{number}", body)
        cpu += run.cpu_s
        try:
            found[chain] = edge_delays(run.figures, number, chain)
        except SpiceError as error:
            raise SpiceError(f"{name}: {error} (see {run.deck.with_suffix('.log')})") from None
        if number == power_of:
            power = run.figures.get("power")
            if not isinstance(power, float) or not power > 0:
                raise SpiceError(f"{name}: no supply power (see {run.deck.with_suffix('.log')})")
    return found, power, cpu


# ------------------------------------------------------------------------------
# Trim ends
# ------------------------------------------------------------------------------

def pair_chain(temp, gain, first, second, repeats=2):
    return Chain(temp, gain, ((first, 0), (second, 0)) * repeats)


def end_chains():
    # code 31 rather than 63, which at a trim end may come after edge falls
    return [pair_chain(TRIM, gain, 0, HALF) for gain in TRIM_ENDS]


def read_pairs(chains, found, points):
    """Delays of the two read edges of each pair chain, by (temp, code, cal, gain)."""
    for chain in chains:
        for (code, cal), delay in list(zip(chain.codes, found[chain]))[LEAD:LEAD + 2]:
            points[chain.temp, code, cal, chain.gain] = delay


def end_delays(points):
    return [points[TRIM, code, 0, gain] for gain in TRIM_ENDS for code in (0, HALF)]


def trim_needed(points, eighth):
    """Needed trim at the trim temperature on the line through both trim ends."""
    ends = end_delays(points)
    scales = [(ends[1] - ends[0]) * dtc.CODES / HALF, (ends[3] - ends[2]) * dtc.CODES / HALF]
    return dtc.trim_line(list(TRIM_ENDS), scales, eighth), scales


def expected(points):
    """Delay expected at (code, gain), linear in both between the trim ends."""
    at = end_delays(points)

    def delay(code, gain):
        share = (gain - TRIM_ENDS[0]) / (TRIM_ENDS[1] - TRIM_ENDS[0])
        first = at[0] + (at[2] - at[0]) * share
        middle = at[1] + (at[3] - at[1]) * share
        return first + (middle - first) * code / HALF
    return delay
