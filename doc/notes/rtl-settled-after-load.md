# Stale settled flag after a fine-code load

In the behavioural loop (luzrc_logic in Verilator, DCO of 70 ppm per fine step, band step of 350 fine codes, sampler noise of 0.6 code rms) the band step was measured as 0 and the sequencer returned to the first band one drive cycle after leaving it.

The sequencer's load request to the fine loop is registered, so in the cycle after the sequencer asks for a load the fine loop still reports the settled flag of the previous lock. The band measurement took that flag as a lock in the new band. The same hazard affected the acquisition passes and the calibration boundary lock.

The sequencer now ignores settled while its load request is asserted. The same run then measured a band step of 342 codes and kept the band that left the fine code nearer mid-scale.
