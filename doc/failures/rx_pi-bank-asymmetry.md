# rx_pi: Q bank sat 0.9 ps early

The phase of code 16 (Q bank alone) sat 30.3 ps after code 0 (I bank alone) instead of 31.25 ps, so even quadrants were short and odd ones long.

The enable gates of the slices sit on the mixing node and pick up its swing. The nmos enables of the Q bank and the pmos enables of the I bank hung on the transmission-gate xor outputs, the others on inverters, so the disturbance on the enable lines differed between the banks. The extra unit slices hung on the storage node of a register latch in the same way.

Every enable line now comes from a 2-fin inverter, and both polarities of every register bit are buffered. Code 16 now sits 31.30 ps after code 0.
