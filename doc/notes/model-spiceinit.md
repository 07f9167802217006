# Model decks by hand and under sign-off

**Seen.** The model bench's noise deck printed 14.61 pA/rtHz when rerun by hand in
its run folder, against 14.50 pA/rtHz in the sign-off run that wrote it (tt
sample 1, same header and netlist).

**Cause.** signoff starts every command with SPICE_USERINIT_DIR on its own
.spiceinit, which sets ngbehavior=hsa and numdgt. ngspice started by hand in the
run folder reads no .spiceinit and takes the default compatibility mode.

**Fix.** To repeat a model deck by hand, set SPICE_USERINIT_DIR to the run's spice
folder (build/signoff/burca/spice after `make check`). Every deck that the model
bench runs then sees the same settings as the benches that signoff runs itself.
