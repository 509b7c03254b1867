* selector stand-in: ideal phases and divider outputs
* ==============================================================================
* selector_standin.sp     ideal sources in place of the selector and divider
* ==============================================================================
* The selector edge source and the bench's own .control block are added by
* tests/test_selector.py.

.option num_threads=1

.param tdco   = {1/28e6}
.param tedge  = 100p
.param tstart = 10n
.param tsync  = {tstart+tdco}
.param tstop  = {tsync+33.3*tdco}
.csparam tstop = {tstop}

Vdd vdd 0 1.8

* ------------------------------------------------------------------------------
* Phases, each crossing mid-supply at tstart + k*tdco/8
* ------------------------------------------------------------------------------
Vph0 ph0 0 pulse(0 1.8 {tstart+0*tdco/8-tedge/2} {tedge} {tedge} {tdco/2-tedge} {tdco})
Vph1 ph1 0 pulse(0 1.8 {tstart+1*tdco/8-tedge/2} {tedge} {tedge} {tdco/2-tedge} {tdco})
Vph2 ph2 0 pulse(0 1.8 {tstart+2*tdco/8-tedge/2} {tedge} {tedge} {tdco/2-tedge} {tdco})
Vph3 ph3 0 pulse(0 1.8 {tstart+3*tdco/8-tedge/2} {tedge} {tedge} {tdco/2-tedge} {tdco})
Vph4 ph4 0 pulse(0 1.8 {tstart+4*tdco/8-tedge/2} {tedge} {tedge} {tdco/2-tedge} {tdco})
Vph5 ph5 0 pulse(0 1.8 {tstart+5*tdco/8-tedge/2} {tedge} {tedge} {tdco/2-tedge} {tdco})
Vph6 ph6 0 pulse(0 1.8 {tstart+6*tdco/8-tedge/2} {tedge} {tedge} {tdco/2-tedge} {tdco})
Vph7 ph7 0 pulse(0 1.8 {tstart+7*tdco/8-tedge/2} {tedge} {tedge} {tdco/2-tedge} {tdco})

* ------------------------------------------------------------------------------
* Divider outputs, i rising at tsync and q a quarter of the drive cycle later
* ------------------------------------------------------------------------------
Vi  i  0 pulse(0 1.8 {tsync-tedge/2} {tedge} {tedge} {16*tdco-tedge} {32*tdco})
Vib ib 0 pulse(1.8 0 {tsync-tedge/2} {tedge} {tedge} {16*tdco-tedge} {32*tdco})
Vq  q  0 pulse(0 1.8 {tsync+8*tdco-tedge/2} {tedge} {tedge} {16*tdco-tedge} {32*tdco})
Vqb qb 0 pulse(1.8 0 {tsync+8*tdco-tedge/2} {tedge} {tedge} {16*tdco-tedge} {32*tdco})
