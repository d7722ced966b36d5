# Supply-jitter bench: time step collapse under KLU with the thermometer interpolators

With the thermometer interpolators in the lane and in the three copies of its data clock path, the `psij` run at ss stopped in the sign-off run in CI of 22 December 2026. Its time step fell to 1e-24 s at 2.62 ns, 70 ps after `rst_n` rose, with "trouble with node xsupply.site4", the victim lane's site on the supply model. The careful rerun at a 1 ps largest step stopped at the same instant.

The deck of that run was cut at 3.2 ns and run four ways side by side. A 1.5 ps largest step, Gear integration and damped trapezoids (`xmu=0.4`) each stopped at 2.62 ns again. The same deck without `.options klu`, on ngspice's default sparse solver, ran through to 3.2 ns. The cause in the solver was not found.

The `psij` deck now runs without KLU (`klu=False` in the lane deck builder), and every other lane deck keeps it.
