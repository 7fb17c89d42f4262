Switch gate peak, attempt 1: slice sized back from the gate
===========================================================

Sizes: receivers and NAND at 0.7 of the first drawn slice (receiver n 10 um, p 25 um, cross-coupled pair 2 and 5 um; NAND a 6.25 um, b 7 um, a-side p 1.5 um, b-side p 13.4 um), first inverter 4 and 9 um, second inverter 5 and 11 um, last stage 18 and 35 um as before.

Run: ``signoff sim signoff/gaspath.toml phases --corner tt``, then ``ss_cold`` and ``ff_hot``, on the extracted cells of the drawing before the rf feed and decoupling were added.

Result: gate peak 1.990 V at ff_hot (2.025 V with the first drawn slice), input group 6.54 mW at tt, gate rise 37.3 ps at ss_cold, widths from -0.30% at ss_cold to +0.24% at ff_hot. The peak fell by 35 mV because the smaller second inverter slows the last stage's input edge. The last stage's own size does not set it (design notes, switch gate peak).
