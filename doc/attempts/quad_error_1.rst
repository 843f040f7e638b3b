quad_error, attempt 1: the divider and phase buffer resized
===========================================================

In release 0.3 quad_error was 11.84 ps, the worst of the 20 fixed seeds at tt on the extracted divider and phase
buffers. The shares by stage (``make quad-shares``, one stage's mismatch on at a time) put the divider at 3.81 ps
rms and the converter at 4.16 ps, and without mismatch the drawn divider alone left a systematic error of 1.58 ps at
the samplers.

Change
------

The divider keeps its topology with larger and longer devices: clocked tails 24/0.16 on 152 fF coupling
capacitors, evaluate pairs 10/0.13, regenerative pairs 6.6/0.13 and loads 18/0.25 at twelve times their diode. It
was redrawn with each latch mirrored about its own centre and latch B the mirror image of latch A, so the four
outputs carry 24.68 to 24.72 fF and their couplings match within 0.02 fF. The phase buffer was resized for its
rising edge (MN1 20/0.13, MP2 48/0.2), and the release 0.3 converter was kept.

Result
------

Over the 20 seeds at tt on the extracted divider and phase buffers (``signoff sim signoff/konquad.toml quad
--corner tt --samples 20``) quad_error was 0.71 to 7.02 ps, 14 of 20 seeds over 3 ps. The divider's systematic
error fell from 1.58 to 0.03 ps and its share from 3.81 to 1.32 ps rms. The converter's share was 0.69 to 6.63 ps
and set the worst seeds. The resized phase buffer ran ck at 79 to 94 % duty across the corners, which leaves a lane
sampler about 100 ps to precharge, so it was rebalanced in the third attempt.

The row was missed, and the converter's share was found to set it (*Design notes*, the clock path for matching).
