# Upsets, long sleeps and the power-up wake

Every figure below comes from `signoff sim` of the named bench with the
extracted unit array and the other blocks as schematics, unless a scratch deck
is named.

**Short pd pulses.** A pd pulse of 50 ns at code 127 took out to 37 uA at tt
(24 uA over its final value) about 10 us later, and the return took up to
19.5 us (upset bench, the design before this change). During the pulse the
replica switch joined the held capacitor to xref, which rose to 0.75 V, and the
wake ramp reached only 0.65 V. After the pulse A1 was back on xref, far above its
trip point, and pulled its capacitor to 0 V within 0.5 us, which is the
start-up state. burca_pdctl now holds an entry state that pd sets and that
clears only with pd low once the wake ramp is full, so every pulse that reaches
it runs a whole entry and the ordinary wake.

**Entry state.** The first entry state was a latch of NAND gates. The core
benches' operating points then settled at its metastable point, with the DAC
half powered down (noise bench: 0.004 pA/rtHz at tt). It is now a charge on
32 fF, set through a PMOS, cleared by a strong reset once the ramp is full and
by a weak reset while the ramp is run down, which defines the awake state. With
a fast set and nothing else, pulses of 6 to 24 ns set it only partly, and at
ss_cold a 24 ns pulse left out 0.2 uA low for good (scratch runs of the upset
bench with shorter pulses). A slow set dropped pulses of up to 40 ns but
reached xhigh too late at ss_cold, where A1 emptied its capacitor first. The
set is fast again, and XHK keeps any set that has reached pdb's trip point, so
a pulse is either dropped or runs a whole entry.

**Full ramp.** The first full detector, a strong PMOS against a weak NMOS,
tripped at 1.1 V at ff_hot because pfet_01v8 needs about 1 V of VSG, so the
latch cleared with the ramp at 1.14 V. The short then stayed half on, xref did
not come down, and A1 took it 2 us later at 1.2 V. The precharge device is now
W = 1 L = 0.5, which takes the ramp to avdd in about 50 ns, and the full signal
rises slowly on 32 fF behind a weak PMOS.

**Reference stop.** A 2 us stop of the bench's source at code 127 let y fall by
60 mV. When the source came back, the reference section sank too little, xref
rose at about 2 V/us, and A1 again emptied its capacitor. A copy of A1's input
at 1/38 of its density against a load of Iu/2 now raises xhigh once xref is
about 60 mV over the trip point (by the ratio, not measured). xhigh sets the
entry state, which cuts A1 from its capacitor, and the wake that follows brings
y back through the short. xhigh counts only once the ramp has run down after a
wake, since the short keeps xref at y until then, and it reaches the entry state
through a capacitor, so that it takes no part in an operating point
(`power-down-operating-points.md`). With a detector at about 0.15 V over the trip point,
A1 had already pulled its capacitor from 0.78 to 0.44 V when the latch set
(ff_hot). The step bench showed no trip at any corner with the first detector
of this size: xref stayed within 10 mV of the trip point at tt on every code
step.

**Detector in power-down.** xref sits at the replica level while powered down,
so the first detector fought its power-down pull-up, and the DAC drew 3.2 to
11.6 uA from avdd asleep (pdcurrent bench). The detector's source now opens in
power-down.

**Held capacitor over a frame.** With the replica cut from the held capacitor
after the first wake, the capacitor still fell from 0.76 to 0.003 V over 40 ms
at ff_hot and from 0.91 to 0.34 V at tt (frame record). A1's lvt input, W = 8
L = 1, leaks about 130 pA at ff and 85 C with its gate at 0 V, and more with its
gate on the floating copy node. A switch between A1's output and the capacitor
now opens in power-down.

**Preset.** The replica sets the held capacitor only until the first wake that
settles with y up, because with the source off it would discharge the capacitor
in every later sleep. A latch in burca_pdctl keeps that state. It comes up clear
with the supply, and its first cut was never set at ff_hot, because its keeper
outdrove the set stack with y at 0.66 V. The keeper is now W = 0.42 L = 8 and the
y device W = 2.

**Power-up with pd high.** out overshot by up to 2.3 uA (ff_hot), because the
compensation capacitors of both regulated cascodes started empty. Until the first
wake the replica now charges them too, to the reference loop's gate level, which
is close to their own at about 1 uA of output.

**Entry spike.** Every entry puts about 2 uA over the held value on out for about
20 ns, 10 to 30 ns after pd rises (2.19, 1.74 and 2.24 uA at tt, ss_cold and
ff_hot, upset bench), against 1.3 to 1.6 uA before this change. Over the spike
xout falls by 8 mV while the cascode gate holds, so the cascode passes the
charge. Three trials at ff_hot did not remove it: Mci and Mcc pulled down to y
instead of avss (2.24 uA), xref kept off the replica or the replica held at the
copy node (2.24 uA), and a weaker pull-down of y (2.7 and 5.8 uA). No row bounds
it, and the pd_glitch rows count from pd falling, which for pulses of 50 ns and
longer comes after the spike.
