# Pad pulse cut at 8 ns

The characterisation simulated the pad pulse for a fixed 8 ns from the bit's start at the source. The backplane's round trip between the two connectors brings an echo to the pads near 7.8 ns, 0.58 % of the pulse peak, which the window cut as it arrived, and a channel with longer stubs or a longer backplane would have stopped the characterisation with "the summer pulse has not died out by the end of the pad pulse". The lane bench also counted from a fixed 3.5 ns after the first bit left the source and searched the pad peak up to 4.5 ns, so a longer channel would have counted bits before the data stream had settled and read a wrong pad delay without a word.

The pad pulse now runs until its last 2 ns hold less than 0.2 % of its peak, doubling its span from 8 ns up to 64 ns, where a pulse that has not died out stops the characterisation. On our channel that takes 16 ns and 5.6 s, and the summer pulse now holds the echo, 116 UI long against 75.

The old count start was also wrong on our own channel. It applied to the `clk_2g` edges that capture the demux words, and a word reaches its capture edge about 1 ns after its oldest bit's peak at the pads, so the 16-bit lead-in was spent in the demux and the first counted bits had no history on the line. With CTLE code 0 at ss, where the pulse keeps 1 % of its peak for 20 UI, the first counted bits of `lane_dfe` had 10 mV less margin than the same pattern 127 bits later, and one of them was counted as an error.

The lane bench now takes the first bit's arrival and the tail from the summer pulse at its CTLE code. The first counted word holds bits sent at least the lead-in after the first bit, where the lead-in is the pulse's span down to 1 % of its peak (19 UI at tt), and at least 16 UI. The word's capture is allowed 1.1 ns after its oldest bit's peak at the pads, which the bench checks on every run. The pad peak is searched from 1 ns before to 0.3 ns after the arrival. A pulse that peaks more than 12 ns after the bit leaves the source, or holds 1 % of its peak more than 64 UI after it, stops the lane bench with a message, and so does a closed eye at the thresholds, where the agreement figures divided by zero before. The lane-length run grows from 13.05 to about 14.25 ns.
