Switch gate peak, attempt 3: slower end edge into a stronger pull-up
====================================================================

Sizes: attempt 2 with the last stage's p widened by 30% (to 42.6 um), its n by 14%, and the second inverter's p narrowed by 12%, so that the edge that ends each pulse reaches the last stage more slowly while its p device holds the gate harder.

Run: ``signoff sim signoff/gaspath.toml phases --corner tt``, then ``ss_cold`` and ``ff_hot``, on the extracted cells of the drawing before the rf feed and decoupling were added.

Result: gate peak 1.960 V at ff_hot, still above 1.95 V, with the input group at 6.65 mW, the gate's fall at 38.0 ps at ss_cold against the 35 ps budget, and every input phase 2.4 to 3.8% wide before any rebalancing, which would cost more power again. A last stage driven by a ramp at ff_hot needs a ramp of about 110 ps to stay within 1.95 V, which at ss_cold makes the gate's edges slower than 35 ps (design notes, switch gate peak).
