# rx_slicer threshold kickback

With 10 fF on each auxiliary gate, code +16 measured 63.3 mV and code −16 measured −65.2 mV.
The auxiliary gates dipped by about 9 mV at every clock edge and recovered through the PMOS sign switches. At code 16 the two switches sit 64 mV apart in source voltage, so they recover at different rates, and swapping the sign swaps which gate is slower. This is the most likely cause of the sign-dependent step.
We raised the capacitors to 40 fF. The ripple fell to about 2.5 mV, common to both gates, and the two sides now agree within 0.6 mV.
