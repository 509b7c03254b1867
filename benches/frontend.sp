* luzrc front end: filter nodes, device voltages, crossings and power
* ==============================================================================
* frontend.sp     front-end testbench at one corner
* ==============================================================================

.include spice/luzrc_frontend.spice

.param tdrv  = 1.142857u
.param tedge = 10n
.param trise = 100p
.param early = 20
.param late  = 80

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------

vfe   vfe   0 {vdd}
vstim vstim 0 {vdd}
xbias ibias_dco ibias_a ibias_b vref vfe 0 luzrc_bias
xdco  ibias_dco ibias_dco 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1

* quadrature drive, inverted here and restored by the kit inverters
vsi  si  0 pwl(0 {vdd} {tedge} {vdd} {tedge+trise} 0 {tedge+tdrv/2} 0 {tedge+tdrv/2+trise} {vdd} {tdrv} {vdd}) r=0
vsib sib 0 pwl(0 0 {tedge} 0 {tedge+trise} {vdd} {tedge+tdrv/2} {vdd} {tedge+tdrv/2+trise} 0 {tdrv} 0) r=0
vsq  sq  0 pwl(0 {vdd} {tedge+tdrv/4} {vdd} {tedge+tdrv/4+trise} 0 {tedge+3*tdrv/4} 0 {tedge+3*tdrv/4+trise} {vdd} {tdrv} {vdd}) r=0
vsqb sqb 0 pwl(0 0 {tedge+tdrv/4} 0 {tedge+tdrv/4+trise} {vdd} {tedge+3*tdrv/4} {vdd} {tedge+3*tdrv/4+trise} 0 {tdrv} 0) r=0

* target: an early edge in even cycles, a late one in odd cycles, 18 ns wide
.param tea = {tedge+early/360*tdrv}
.param tla = {tdrv+tedge+late/360*tdrv}
vst st 0 pwl(0 {vdd} {tea} {vdd} {tea+trise} 0 {tea+18n} 0 {tea+18n+trise} {vdd}
+ {tla} {vdd} {tla+trise} 0 {tla+18n} 0 {tla+18n+trise} {vdd} {2*tdrv} {vdd}) r=0

xdi  si  0 0 vstim vstim i      sky130_fd_sc_hd__inv_2
xdib sib 0 0 vstim vstim ib     sky130_fd_sc_hd__inv_2
xdq  sq  0 0 vstim vstim q      sky130_fd_sc_hd__inv_2
xdqb sqb 0 0 vstim vstim qb     sky130_fd_sc_hd__inv_2
xdt  st  0 0 vstim vstim target sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* Front end and its loads
* ------------------------------------------------------------------------------

xfe i q ib qb target ibias_a ibias_b vref dec_a dec_b vfe 0 luzrc_frontend
xla dec_a 0 0 vstim vstim la sky130_fd_sc_hd__inv_2
xlb dec_b 0 0 vstim vstim lb sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* Analysis: 4 cycles to settle, 4 kept
* ------------------------------------------------------------------------------

.option method=trap
.tran 0.1n {8*tdrv} {4*tdrv} 0.18n

.control
run
let t0    = 4*1.142857e-6
let tdrv  = 1.142857e-6

* filter nodes
meas tran amin_p min v(xfe.fa_p)
meas tran amin_n min v(xfe.fa_n)
meas tran bmin_p min v(xfe.fb_p)
meas tran bmin_n min v(xfe.fb_n)
meas tran amax_p max v(xfe.fa_p)
meas tran amax_n max v(xfe.fa_n)
meas tran bmax_p max v(xfe.fb_p)
meas tran bmax_n max v(xfe.fb_n)
let node_min_v = min(min(amin_p, amin_n), min(bmin_p, bmin_n))
let node_max_v = max(max(amax_p, amax_n), max(bmax_p, bmax_n))
print node_min_v node_max_v
let node_margin_v = vecmax(v(vfe)) + 0.2 - node_max_v
print node_margin_v

* comparator devices
let vmax = 0
foreach side a b
  let g1 = v(xfe.f{$side}_p)
  let g2 = v(xfe.f{$side}_n)
  let tl = v(xfe.xzcd{$side}.tail)
  let dn = v(xfe.z{$side}_n)
  let dp = v(xfe.z{$side}_p)
  let cm = v(xfe.xzcd{$side}.cm)
  let st = v(xfe.xsmp{$side}.tail)
  let xn = v(xfe.xsmp{$side}.xn)
  let xp = v(xfe.xsmp{$side}.xp)
  let on = v(xfe.xsmp{$side}.on)
  let op = v(xfe.xsmp{$side}.op)
  let vfe = v(vfe)
  let dv = vecmax(abs(g1-tl)) vecmax(abs(g1-dn)) vecmax(abs(dn-tl)) vecmax(abs(g2-tl)) vecmax(abs(g2-dp)) vecmax(abs(dp-tl)) vecmax(abs(vfe-cm)) vecmax(abs(vfe-dn)) vecmax(abs(vfe-dp)) vecmax(abs(cm-dn)) vecmax(abs(cm-dp)) vecmax(abs(dp-xn)) vecmax(abs(dp-st)) vecmax(abs(xn-st)) vecmax(abs(dn-xp)) vecmax(abs(dn-st)) vecmax(abs(xp-st)) vecmax(abs(op-on)) vecmax(abs(op-xn)) vecmax(abs(on-xn)) vecmax(abs(on-xp)) vecmax(abs(op-xp)) vecmax(abs(vfe-on)) vecmax(abs(vfe-op))
  let vmax = max(vmax, vecmax(dv))
end
let max_device_v = vmax
let max_gate_bulk_v = max(node_max_v, -node_min_v)
print max_device_v max_gate_bulk_v

* crossings after d0 rising
let dmid_a = v(xfe.da0) - (v(xfe.vdrv_hi) + v(xfe.vdrv_lo))/2
let dmid_b = v(xfe.db0) - (v(xfe.vdrv_hi) + v(xfe.vdrv_lo))/2
let diff_a = v(xfe.fa_p) - v(xfe.fa_n)
let diff_b = v(xfe.fb_p) - v(xfe.fb_n)
meas tran td0a when dmid_a=0 rise=2
meas tran td0b when dmid_b=0 rise=2
meas tran tca when diff_a=0 rise=1 from=$&td0a
meas tran tcb when diff_b=0 rise=1 from=$&td0b
let crossing_a_deg = (tca - td0a)/tdrv*360
let crossing_b_deg = (tcb - td0b)/tdrv*360
print crossing_a_deg crossing_b_deg

* decisions just before the next target edges
meas tran dea find v(dec_a) at=$&t0+tdrv-tdrv/8
meas tran deb find v(dec_b) at=$&t0+tdrv-tdrv/8
meas tran dla find v(dec_a) at=$&t0+2*tdrv-tdrv/8
meas tran dlb find v(dec_b) at=$&t0+2*tdrv-tdrv/8
let dec_a_early = dea/v(vfe)[0]
let dec_b_early = deb/v(vfe)[0]
let dec_a_late  = dla/v(vfe)[0]
let dec_b_late  = dlb/v(vfe)[0]
print dec_a_early dec_b_early dec_a_late dec_b_late

* swing and power
meas tran hi avg v(xfe.vdrv_hi)
meas tran lo avg v(xfe.vdrv_lo)
let swing_v = hi - lo
meas tran ife avg i(vfe)
let power_mw = -ife*v(vfe)[0]*1000
print swing_v power_mw
.endc

.end
