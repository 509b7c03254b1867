* luzrc_dtc testbench: code sweep, calibration unit, gain trim and drift
* ==============================================================================
* dtc.sp     DTC linearity, trim range and full-scale drift
* ==============================================================================

* ------------------------------------------------------------------------------
* Timing and run selection
* ------------------------------------------------------------------------------

.param tdrv  = 1.142857u
.param tpw   = 17.857n
.param t0    = 100n
.param tedge = 100p
.param inom  = 10u
.param nwarm = 2

* changed by alterparam between runs
.param csweep = 1
.param codea  = 0
.param codeb  = 63
.param cala   = 0
.param calb   = 0
.param gsweep = 0
.param gaina  = 64
.param gainb  = 64

.func bit(x, k) {floor(x / 2**k) - 2 * floor(x / 2**(k + 1))}
.func level(x, k) {vdd * (1 - bit(x, k))}

.csparam vhalf = {vdd / 2}
.csparam tdrv  = {tdrv}
.csparam t0    = {t0}
.csparam nwarm = {nwarm}

* ------------------------------------------------------------------------------
* Supplies and reference current
* ------------------------------------------------------------------------------

Vdd    vdd    0 {vdd}
Vdtc   vdtc   0 {vdd}
Iidtc  idtc   0 {inom}

* ------------------------------------------------------------------------------
* Edge and control inputs through kit inverters
* ------------------------------------------------------------------------------

* Each source is the complement of its input, because a kit inverter follows it.
* Code and trim levels change halfway between edges.
Vedge  edge_n  0 pulse({vdd} 0 {t0} {tedge} {tedge} {tpw} {tdrv})
Xedge  edge_n  0 0 vdd vdd edge  sky130_fd_sc_hd__inv_2

Vc5  code5_n 0 pulse({level(codea, 5)} {level(codeb, 5)} {t0 + (1 + csweep * 31 + nwarm - 0.5) * tdrv} {tedge} {tedge} {(1 + csweep * 31) * tdrv - tedge} {2 * (1 + csweep * 31) * tdrv})
Vc4  code4_n 0 pulse({level(codea, 4)} {level(codeb, 4)} {t0 + (1 + csweep * 15 + nwarm - 0.5) * tdrv} {tedge} {tedge} {(1 + csweep * 15) * tdrv - tedge} {2 * (1 + csweep * 15) * tdrv})
Vc3  code3_n 0 pulse({level(codea, 3)} {level(codeb, 3)} {t0 + (1 + csweep * 7 + nwarm - 0.5) * tdrv} {tedge} {tedge} {(1 + csweep * 7) * tdrv - tedge} {2 * (1 + csweep * 7) * tdrv})
Vc2  code2_n 0 pulse({level(codea, 2)} {level(codeb, 2)} {t0 + (1 + csweep * 3 + nwarm - 0.5) * tdrv} {tedge} {tedge} {(1 + csweep * 3) * tdrv - tedge} {2 * (1 + csweep * 3) * tdrv})
Vc1  code1_n 0 pulse({level(codea, 1)} {level(codeb, 1)} {t0 + (1 + csweep * 1 + nwarm - 0.5) * tdrv} {tedge} {tedge} {(1 + csweep * 1) * tdrv - tedge} {2 * (1 + csweep * 1) * tdrv})
Vc0  code0_n 0 pulse({level(codea, 0)} {level(codeb, 0)} {t0 + (nwarm + 0.5) * tdrv} {tedge} {tedge} {tdrv - tedge} {2 * tdrv})
Vcal cal_n   0 pulse({level(cala, 0)} {level(calb, 0)} {t0 + (nwarm + 0.5) * tdrv} {tedge} {tedge} {tdrv - tedge} {2 * tdrv})

* In a gain sweep every trim code holds for one code-0 and one code-63 cycle.
Vg6  gain6_n 0 pulse({level(gaina, 6)} {level(gainb, 6)} {t0 + (2 + gsweep * 126 + nwarm - 0.5) * tdrv} {tedge} {tedge} {(2 + gsweep * 126) * tdrv - tedge} {2 * (2 + gsweep * 126) * tdrv})
Vg5  gain5_n 0 pulse({level(gaina, 5)} {level(gainb, 5)} {t0 + (2 + gsweep * 62 + nwarm - 0.5) * tdrv} {tedge} {tedge} {(2 + gsweep * 62) * tdrv - tedge} {2 * (2 + gsweep * 62) * tdrv})
Vg4  gain4_n 0 pulse({level(gaina, 4)} {level(gainb, 4)} {t0 + (2 + gsweep * 30 + nwarm - 0.5) * tdrv} {tedge} {tedge} {(2 + gsweep * 30) * tdrv - tedge} {2 * (2 + gsweep * 30) * tdrv})
Vg3  gain3_n 0 pulse({level(gaina, 3)} {level(gainb, 3)} {t0 + (2 + gsweep * 14 + nwarm - 0.5) * tdrv} {tedge} {tedge} {(2 + gsweep * 14) * tdrv - tedge} {2 * (2 + gsweep * 14) * tdrv})
Vg2  gain2_n 0 pulse({level(gaina, 2)} {level(gainb, 2)} {t0 + (2 + gsweep * 6 + nwarm - 0.5) * tdrv} {tedge} {tedge} {(2 + gsweep * 6) * tdrv - tedge} {2 * (2 + gsweep * 6) * tdrv})
Vg1  gain1_n 0 pulse({level(gaina, 1)} {level(gainb, 1)} {t0 + (2 + gsweep * 2 + nwarm - 0.5) * tdrv} {tedge} {tedge} {(2 + gsweep * 2) * tdrv - tedge} {2 * (2 + gsweep * 2) * tdrv})
Vg0  gain0_n 0 pulse({level(gaina, 0)} {level(gainb, 0)} {t0 + (nwarm + 1.5) * tdrv} {tedge} {tedge} {2 * tdrv - tedge} {4 * tdrv})

Xc5  code5_n 0 0 vdd vdd code5 sky130_fd_sc_hd__inv_2
Xc4  code4_n 0 0 vdd vdd code4 sky130_fd_sc_hd__inv_2
Xc3  code3_n 0 0 vdd vdd code3 sky130_fd_sc_hd__inv_2
Xc2  code2_n 0 0 vdd vdd code2 sky130_fd_sc_hd__inv_2
Xc1  code1_n 0 0 vdd vdd code1 sky130_fd_sc_hd__inv_2
Xc0  code0_n 0 0 vdd vdd code0 sky130_fd_sc_hd__inv_2
Xcal cal_n   0 0 vdd vdd cal   sky130_fd_sc_hd__inv_2
Xg6  gain6_n 0 0 vdd vdd gain6 sky130_fd_sc_hd__inv_2
Xg5  gain5_n 0 0 vdd vdd gain5 sky130_fd_sc_hd__inv_2
Xg4  gain4_n 0 0 vdd vdd gain4 sky130_fd_sc_hd__inv_2
Xg3  gain3_n 0 0 vdd vdd gain3 sky130_fd_sc_hd__inv_2
Xg2  gain2_n 0 0 vdd vdd gain2 sky130_fd_sc_hd__inv_2
Xg1  gain1_n 0 0 vdd vdd gain1 sky130_fd_sc_hd__inv_2
Xg0  gain0_n 0 0 vdd vdd gain0 sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* Device under test and sampler load
* ------------------------------------------------------------------------------

Xdtc edge code5 code4 code3 code2 code1 code0 cal gain6 gain5 gain4 gain3 gain2 gain1 gain0
+    idtc target vdtc 0 luzrc_dtc

* two StrongARM clock inputs plus wire
Cload target 0 40f

* Timing figures of a few picoseconds need a tighter tolerance than the default.
.option reltol=1e-5
.tran 10p 74.5u 0 10n

.control

* Each tran opens a new plot and hides the vectors of the last one, so
* results are carried between runs in shell variables.

* ---------------------------------------------------------------- code sweep
run
let delay = vector(64)
let k = 0
while k < 64
  let n = k + nwarm + 1
  meas tran dk trig v(edge) val=$&vhalf rise=$&n targ v(target) val=$&vhalf rise=$&n
  let delay[k] = dk
  let k = k + 1
end

let step = (delay[63] - delay[0]) / 63
let worst_inl = 0
let worst_dnl = 0
let k = 0
while k < 64
  let inl = abs((delay[k] - delay[0]) / step - k)
  if inl > worst_inl
    let worst_inl = inl
  end
  if k > 0
    let dnl = abs((delay[k] - delay[k - 1]) / step - 1)
    if dnl > worst_dnl
      let worst_dnl = dnl
    end
  end
  let k = k + 1
end

let tstart = t0 + nwarm * tdrv
let tstop  = t0 + (nwarm + 64) * tdrv
meas tran idd avg i(vdtc) from=$&tstart to=$&tstop

let power = -idd * vhalf * 2 * 1e6
let d0 = delay[0]
let tpair = t0 + (nwarm + 2) * tdrv
let tgain = t0 + (nwarm + 256) * tdrv
set step_s  = "$&step"
set inl_s   = "$&worst_inl"
set dnl_s   = "$&worst_dnl"
set d0_s    = "$&d0"
set power_s = "$&power"
set tpair_s = "$&tpair"
set tgain_s = "$&tgain"

* ---------------------------------------------------------------- calibration unit
alterparam csweep = 0
alterparam codea = 63
alterparam calb = 1
reset
tran 10p $tpair_s 0 10n
let n0 = nwarm + 1
let n1 = nwarm + 2
meas tran dcal0 trig v(edge) val=$&vhalf rise=$&n0 targ v(target) val=$&vhalf rise=$&n0
meas tran dcal1 trig v(edge) val=$&vhalf rise=$&n1 targ v(target) val=$&vhalf rise=$&n1
let cal = (dcal1 - dcal0) / $step_s
set cal_s = "$&cal"

* ---------------------------------------------------------------- gain sweep
alterparam codea = 0
alterparam calb = 0
alterparam gsweep = 1
alterparam gaina = 0
alterparam gainb = 127
reset
tran 10p $tgain_s 0 10n
let fullscale = vector(128)
let g = 0
while g < 128
  let n0 = nwarm + 2 * g + 1
  let n1 = nwarm + 2 * g + 2
  meas tran dlow trig v(edge) val=$&vhalf rise=$&n0 targ v(target) val=$&vhalf rise=$&n0
  meas tran dhigh trig v(edge) val=$&vhalf rise=$&n1 targ v(target) val=$&vhalf rise=$&n1
  let fullscale[g] = (dhigh - dlow) * 64 / 63
  let g = g + 1
end
let trim_low  = 100 * fullscale[0] / fullscale[64]
let trim_high = 100 * fullscale[127] / fullscale[64]
let worst_trim = 0
let g = 1
while g < 128
  let change = abs(fullscale[g] - fullscale[g - 1])
  if change > worst_trim
    let worst_trim = change
  end
  let g = g + 1
end
set trim_low_s  = "$&trim_low"
set trim_high_s = "$&trim_high"
let trim_rel = 100 * worst_trim / fullscale[64]
set trim_step_s = "$&worst_trim"
set trim_rel_s  = "$&trim_rel"

* ---------------------------------------------------------------- drift at fixed idtc
* The corner's own temperature is overridden here, so these runs come last.
alterparam gsweep = 0
alterparam gaina = 64
alterparam gainb = 64
reset
option temp=-40
tran 10p $tpair_s 0 10n
let n0 = nwarm + 1
let n1 = nwarm + 2
meas tran dlow trig v(edge) val=$&vhalf rise=$&n0 targ v(target) val=$&vhalf rise=$&n0
meas tran dhigh trig v(edge) val=$&vhalf rise=$&n1 targ v(target) val=$&vhalf rise=$&n1
let span = dhigh - dlow
set span_cold = "$&span"

option temp=27
tran 10p $tpair_s 0 10n
let n0 = nwarm + 1
let n1 = nwarm + 2
meas tran dlow trig v(edge) val=$&vhalf rise=$&n0 targ v(target) val=$&vhalf rise=$&n0
meas tran dhigh trig v(edge) val=$&vhalf rise=$&n1 targ v(target) val=$&vhalf rise=$&n1
let span = dhigh - dlow
set span_room = "$&span"

option temp=85
tran 10p $tpair_s 0 10n
let n0 = nwarm + 1
let n1 = nwarm + 2
meas tran dlow trig v(edge) val=$&vhalf rise=$&n0 targ v(target) val=$&vhalf rise=$&n0
meas tran dhigh trig v(edge) val=$&vhalf rise=$&n1 targ v(target) val=$&vhalf rise=$&n1
let span = dhigh - dlow
set span_hot = "$&span"

* ---------------------------------------------------------------- figures
let step_ps      = $step_s * 1e12
let fullscale_ns = 64 * $step_s * 1e9
let inl_step     = $inl_s
let dnl_step     = $dnl_s
let cal_step     = $cal_s
let trim_min_pct = $trim_low_s
let trim_max_pct = $trim_high_s
let trim_step_ps = $trim_step_s * 1e12
let trim_step_pct = $trim_rel_s
let t_d0_ns      = $d0_s * 1e9
let power_uw     = $power_s
let cold = abs($span_cold / $span_room - 1)
let hot  = abs($span_hot / $span_room - 1)
let fs_drift_pct = 100 * cold
if hot > cold
  let fs_drift_pct = 100 * hot
end
print step_ps fullscale_ns inl_step dnl_step cal_step
print trim_min_pct trim_max_pct trim_step_ps trim_step_pct t_d0_ns power_uw fs_drift_pct
.endc

.end
