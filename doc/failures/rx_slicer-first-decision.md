# rx_slicer offsets read from the first decision

The slicer bench first read each decision straight after the operating point, with the clock low there. On seed birch the monitor slicer's first decisions put its thresholds near codes 15.5 (cal_sign 0) and −11.5 (cal_sign 1), while the decisions after one or three lead-in decisions put them near 12.5 to 13 and −14 to −14.5. Its trim came out 2 to 3 codes away from the one that steady clocking needs.

At the operating point the StrongARM nodes are fully precharged. In steady clocking the precharge ends with a few millivolts left on xp, xn, op and on, and these differ with each device's threshold shift, so a mismatched slicer carries a dynamic offset that its first decision does not have.

Holding the clock high at the operating point, so that the slicer starts from a resolved decision, read the same monitor slicer at codes 15 and −12 again. The decision held in the operating point follows the static threshold, not the clocked one, and the next decision inherits its side. The bench now makes one clocked lead-in decision before every counted one, which agreed with three lead-in decisions within half a code on every slicer of that seed.
