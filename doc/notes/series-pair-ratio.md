# Series pairs carry less than half a unit

**Seen.** The first linearity runs of the core gave a full scale of 13.37 uA at tt,
13.21 uA at ss_cold and 13.53 uA at ff_hot (plain ngspice, schematic), 4 to 6.5 %
above 12.7 uA.

**Cause.** In the kit's models a series pair of W=0.5 L=16 units carries 2.115 times
less current than one unit at tt (2.079 at ss_cold, 2.143 at ff_hot), not 2. The
reference section of 24 pairs less a copy section of 4 pairs then made 9.46 Iu from
Iin instead of 10.

**Fix.** The copy section has three pairs, so 21 pair currents make 9.80 to 10.10 Iu.
Full scale is now 12.73 uA at tt, 12.59 uA at ss_cold and 12.87 uA at ff_hot (plain
ngspice, schematic, before the keep-alive stacks were added).
