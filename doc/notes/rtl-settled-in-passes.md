# Lock held through a runaway code during acquisition

In a first acquisition pass with B frozen, A settled at code 600 and dec_a was then stuck. The settled flag stayed set for the rest of the pass while the code ran to 829 (stuck at 1) or 371 (stuck at 0) (Icarus, RTL, behavioural decision model). Any steady B average in that time would have ended the pass on the runaway code.

The loss test ran only in TRACK, so once set in a pass, settled was cleared only by the next load of the fine code.

The loss test now runs in every state in which the fine loop runs. In the same testbench settled cleared 49 drive cycles after the decision stuck, once the code had moved by 25 codes. A pass can still end on a code that has moved by up to the loss threshold, as locked can while tracking.
