# rx_dfe_select: held outputs too late for the tap-2 loop at ss

With lvt hold latches and 2-fin output inverters, d_even left 29.5 ps after clkb at ss, 92 ps after its own decision. That left 33 ps of the 2 UI for the summer to settle, against the 35 ps it needs.

The hold latches and output drivers are now slvt and 4 fins wide, and the output buffers hang on the storage node and the forward node of the latch. The ss bench gives 87.5 ps from decision to both outputs, which leaves 37.5 ps for the summer.

An intermediate attempt took d_evenb straight from the forward node to drop a gate of skew. That node carries the true bit, not its complement, and every checked bit failed, so both outputs keep their own buffer and d_evenb trails d_even by one gate.
