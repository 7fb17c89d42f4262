Switch gate peak, attempt 2: slice solved for widths, power and edges
=====================================================================

Sizes: receiver n 9.9 um and p 15.2 um, cross-coupled pair 2 and 5 um; NAND a 4.1 um, b 4.6 um, a-side p 1.4 um, b-side p 11.7 um; first inverter 6.4 and 11.7 um; second inverter 7.9 and 8.9 um; last stage 15.9 and 32.8 um. Found by least squares on steps of each size at tt, ss_cold and ff_hot, with the peak among the targets.

Run: ``signoff sim signoff/gaspath.toml phases`` with every row's samples, on the extracted cells of the drawing before the rf feed and decoupling were added.

Result: gate peak 1.982 V at ff_hot, input group 6.24 mW, gate rise 33.0 ps at ss_cold, nominal widths within 0.28%, but 0.88% over 16 mismatch samples at ss_cold and 0.48% over 32 at tt. The slow, narrow p device of the second inverter that lowers the peak is also the largest source of random width error.
