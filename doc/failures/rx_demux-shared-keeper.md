# rx_demux: a keeper borrowed from the next latch held the old bit

To save the keeper, each latch was held through a transmission gate from the output of the next latch in its chain, which is open exactly while the first one is shut. The outputs stayed at one word for the whole run. When a latch shuts, the next latch has only just opened and still drives the previous bit for its own delay, about 8 ps. That stale level reached the shut node through the keeper gate in 3 to 5 ps and overwrote the fresh sample, after which the pair held each other.

Each latch now keeps itself with a clocked inverter from its own output.
