quad_error, attempt 2: the converter redesigned
===============================================

After the first attempt the converter carried most of quad_error. The release 0.3 converter decides on one
single-ended waveform, and in the worst seed three of its thresholds each saw 4 to 7 V/ns, where 10 mV is 1.5 to
2.5 ps.

Change
------

Two rounds of converter design. The first took the input pair's output differentially into a second NMOS pair and
a PMOS mirror, then one inverter (the two-pair converter). The second tried a PMOS input pair on its own tail, a
tail-less PMOS pair into an NMOS mirror, longer channels throughout, and inverter pairs tied by cross-coupled
inverters.

Result
------

The two-pair converter gave 1.32 to 13.11 ps over the 20 seeds at tt on the release 0.3 divider and drawing, 17 of
20 over 3 ps, and 12.72 ps worst on the resized divider on schematic (``python3 scripts/quad_shares.py``). Alone it
gave 5.56 ps rms against 4.16 for the release 0.3 converter with the old divider, and 7.38 against 4.20 with the
resized one, because the resized divider's outputs cross near 0.27 V, where an NMOS pair over a tail is near
cut-off. Every variant of the second round was worse or failed. In each the edge took 170 to 240 ps from the input
crossing to the converter's output, and the error behaved as each stage's drive mismatch (the kit's 2 nm length
spread alone is 1.5 % at 0.13 um) times that stage's delay, near 6 ps rms.

No variant beat the release 0.3 converter, which was kept for the third attempt (*Design notes*, the converter).
