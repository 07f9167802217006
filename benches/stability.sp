BURCA stability: loop gain of each regulation loop by Tian's method
* ==============================================================================
* stability.sp  phase margin of the output, dump and reference loops
* ==============================================================================
.include ../spice/burca_core.spice
.include include/core_conditions.spice
.param code = 1
.include include/static_code.spice

* standard output load
vload  load   0      0.9
rload  load   outl   10k
cload  out    load   20p
vout   outl   out    0

* ------------------------------------------------------------------------------
* Loop probes
* ------------------------------------------------------------------------------
* Each break pair is closed by a 0 V source, so the operating point is the
* closed-loop one. vi* injects voltage, ii* injects current, vs* senses.
viout  pout   gao    dc 0 ac 0
vsout  gco    pout   0
iiout  0      pout   dc 0 ac 0
vidump pdump  gad    dc 0 ac 0
vsdump gcd    pdump  0
iidump 0      pdump  dc 0 ac 0
viref  pref   gar    dc 0 ac 0
vsref  gcr    pref   0
iiref  0      pref   dc 0 ac 0
viy    py     y      dc 0 ac 0
vsy    yr     py     0
iiy    0      py     dc 0 ac 0

xdut iref out dump sel_t6 sel_t5 sel_t4 sel_t3 sel_t2 sel_t1 sel_t0 sel_b3 sel_b2 sel_b1 sel_b0
+     0 gao gco gad gcd gar gcr y yr avdd 0 dvdd burca_core
.include include/control_guess.spice

* The loop probes leave the cascode gates to the guess as well, at their
* full-scale or one-unit level by code and taken along the supply. Without it
* the operating points at code 127 fell back to transient ones at ss_cold once
* burca_pdctl held the entry state.
.nodeset v(gao)={code >= 2 ? 1.034 - 0.67 * (vdd - 1.8) : 0.827 - 0.90 * (vdd - 1.8)}
+        v(gco)={code >= 2 ? 1.034 - 0.67 * (vdd - 1.8) : 0.827 - 0.90 * (vdd - 1.8)}
+        v(gad)={code <= 125 ? 1.034 - 0.67 * (vdd - 1.8) : 0.827 - 0.90 * (vdd - 1.8)}
+        v(gcd)={code <= 125 ? 1.034 - 0.67 * (vdd - 1.8) : 0.827 - 0.90 * (vdd - 1.8)}

* Before each case the nominal circuit (the kit's mismatch switch off) is solved
* at the case's code, and the core nets of control_guess.spice take its levels
* as their first guess. From the supply-tracking guesses alone, two or three of
* five mismatch samples at ss_cold fell back to transient operating points,
* whose levels were wrong (out at 21 uA for code 127). vmm reads the switch back.
vmm    mismatch 0     {MC_MM_SWITCH}
rmm    mismatch 0     1meg

* The default iteration limit fell back to a transient operating point at
* ss_cold once the slew boost was in.
.control
set num_threads=1
option klu itl1=2000
set guessed = ( dt1 dt2 dt3 dt4 dt5 dt6 dt7 db3 db2 db1 db0 xout xdump vbp vbpc vbn vpre )

* ------------------------------------------------------------------------------
* Mismatch switch of this run
* ------------------------------------------------------------------------------
alterparam code = 1
reset
op
let switch = v(mismatch)
set switch = "$&switch"

* ------------------------------------------------------------------------------
* Loop gain, T = D / (1 - D) with closed loop 1 / (1 + T)
* ------------------------------------------------------------------------------
* Each case runs a voltage and a current injection at one break. destroy all
* restarts the plot count, so the first run is always ac1. The reference loops
* are also opened with 1 pF of route on iref. Each .ac starts from a reset
* circuit, because at ss_cold an operating point taken from the last solution
* fell back to a transient one where a fresh start did not, and a reset also
* returns every altered source to its deck value.
set cases     = ( pm_out_c0 pm_out_c1 pm_out_c127 pm_dump_c0 pm_dump_c126 pm_dump_c127 pm_ref_inner pm_ref_outer pm_ref_inner_1p pm_ref_outer_1p )
set codes     = ( 0         1         127         0          126          127          64           64           64              64              )
set voltages  = ( viout     viout     viout       vidump     vidump       vidump       viref        viy          viref           viy             )
set currents  = ( iiout     iiout     iiout       iidump     iidump       iidump       iiref        iiy          iiref           iiy             )
set nodes     = ( pout      pout      pout        pdump      pdump        pdump        pref         py           pref            py              )
set routes    = ( 0.5p      0.5p      0.5p        0.5p       0.5p         0.5p         0.5p         0.5p         1p              1p              )
set k = 1
repeat $#cases
  set case = $cases[$k]
  set vprobe = $voltages[$k]
  set iprobe = $currents[$k]
  set node = $nodes[$k]
  set route = $routes[$k]
  destroy all
  alterparam code = $codes[$k]
  alterparam MC_MM_SWITCH = 0
  reset
  op
  foreach net $guessed
    let level = v(xdut.$net)
    alterparam guess_$net = $&level
  end
  alterparam MC_MM_SWITCH = $switch
  destroy all
  reset
  alter cin = $route
  alter $vprobe acmag=1
  ac dec 20 10 100meg
  let vfirst = v($node)
  let ifirst = i($vprobe)
  reset
  alter cin = $route
  alter $iprobe acmag=1
  ac dec 20 10 100meg
  let d = 2 * (ac1.ifirst * v($node) - ac1.vfirst * i($vprobe)) + ac1.vfirst + i($vprobe)
  let t = d / (1 - d)
  wrdata {$case}.txt real(t) imag(t)
  let next = $k + 1
  set k = "$&next"
end
.endc
.end
