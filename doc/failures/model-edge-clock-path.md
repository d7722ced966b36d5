# Model's edge clock path took the data interpolator's table

The transistor lane runs open loop on the interpolator codes that rx_core reached on the model, so where its edge clock lands against the data crossings at the replica summer is where the model put it, not where a bang-bang loop on these transistors would lock. On the seeded lane at tt the median crossing lay 0.086 UI (5.4 ps) after the edge clock, and only 9 % of the edge samples took the new bit.

Taking the raw file apart against the model at the same codes showed three parts:

- The replica summer's crossings matched the model's pulse within 0.9 ps, so its delay was not the cause.
- The model's edge clocks took the edge copy's delay at code 0 but the data interpolator's code table, and the data copy's complement skew. Under the lane's seed each interpolator has its own mismatch, so `clk_e` landed 1.1 ps and `clkb_e` 3.6 ps early against the model at codes 6 and 54.
- The rest, about 1.6 ps, is the model's own lock against its noise-free crossings over the counted bits, which moves by a step or so from run to run with the bang-bang dither.

The characterisation now sweeps the edge interpolator and its buffer as well, each copy giving its own code table and complement skew, and the model's odd edge samples take the edge copy's skew at the edge code. On the same raw file the edge clocks then land within 0.75 ps of the model. Retrained at tt, the lane's median crossing lies 0.008 UI from its edge clock, and 0.019 UI at ss.

The data clock path had a fault of the same kind: rx_div and rx_dfe_select stood in the clock path deck as 1 fF and 1.5 fF a phase, which left the model's `clk_d` 1.3 ps and `clkb_d` 2.5 ps late against the lane at ss. They are now simulated in that deck, with the divider released from reset 600 ps after the clocks start as in the lane, and the same comparison gives 0.9 and 0.0 ps. The characterisation takes about 190 CPU s at tt and ss, against 100 CPU s before.
