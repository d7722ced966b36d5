# rx_demux: the words changed on the logic's capture edge

Every output latch of the demux opened on the rise of `clk2g`, which is also the edge on which rx_core captures the words. With 1 fF of logic on each output, the demux bench measured the outputs changing 25 to 36.5 ps after that rise at tt, 36.5 to 52 ps at ss and 18 to 27 ps at ff. The logic's hold margin was then only this delay less its own clock insertion delay, and a clock tree in rx_core slower than the demux would have taken the new word.

We swapped the clock phases of the 2 GHz section. The early bits are now sampled as `clk2g` rises and pass three latches, and the late bits are sampled as it falls and pass two, so every output latch opens on the fall. The sampling instants against both 4 GHz phases are unchanged, and so are the setup and hold figures of the bench. The words now change 18.5 to 49 ps after the fall over the three corners and are captured half a period later. Pad-to-word latency falls by the same half period (`dout_latency_ps` 1174.5 ps before, 924 ps after at tt).
