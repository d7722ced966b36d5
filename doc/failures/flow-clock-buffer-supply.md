# Flow: the word clock buffer had no supply

The word clock buffer is marked dont_touch from the floorplan on, so that no repair removes or resizes the cell on which the generated clock is defined. The flow's power grid step then reported `ODB-0383 gearbox.word_clock_buffer.buffer is marked do not touch and will be skipped in global connections`, which leaves its VDD and VSS pins unconnected in the layout.

A hook after the power grid (`flow/connect_clock_buffer.tcl`, POST_PDN_TCL) releases the cell, runs the global connection again and marks it dont_touch once more.
