# Unit array needs a tap beside every column

**Seen.** A trial of the unit array with substrate taps only in the outer ring gave
348 Magic errors of rule LU.2 (n-diffusion more than 15 um from a p-tap) in the
inner columns (signoff drc on a scratch copy of scripts/draw_units.py).

**Cause.** Each unit is 16.58 um of diffusion in the direction of its channel, and
the array is seven columns wide, so the middle of an inner column lies tens of
microns from the ring.

**Fix.** A contacted p-tap strip runs beside every column, 0.5 um from the drain and
source ends, and joins the ring at top and bottom. Every device now has a tap at
both ends at the same distance, which also keeps the surroundings of the units
alike. The array passes Magic's full rules and the KLayout deck with no error.
