# Reference loop margin at ff_hot

**Seen.** With 3 pF on A1's output, pm_ref was 57.8 degrees at ff_hot (signoff sim of
the stability bench, schematic), above the 55 degree limit but under the 60 degree
design target.

**Cause.** The inner loop's crossover near 0.5 MHz came too close to the Mci pole at
xref.

**Fix.** 4.2 pF (cap_mim_m3_1 46 x 46 um) moves the inner crossover to 0.36 MHz, and
pm_ref rose to 68.5 degrees at ff_hot.
