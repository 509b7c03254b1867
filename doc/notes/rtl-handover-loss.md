# Band handover tripped loss of lock

In the behavioural loop with the DCO drifting by −1000 ppm/K and the temperature swept from 27 °C to 85 °C and down to −40 °C, every band handover cleared locked and put the fine loop back in gear 8.

The handover moves the fine code by the stored band step, over 300 codes, in one update. The loss-of-lock test saw that as net movement above its 24-code threshold.

An update that hands over, or that applies a register write of the fine code, now restarts the loss window without tripping it. The same sweep then kept locked high through seven handovers.
