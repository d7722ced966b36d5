# Interpolator table too costly for the characterisation

The first characterisation of the clock paths stepped the data interpolator through all 64 codes, as pi_codes does, and was stopped after 7 CPU minutes at tt. A single rx_pi with rx_clkbuf costs about 6 CPU s a simulated ns, and a code needs about 0.9 ns to be taken by the code path and settle. A second deck with all three copies at code 0 and their slicer loads took 77 CPU s for 1.2 ns.

The second cost came from mismatch. The seeded copies switch a little apart, ngspice takes one time step for the whole circuit, and three copies in one deck cost 47 CPU s against 8 s for one alone.

The characterisation now runs each copy alone with its slicer loads at code 0, and sweeps the data copy with a capacitive load through every eighth code of the first half period, eight clock periods a code, because the code path takes four periods at ss. A quadratic through the three read codes of each quadrant gives the codes between, since the step falls steadily across a quadrant (2.7 ps to 1.2 ps at tt), and the second half period, which mixes the same banks from the inverted inputs, takes the first half's shape. The monitor copy drives one slicer, as each edge copy does, and takes the edge copy's delay.
