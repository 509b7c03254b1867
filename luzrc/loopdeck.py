# ==============================================================================
# loopdeck.py     closed-loop deck: analog blocks and co-simulated logic
# ==============================================================================

from dataclasses import dataclass
from luzrc.ngspice import ROOT

COSIM = ROOT / "build" / "rtl" / "luzrc_cosim.so"
F_DCO = 28e6
T_DRIVE = 32 / F_DCO
CODES = 16384

# analog control bits in luzrc_analog's port order
CONTROL = ([f"band{b}" for b in range(4, -1, -1)]
           + [f"fine{b}" for b in range(9, -1, -1)]
           + [f"sel_st{b}" for b in range(4, -1, -1)]
           + [f"sel_ph{b}" for b in range(2, -1, -1)]
           + [f"dtc_code{b}" for b in range(5, -1, -1)]
           + ["dtc_cal"]
           + [f"dtc_gain{b}" for b in range(6, -1, -1)])

# d_cosim outputs, in the wrapper's order (see rtl/luzrc_cosim.sv)
OUTPUTS = (CONTROL[:37]
           + ["locked", "reg_ack"] + [f"reg_rdata{b}" for b in range(15, -1, -1)]
           + [f"gear{b}" for b in range(2, -1, -1)] + ["parity"]
           + [f"state{b}" for b in range(3, -1, -1)]
           + [f"theta_a{b}" for b in range(13, -1, -1)]
           + [f"phase_b{b}" for b in range(13, -1, -1)]
           + [f"phase_b_average{b}" for b in range(13, -1, -1)])

GEARS = {32: 0, 16: 1, 8: 2, 4: 3, 2: 4, 1: 5}


@dataclass
class Preset:
    band: int
    fine: int
    theta_a: int
    phase_b: int
    gain: int = 64
    gear: int = 8
    gear_hold: bool = False

    def check(self):
        limits = {"band": (self.band, 31), "fine": (self.fine, 1023),
                  "theta_a": (self.theta_a, CODES - 1), "phase_b": (self.phase_b, CODES - 1),
                  "gain": (self.gain, 127)}
        for name, (value, top) in limits.items():
            if not 0 <= value <= top:
                raise ValueError(f"preset {name} = {value} lies outside 0..{top}")
        if self.gear not in GEARS:
            raise ValueError(f"preset gear {self.gear} is not one of {sorted(GEARS)}")


def _bits(value, width):
    return ["d_hi" if (value >> bit) & 1 else "d_lo" for bit in range(width - 1, -1, -1)]


def logic_inputs(preset: Preset):
    """The d_cosim input list: live signals, a quiet register port, the preset."""
    preset.check()
    return (["d_clk_drv", "d_rst_n", "d_dec_a", "d_dec_b", "d_lo", "d_lo"]
            + ["d_lo"] * 6 + ["d_lo"] * 16
            + ["d_hi", "d_hi" if preset.gear_hold else "d_lo"]
            + _bits(GEARS[preset.gear], 3) + _bits(preset.band, 5)
            + _bits(preset.fine, 10) + _bits(preset.gain, 7)
            + _bits(preset.theta_a, 14) + _bits(preset.phase_b, 14))


LEVELS = ("luzrc_dco.spice", "luzrc_frontend.spice", "luzrc_analog.spice")
SETTLING_LEVELS = ("behavioural/luzrc_clock_beh.spice", "behavioural/luzrc_analog_beh.spice",
                   "luzrc_frontend.spice")


def deck(preset: Preset, cycles: int, vcd: str, wave: str = None, behavioural=None,
         probes=(), maxstep: float = 0.7e-9, trtol: float = 7) -> str:
    """Closed loop for CYCLES drive cycles from a preset start.

    With BEHAVIOURAL (the fitted parameters of luzrc_clock_beh), the ring,
    divider and selector are the fitted stand-in, for the settling run.
    The logic's outputs reach the analog blocks through a kit inverter each;
    the digital side inverts first, so each bit arrives in its true sense."""
    if not COSIM.is_file():
        raise FileNotFoundError(f"{COSIM} is missing: run make rtl")
    if cycles < 2:
        raise ValueError("a closed-loop run needs at least 2 drive cycles")
    top = "luzrc_analog"
    if behavioural:
        top = "luzrc_analog_beh " + " ".join(f"{key}={value:.12g}"
                                             for key, value in behavioural.items())
    tstop = cycles * T_DRIVE
    lines = ["* supply and load",
             "Vdd vdd 0 {vdd}",
             "Cload clk_out 0 2p",
             "",
             "* analog blocks",
             f"Xana {' '.join(CONTROL)} clk_out clk_drv dec_a dec_b vdd 0 {top}",
             "",
             "* constants, and a reset held over the first clk_drv edge",
             "Vhi hi 0 {vdd}",
             "Vlo lo 0 0",
             "Ain [clk_drv dec_a dec_b hi lo] [d_clk_drv d_dec_a d_dec_b d_hi d_lo] to_logic",
             ".model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)",
             "Aclk_n d_clk_drv d_clk_drv_n invert",
             "Arst1 d_hi d_clk_drv NULL NULL d_first d_first_n first_edge",
             "Arst2 d_first d_clk_drv_n NULL NULL d_rst_n d_rst first_edge",
             ".model first_edge d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0)",
             "",
             "* logic",
             f"Alogic [{' '.join(logic_inputs(preset))}] [{' '.join('d_' + n for n in OUTPUTS)}] logic",
             f'.model logic d_cosim(simulation="{COSIM}" delay=100p)',
             "",
             "* codes to the analog blocks through kit inverters",
             ".model invert d_inverter(rise_delay=10p fall_delay=10p)",
             f"Aout [{' '.join('n_' + n for n in CONTROL)}] [{' '.join('a_' + n for n in CONTROL)}] to_analog",
             ".model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)"]
    lines += [f"Anot_{n} d_{n} n_{n} invert" for n in CONTROL]
    lines += [f"Xi_{n} a_{n} 0 0 vdd vdd {n} sky130_fd_sc_hd__inv_2" for n in CONTROL]

    saves = ["clk_out", "clk_drv", "dec_a", "dec_b", "vdd#branch"] + list(probes)
    digital = ["d_clk_drv", "d_dec_a", "d_dec_b"] + ["d_" + n for n in OUTPUTS
                                                   if not n.startswith("reg_")]
    # XSPICE would cut trtol to 1 for its A devices, which triples the steps
    # of the transistor blocks; the logic's events are breakpoints anyway.
    control = [f".option xtrtol={trtol:g}",
               ".control",
               f"save {' '.join(saves)}",
               f"tran 0.2n {tstop:.6e} 0 {maxstep:.3g}",
               f"eprvcd {' '.join(digital)} > {vcd}"]
    if wave:
        control += ["set wr_singlescale", "set wr_vecnames",
                    f"wrdata {wave} {' '.join(_vector(s) for s in saves)}"]
    control += ["echo run_done = 1", ".endc"]
    return "\n".join(lines + [""] + [c for c in control if c])


def _vector(name):
    return "i(vdd)" if name == "vdd#branch" else f"v({name})"
