BURCA noise: output current noise at full scale
* ==============================================================================
* noise.sp  output current noise density at 1 kHz, code 127
* ==============================================================================
.include ../spice/burca_core.spice

* The core comes first, so its array takes the first mismatch draws of the deck,
* as in the linearity deck. The model bench runs this deck as it stands.
xdut iref out dump sel_t6 sel_t5 sel_t4 sel_t3 sel_t2 sel_t1 sel_t0 sel_b3 sel_b2 sel_b1 sel_b0
+     0 go go gd gd gr gr y y avdd 0 dvdd burca_core
.include include/control_guess.spice

.include include/core_conditions.spice
.param code = 127
.include include/static_code.spice

* output held at 0.9 V, current sensed as a voltage
vforce force  0      0.9
vout   force  out    0
hsense sense  0      vout 1

* KLU is left off because it breaks .noise. The operating point gets the same
* iteration limit as the other core benches, which need it at ss_cold. A summary
* at every point keeps each device's contribution in the noise plot, for the
* model's split by group.
.control
set num_threads=1
set numdgt=12
option itl1=2000
alter iin acmag=1
noise v(sense) iin dec 1 1k 10k 1
setplot noise1
set filetype=ascii
write noise.raw
let in_1k_pa = onoise_spectrum[0] * 1e12
let frequency_hz = frequency[0]
echo "noise_frequency_hz = $&frequency_hz"
echo "in_1k_pa = $&in_1k_pa"

* Spectrum for the datasheet, totals only. The new density plot is noise3. The
* circuit is reset first, since an operating point from the last solution can
* fall back to a transient one at ss_cold, and the reset clears the altered source.
reset
alter iin acmag=1
noise v(sense) iin dec 10 10 1meg
setplot noise3
let noise_pa = onoise_spectrum * 1e12
wrdata noise_spectrum.txt noise_pa
.endc
.end
