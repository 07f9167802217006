# Mismatch draws of the model's block decks

**Hazard.** The kit's MOS models draw their mismatch with AGAUSS in each instance's
parameters, and ngspice evaluates them in the order that it expands the instances.
A deck that holds the unit array alone therefore gives its devices other draws
than the linearity deck at the same seed, whenever anything with mismatch is
expanded ahead of the array there. The core expanded its bias and reference blocks
first, and the linearity deck placed the bench's PMOS reference source ahead of
the core.

**Fix.** burca_units is the first instance of burca_core, and the linearity deck and
every model deck instantiate the core ahead of their own devices. The array's
block deck (benches/model/units.sp) instantiates the array alone, so its 183
devices and their dummies take the same draws as in the sweep. In the first trial
at tt sample 1 the held segment currents matched the sweep's code steps to
0.01 % (dt1: 1.60279 against 1.60275 uA), and the model's INL met the sweep's
within 0.00015 LSB. The mismatch of every bench moved with the new order, so the
linearity figures of the next CI run differ from the earlier ones by their draws.
