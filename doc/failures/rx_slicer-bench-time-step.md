# rx_slicer bench offsets at ff that followed the time step

With dn0, e0 and the ±32 mV mission search added, the slicer bench read a trimmed offset of 16.75 mV at ff (`benches/slicer.py --corner ff`). The monitor of seed hazel read −16.75 mV, dp0 of spruce −11.25 mV, dn0 of juniper +11.25 mV and dp0 of pine −9.75 mV. 212 of its 1368 ngspice runs had collapsed their time step at ctlep, 8 to 26 ps after a clock edge, and had run again at 1 ps. At tt and ss the same sources read 4.5 and 6.0 mV.

We ran every transient deck of the six seeds with a residual above 8 mV again, without the early stop, without a stored operating point, without the fast options and with a 1 ps largest step. Of the 241 decks that had run clean at 2 ps, 58 gave another decision. Of the 53 decks that had run again at 1 ps, one did. The whole calibration and mission search of those six seeds at 1 ps put every residual within 4.5 mV, with no window hit.

We found three causes:

- A 2 ps largest step moves a slicer's threshold at ff by up to 3 codes. Hazel's monitor crossed at code 35 at 2 ps and at code 32 at 1 ps. At code 32 it decided a one at 2 and 1.5 ps and a zero at 1, 0.5 and 0.25 ps, whichever way its operating point was found. A truncation-error tolerance of 1 in place of 7 left all 154 time points of that run where they were, so the largest step alone sets the accuracy.
- A run that collapsed ran again at 1 ps, so a slicer trimmed in 2 ps runs was measured partly in 1 ps runs. Half the mission runs at ff ran again. Hazel's monitor was trimmed to code 21 at 2 ps, where 1 ps gives 18, and three of its seven mission runs were read at 1 ps.
- At 1 ps, 15 of the 294 decks still differed from the careful runs, each at a probe within two codes or two millivolts of its crossing. The damped trapezoidal rule (xmu 0.3) moved most of them. The rest followed the SR latch's state at the operating point, which source stepping, gmin stepping and a stored solution left high, low or at 0.345 V. Within the band where the slicer alternates, the lead-in decision follows that state and the counted decision follows the lead-in.

Pine's row (front-end trim 0, dp0 trim 0, untrimmed 0.00 mV) was not a search that stood still. At 2 ps the front-end crossings were 13 and −12 and dp0's were 12 and −11, which average half a code, and with the front end at code 0 dp0's untrimmed offset is what its own trim cancels. At 1 ps the front-end crossings are 10 and −13 and its trim is +2.

Every transient now takes a largest step of 1 ps on the undamped trapezoidal rule, and every SR latch starts with q low (`.ic`). With that, the six seeds gave the same decision in all 294 decks (756 decisions) with the early stop and the stored operating points as without them and at ngspice's default options. 180 of those decks started from a stored solution and all stopped early. Seeds alder, birch, fir and ginkgo at tt gave the same decision in all 196 of their decks as well, so both cuts are kept. They were not checked at ss. No run collapsed its time step. A singular matrix now voids a run only when no stepping completed after it, because with the latch state held, both gmin steppings can fail before source stepping completes.

The 20-seed run at ff now reads 5.0 mV (teak's monitor) with no window hit, and tt reads 4.0 mV where it read 4.5 mV. At tt the front-end trim moved on four of the 20 seeds and 39 of the 80 slicer trims moved, nine of them by 2 or 3 codes.

A 0.5 ps step on the same six seeds at ff moved 10 of their 60 crossings by one code, three of 24 trims by one code and the residuals at equal trims by up to 2 mV, and read 5.5 mV at worst. The characterisation's slicer offsets moved by 1 mV from 0.5 ps to 0.1 ps (slicer offset time step note), so the bench's figure at 1 ps carries about 2 mV of time-step error. A 0.5 ps step would cost 1.75 times as much CPU time.
