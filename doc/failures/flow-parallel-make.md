# Flow: a floorplan step started before its input existed under sign-off

The first whole run of the flow bench under `make test` in CI stopped at the floorplan: make had no rule for `2_1_floorplan.sdc`, which `2_floorplan.sdc` needs, and other jobs were still running. The flow had run clean from the command line.

`make test` runs sign-off under `make -j2`, and the jobs reach every make below it through MAKEFLAGS, through sign-off and the bench. The flow's makefile then ran its steps in parallel, and `2_1_floorplan.sdc`, which the floorplan step writes beside its database without a rule of its own, was wanted before that step had run.

The bench now clears MAKEFLAGS, MFLAGS and MAKELEVEL before it calls the flow, so the flow's steps run one after another, each on the flow's own threads.
