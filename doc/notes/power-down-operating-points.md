# Operating points with the power-down circuit

**Seen.** With the power-down circuit in burca_refmirror, the stability bench at
ss_cold fell back to transient operating points in 4 to 6 of its 31 analyses, and
the model's core deck at ss_cold in one (signoff sim and `make records`,
extracted array). One fallback landed at a wrong state with y 38 mV high. tt and
ff_hot were clean.

**Cause.** Newton started from a neutral guess or from the last solution, and gmin
and source stepping then swept the level-shifted pd and the wake ramp through
their power-down and wake states, where the circuit has a different solution.
Removing both the pull-down of y and the wake's short made the same deck clean,
while either one alone was enough to fail it.

**Fix.** The core benches include `benches/include/control_guess.spice`, which
gives Newton the pd-low states of the controls as a first guess (a nodeset, which
ngspice drops once the point has converged). An operating point from a reset
circuit with that guess converged where one from the last solution did not, so
the stability bench resets before each .ac and the noise bench before its second
.noise. The model's core deck was the exception: there an .ac from a reset
circuit fell back and one from the last solution did not, so it runs its .ac
straight after the operating point. It takes the supply slope from that .ac at
10 Hz instead of a sweep of avdd, which gave 0.0989 nA/mV against 0.0990 nA/mV
from the sweep at ss_cold sample 1.

**With the wake sequencer.** Once burca_pdctl held an entry state, the core
benches fell back to transient operating points at ss_cold again, in the
noise, input, compliance and stability benches and one linearity sample (CI
run of the first cut). Four causes were found by removing one part at a time
from operating-point decks of the stability bench at ss_cold. The
switch between A1 and its capacitor was nearly off at ss_cold (3.3 Mohm with a
plain PMOS at a gate level of 1.04 V), so A1's output had no capacitor in the
operating point; it is now an lvt PMOS with the NMOS (3 to 5.4 kohm). The
latch that remembers the first wake was bistable at ss_cold, where its set
stack, with y near threshold, did not outdrive its keeper; the keeper is now
L = 16 and the y device W = 4. Newton also needed a closer first guess of the
loop nodes: control_guess.spice gives y, xref, the copy node and A1's gate
level along the supply from their levels at the three corners, and the
stability bench adds the cascode gates by code. Last, the regulation detector
closed a loop through the whole DAC in every operating point, and the stability
bench still fell back at code 127 with it. It now reaches the entry state
through a capacitor, which passes any rise of xhigh while the ramp is run down,
so it takes no part in an operating point. A first version that let the
capacitor's far side discharge in a few nanoseconds missed the slow rise of
xref at ff_hot, and the reference stop then overshot by 17 uA (upset bench).
Options alone (iteration limits, gmin and source steps, rshunt, the Sparse
solver) changed nothing.

**Under mismatch.** With those guesses the stability bench at ss_cold still fell
back to transient operating points in two or three of five mismatch samples
(crossing runs of 0215008, and signoff sim of the design of a4a957b). The same
code converged in one analysis and fell back in the next, and the fallback
landed at a wrong state: out at 21 uA for code 127 and A1's held node at 0.28 V.
A longer transient (200 us with a 10 us supply ramp, ngspice's optran) landed
at the same wrong state. Newton converged at once from the nominal circuit's
levels, and from almost any richer guess, so the guess was too sparse rather
than the point unstable. Before each case the bench now solves the nominal
circuit at the case's code (the kit's mismatch switch off) and gives its levels
of the segment lines, summing nodes, bias lines and vpre as the first guess of
the sample. All five samples at ss_cold and ff_hot then converged (crossing run
of a0dc3f5, doc/crossings.rst), and the sign-off corners gave the same margins
within 0.01 deg.

**On the extracted blocks.** With every block extracted, the compliance bench's
.dc sweep failed Newton at every 10 mV step and fell back to gmin stepping, which
took over 20 minutes at tt, and at ff_hot its first point fell back to a
transient operating point (fs_shift 223 nA). The noise bench at ss_cold and one
linearity sample at ss_cold fell back too, the latter running past signoff's
30 minutes. control_guess.spice now also gives the segment lines, the summing
nodes, the bias lines and vpre a first guess along the supply, and the
compliance bench takes an operating point every 10 mV from 0.7 to 1.3 V, each
from the first guesses with the loop nodes at their code-127 levels. The three
corners then took about a minute in all and gave 0.0041, 0.0040 and 0.0164 nA,
against 0.0040, 0.0040 and 0.0178 nA from the sweep on the schematic blocks
(signoff sim of the compliance bench). A first version with 13 points, every
50 mV, gave the same figures, and was given the sweep's 10 mV again so that the
row's resolution stays as it was.

**Linearity from a supply ramp.** With the power-down driver widened and the
mirror's routes changed, the linearity bench at ss_cold fell back to a transient
operating point in one mismatch sample of five (signoff run of edb0f3c), and with
the loop nodes guessed as well in two others, so no set of first guesses held for
every sample. The linearity bench, and the model's sweep that is made from it,
now ramp both supplies in 10 us and hold code 0 until 42 us, so that the core
starts up as it does at power-on and no operating point at full supply is needed.
