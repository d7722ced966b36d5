# rx_div: ck4ib trailed ck4i by 8 ps

ck4i is buffered from the storage node of the first divider latch and ck4ib from its forward node, one gate later. With the forward inverter at 2 fins and an output buffer, the next latch and the keeper on it, ck4ib crossed 8 ps after ck4i at tt, which shifts the sampling instant of every demux latch by half of that.

The forward inverters of both divide-by-2 latches are now 4 fins wide. The skew is 3.5 ps at tt and 4.5 ps at ss.
