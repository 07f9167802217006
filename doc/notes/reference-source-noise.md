# Noise of the reference source on avdd

**Seen.** With the bench's reference moved from a grounded 100 Mohm to a pfet_01v8
W=4 L=4 mirror on avdd, the noise bench gave 27.8 pA/rtHz at ss_cold against 15
(signoff sim of the noise bench, schematic). Single W=2 to W=16 L=16 devices gave
16.2 to 16.3 pA/rtHz.

**Cause.** The mirror's own current noise reaches full scale with the reference gain
of 12.7. At L=4 its flicker noise alone was 16 pA/rtHz of full scale for each device.

**Fix.** Each side of the bench mirror is three series W=8 L=16 devices. The source
then adds about 4.7 pA/rtHz in power sum (14.49 pA/rtHz at ss_cold against
13.7 with the grounded source), and 5.1 pA/rtHz at tt. Its diode leaves the bench's sink 0.10 V there. The split at ss_cold was
reference section 10.2, unit cells 4.9, copy section 3.6 and the internal PMOS
mirror 6.9 pA/rtHz (plain ngspice .noise of the bench deck, schematic, with two
series W=6 L=16 devices a side in the bench source).
