# PMOS cascode bias diode stopped the model check at ss

**Seen.** burca_vbias with a pfet_01v8 W=0.42 L=20 diode for vbpc stopped at ss with
"Fatal: Pclm = -0.00102272 is not positive", so no analysis ran there.

**Cause.** The kit's pfet_01v8 model has a negative Pclm at that size in the ss corner.

**Fix.** The diode is a series pair of W=0.42 L=8 devices. vbpc sits 150 to 220 mV
under vbp over the corners.
