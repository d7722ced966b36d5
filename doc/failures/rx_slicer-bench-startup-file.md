# rx_slicer bench and the shared start-up file

A 20-seed run of the slicer bench failed on seed maple with "Unknown model type bsimcmg_va" and "Unable to find definition of model pmos_lvt".

Each ngspice run wrote the start-up file build/spice/.spiceinit again before it started, and runs of other benches on the same machine do the same. A run that read the file while another run was writing it found no osdi line and loaded no transistor model.

The slicer bench now writes its own start-up file once into its run folder, or takes the one that signoff names. Note that model/run.py still rewrites the shared file on every run, so any bench run through it can meet the same failure.
