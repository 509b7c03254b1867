# Acquisition passes that did not converge

In the behavioural loop with equal filters, the start-up repeated the search and acquisition for all 16 passes. Between passes the B average moved by 10 to 25 codes, although the temperature loop gain is 0.58 and the crossing was fixed.

Two causes were found. B had already geared down to one-code steps during the search, so after acquisition moved the frequency by about 1.6% it followed at one code every two drive cycles and was still moving when the pass ended. And θ_A followed every 16-cycle average, including those taken while the band search was changing the frequency, so each pass started from a different target.

The B tracker now doubles its step again after four steps in the same direction while the DCO is acquiring, and each search restarts it with 64-code steps. A pass ends only on an average in which every B step was one code. θ_A is updated only at the end of a pass during start-up, and after every average while tracking. The same run then settled in two passes, and with the B crossing moved by 3% it settled in four.
