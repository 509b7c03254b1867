# ==============================================================================
# loopdeck.py     closed-loop and target-path decks of luzrc
# ==============================================================================

import re
from dataclasses import dataclass

from luzrc import dtc
from luzrc.ngspice import ROOT

COSIM = ROOT / "build" / "rtl" / "luzrc_cosim.so"
COSIM_PORTS = ROOT / "rtl" / "rtl.mk"
F_DCO = 28e6
T_DRIVE = 32 / F_DCO
CODES = 16384
STEP = 0.18e-9
GAIN_BITS = (dtc.GAINS - 1).bit_length()

# analog control bits in luzrc_analog's port order
CONTROL = ([f"band{b}" for b in range(4, -1, -1)]
           + [f"fine{b}" for b in range(9, -1, -1)]
           + [f"sel_st{b}" for b in range(4, -1, -1)]
           + [f"sel_ph{b}" for b in range(2, -1, -1)]
           + [f"dtc_code{b}" for b in range(5, -1, -1)]
           + ["dtc_cal"]
           + [f"dtc_gain{b}" for b in range(GAIN_BITS - 1, -1, -1)])

# d_cosim outputs, in the wrapper's order (see rtl/luzrc_cosim.sv)
OUTPUTS = (CONTROL
           + ["locked", "reg_ack"] + [f"reg_rdata{b}" for b in range(15, -1, -1)]
           + [f"gear{b}" for b in range(2, -1, -1)] + ["parity"]
           + [f"state{b}" for b in range(3, -1, -1)]
           + [f"theta_a{b}" for b in range(13, -1, -1)]
           + [f"phase_b{b}" for b in range(13, -1, -1)]
           + [f"phase_b_average{b}" for b in range(13, -1, -1)])

GEARS = {32: 0, 16: 1, 8: 2, 4: 3, 2: 4, 1: 5}

LEVELS = ("kit_inv2_merged.spice", "luzrc_dco.spice", "luzrc_frontend.spice",
          "luzrc_analog.spice")
SETTLING_LEVELS = ("kit_inv2_merged.spice", "behavioural/luzrc_clock_beh.spice",
                   "behavioural/luzrc_analog_beh.spice", "luzrc_frontend.spice")

# Boot pulses clock the logic through reset and its synchroniser before the
# first drive edge, so that edge loads the preset (see rtl/luzrc_cosim.sv).
BOOT_PULSES = (5e-9, 10e-9, 15e-9)
BOOT_WIDTH = 1e-9
RESET_RELEASE = 8e-9

# Until HOLD_RELEASE the analog control bits come from constants at the
# preset's codes, so that the operating point has the DAC at the preset code.
# The fine DAC's unit gates (about 420 pF) sit on a diode of about 1 uA, a
# time constant near 15 us; a code step from the zero codes of the logic's
# first instant drifted the ring by 0.9% over an in-lock run (see the note on
# the DAC's slow start). The logic puts out the same codes from 100 ps on.
HOLD_RELEASE = 1e-9

# At the operating point with ph0 low, the divider's ripple outputs, the
# Johnson slaves and the retiming slaves float, and the Johnson pair sat near
# mid-rail at tt, so clk_drv first rose after 385 ns. The path deck sets each
# floating node (1 for the supply) so that the first ph0 rise ripples through
# the counter and the second one raises clk_drv.
DIVIDER_START = {"div0_out": 0, "div1_out": 0, "div2_out": 0,
                 "ji_s":     1, "jq_s":     1,
                 "ri_s":     0, "rq_s":     0, "rib_s":    1, "rqb_s":    1}


@dataclass
class Preset:
    band: int
    fine: int
    theta_a: int
    phase_b: int
    gain: int = dtc.GAINS // 2
    gear: int = 8
    gear_hold: bool = False

    def check(self):
        limits = {"band": (self.band, 31), "fine": (self.fine, 1023),
                  "theta_a": (self.theta_a, CODES - 1), "phase_b": (self.phase_b, CODES - 1),
                  "gain": (self.gain, dtc.GAINS - 1)}
        for name, (value, top) in limits.items():
            if not 0 <= value <= top:
                raise ValueError(f"preset {name} = {value} lies outside 0..{top}")
        if self.gear not in GEARS:
            raise ValueError(f"preset gear {self.gear} is not one of {sorted(GEARS)}")


def cosim_widths(makefile=COSIM_PORTS) -> tuple:
    """The d_cosim input and output bit counts that rtl.mk documents for the
    wrapper."""
    text = makefile.read_text()
    counts = []
    for name in ("RTL_COSIM_INPUTS", "RTL_COSIM_OUTPUTS"):
        match = re.search(rf"^{name}\s*:=(.*)$", text, re.M)
        ports = re.findall(r"\w+:(\d+)", match.group(1)) if match else []
        if not ports:
            raise ValueError(f"no {name} list in {makefile}")
        counts.append(sum(int(top) + 1 for top in ports))
    return tuple(counts)


# d_cosim maps bits by position and does not compare counts, so a list of
# the wrong length shifts every later port without an error.
def check_ports(inputs, outputs, makefile=COSIM_PORTS):
    """Raise unless the bit lists match the wrapper's port widths."""
    wanted = cosim_widths(makefile)
    if (len(inputs), len(outputs)) != wanted:
        raise ValueError(f"d_cosim lists of {len(inputs)} inputs and {len(outputs)} outputs, "
                         f"the wrapper has {wanted[0]} and {wanted[1]} (dtc.GAINS = {dtc.GAINS})")


def _bits(value, width):
    return ["d_hi" if (value >> bit) & 1 else "d_lo" for bit in range(width - 1, -1, -1)]


def logic_inputs(preset: Preset):
    """The d_cosim input list: live signals, a quiet register port, the preset."""
    preset.check()
    return (["d_clk_drv", "d_boot", "d_rst_n", "d_dec_a", "d_dec_b", "d_lo", "d_lo"]
            + ["d_lo"] * 6 + ["d_lo"] * 16
            + ["d_hi", "d_hi" if preset.gear_hold else "d_lo"]
            + _bits(GEARS[preset.gear], 3) + _bits(preset.band, 5)
            + _bits(preset.fine, 10) + _bits(preset.gain, GAIN_BITS)
            + _bits(preset.theta_a, 14) + _bits(preset.phase_b, 14))


def code_values(band: int, fine: int, theta: int, gain: int = dtc.GAINS // 2) -> dict:
    """Each analog control bit for fixed codes; the calibration unit off."""
    Preset(band, fine, theta, theta, gain).check()
    values = {f"band{b}": (band >> b) & 1 for b in range(5)}
    values.update({f"fine{b}": (fine >> b) & 1 for b in range(10)})
    values.update({f"sel_st{b}": (theta >> (9 + b)) & 1 for b in range(5)})
    values.update({f"sel_ph{b}": (theta >> (6 + b)) & 1 for b in range(3)})
    values.update({f"dtc_code{b}": (theta >> b) & 1 for b in range(6)})
    values.update({f"dtc_gain{b}": (gain >> b) & 1 for b in range(GAIN_BITS)})
    values["dtc_cal"] = 0
    return values


def _vector(name):
    return "i(vdd)" if name == "vdd#branch" else f"v({name})"


def _analysis(tstop, maxstep, trtol, saves, wave, klu=True, reltol=None):
    # KLU stalls on the stand-in's behavioural sources, so only the transistor
    # decks use it.
    control = [".option method=trap" + (" klu" if klu else ""),
               f".option trtol={trtol:g} xtrtol={trtol:g}"
               + (f" reltol={reltol:g}" if reltol else ""),
               ".control",
               f"save {' '.join(saves)}",
               f"tran 0.2n {tstop:.6e} 0 {maxstep:.4g}"]
    return control, ["set wr_singlescale", "set wr_vecnames",
                     f"wrdata {wave} {' '.join(_vector(s) for s in saves)}"]


def _analog(behavioural):
    """Supply, output load and the analog level, transistor or stand-in."""
    top = "luzrc_analog"
    if behavioural:
        top = "luzrc_analog_beh " + " ".join(f"{key}={value:.12g}"
                                             for key, value in behavioural.items())
    return ["* supply and load",
            "Vdd vdd 0 {vdd}",
            "Cload clk_out 0 2p",
            "",
            "* analog blocks",
            f"Xana {' '.join(CONTROL)} clk_out clk_drv dec_a dec_b vdd 0 {top}",
            ""]


def _divider_start():
    return ["", "* divider start",
            ".ic " + " ".join(f"v(xana.xdiv.{node})={'{vdd}' if level else 0}"
                              for node, level in DIVIDER_START.items())]


def path_deck(band: int, fine: int, theta: int, cycles: float, wave: str, probes=(),
              maxstep: float = STEP, trtol: float = 1, behavioural=None, gain: int = dtc.GAINS // 2,
              reltol: float = None) -> str:
    """Every analog block at fixed codes, each bit from a DC level through a
    kit inverter (pairs merged), for CYCLES drive cycles; no logic in the deck. The
    transistor divider starts from DIVIDER_START."""
    values = code_values(band, fine, theta, gain)
    lines = _analog(behavioural) + ["* fixed codes through kit inverters"]
    for name in CONTROL:
        level = "0" if values[name] else "{vdd}"
        lines.append(f"Vc_{name} c_{name} 0 {level}")
        lines.append(f"Xc_{name} c_{name} 0 0 vdd vdd {name} kit_inv2_merged")
    if not behavioural:
        lines += _divider_start()
    saves = ["clk_out", "clk_drv", "dec_a", "vdd#branch"] + list(probes)
    control, write = _analysis(cycles * T_DRIVE, maxstep, trtol, saves, wave,
                               klu=not behavioural, reltol=reltol)
    return "\n".join(lines + [""] + control + write + [".endc"])


def start_codes(preset: Preset) -> dict:
    """The analog control bits that the logic puts out from its preset, with
    the target of filter A selected."""
    return code_values(preset.band, preset.fine, preset.theta_a, preset.gain)


def deck(preset: Preset, cycles: float, vcd: str, wave: str, behavioural=None,
         probes=(), maxstep: float = STEP, trtol: float = 1, reltol: float = None,
         preset_cycles: int = 1) -> str:
    """Closed loop for CYCLES drive cycles from a preset start.

    With BEHAVIOURAL (the fitted parameters of luzrc_clock_beh), the ring,
    divider and selector are the fitted stand-in, for the settling runs.
    The logic's outputs reach the analog blocks through a kit inverter each
    (pairs merged);
    the digital side inverts first, so each bit arrives in its true sense.
    Until HOLD_RELEASE each bit is held at the preset's code instead, so the
    operating point is the preset's. With PRESET_CYCLES 2 the last boot pulse
    is left out, so the first clk_drv edge ends the reset synchroniser and
    the second loads the preset; the transistor divider starts from
    DIVIDER_START."""
    if not COSIM.is_file():
        raise FileNotFoundError(f"{COSIM} is missing: run make rtl")
    if cycles < 2:
        raise ValueError("a closed-loop run needs at least 2 drive cycles")
    if preset_cycles not in (1, 2):
        raise ValueError(f"preset_cycles must be 1 or 2, got {preset_cycles}")
    check_ports(logic_inputs(preset), OUTPUTS)
    boot = ["0 0"]
    for start in BOOT_PULSES[:len(BOOT_PULSES) + 1 - preset_cycles]:
        boot += [f"{start:.4g} 0", f"{start + 0.1e-9:.4g} {{vdd}}",
                 f"{start + BOOT_WIDTH:.4g} {{vdd}}", f"{start + BOOT_WIDTH + 0.1e-9:.4g} 0"]
    release = f"0 0 {RESET_RELEASE:.4g} 0 {RESET_RELEASE + 0.1e-9:.4g} {{vdd}}"
    lines = _analog(behavioural) + [
             "* constants, reset and boot pulses of the logic",
             "Vhi hi 0 {vdd}",
             "Vlo lo 0 0",
             f"Vrst rst 0 pwl({release})",
             f"Vboot boot 0 pwl({' '.join(boot)})",
             "Ain [clk_drv boot rst dec_a dec_b hi lo] [d_clk_drv d_boot d_rst_n d_dec_a d_dec_b d_hi d_lo] to_logic",
             ".model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)",
             "",
             "* logic",
             f"Alogic [{' '.join(logic_inputs(preset))}] [{' '.join('d_' + n for n in OUTPUTS)}] logic",
             f'.model logic d_cosim(simulation="{COSIM}" delay=100p)',
             "",
             "* codes to the analog blocks through kit inverters",
             f"Aout [{' '.join('n_' + n for n in CONTROL)}] [{' '.join('a_' + n for n in CONTROL)}] to_analog",
             ".model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)"]
    held = start_codes(preset)
    lines += ["* operating point at the preset's codes: n = hold ? start : not d",
              f"Vhold hold 0 pwl(0 {{vdd}} {HOLD_RELEASE:.4g} {{vdd}} {HOLD_RELEASE + 0.1e-9:.4g} 0)",
              "Ahold [hold] [d_hold] to_logic",
              ".model gate_nor d_nor(rise_delay=10p fall_delay=10p)",
              ".model gate_and d_and(rise_delay=10p fall_delay=10p)",
              ".model gate_or d_or(rise_delay=10p fall_delay=10p)"]
    for n in CONTROL:
        start = "d_lo" if held[n] else "d_hi"
        lines += [f"Anor_{n} [d_hold d_{n}] m_{n} gate_nor",
                  f"Aand_{n} [d_hold {start}] k_{n} gate_and",
                  f"Aor_{n} [m_{n} k_{n}] n_{n} gate_or"]
    lines += [f"Xi_{n} a_{n} 0 0 vdd vdd {n} kit_inv2_merged" for n in CONTROL]
    if not behavioural:
        lines += _divider_start()

    saves = ["clk_out", "clk_drv", "dec_a", "dec_b", "vdd#branch"] + list(probes)
    digital = ["d_clk_drv", "d_dec_a", "d_dec_b"] + ["d_" + n for n in OUTPUTS
                                                   if not n.startswith("reg_")]
    control, write = _analysis(cycles * T_DRIVE, maxstep, trtol, saves, wave,
                               klu=not behavioural, reltol=reltol)
    control += [f"eprvcd {' '.join(digital)} > {vcd}"]
    return "\n".join(lines + [""] + control + write + [".endc"])
