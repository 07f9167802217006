BURCA model: output noise at full scale by device
* ==============================================================================
* noise.sp  per-device noise at 1 kHz, code 127
* ==============================================================================
.include header.spice
.include cells.spice
.include parents.spice
.param code = 127

xdut iref out dump sel_t6 sel_t5 sel_t4 sel_t3 sel_t2 sel_t1 sel_t0 sel_b3 sel_b2 sel_b1 sel_b0
+    go go gd gd gr gr y y avdd 0 burca_core
.include include/core_conditions.spice
.include include/static_code.spice

* output held at 0.9 V, current sensed as a voltage
vforce force  0      0.9
vout   force  out    0
hsense sense  0      vout 1

* KLU is left off because it breaks .noise. One point a summary keeps every
* device's contribution in the noise plot.
.control
set num_threads=1
set numdgt=12
option itl1=2000
alter iin acmag=1
noise v(sense) iin dec 1 1k 10k 1
setplot noise1
set filetype=ascii
write noise.raw
let total = onoise_spectrum[0]
let noise_total = total
print noise_total

* Spectrum for the datasheet, totals only. The new density plot is noise3.
noise v(sense) iin dec 10 10 1meg
setplot noise3
let noise_pa = onoise_spectrum * 1e12
wrdata noise_spectrum.txt noise_pa
.endc
.end
