* ==============================================================================
* burca_core.spice  analog core of the DAC
* ==============================================================================
* Each break pair (ga and gc of a loop, y and yref) is joined by the level above.
* The stability testbench opens one pair at a time.

.include burca_amp.spice
.include burca_vbias.spice
.include burca_refmirror.spice
.include burca_pdctl.spice
.include burca_units.spice
.include burca_steer.spice
.include burca_rgc.spice

.subckt burca_core iref out dump
+ sel_t6 sel_t5 sel_t4 sel_t3 sel_t2 sel_t1 sel_t0 sel_b3 sel_b2 sel_b1 sel_b0
+ pd ga_out gc_out ga_dump gc_dump ga_ref gc_ref y yref avdd avss dvdd

* ------------------------------------------------------------------------------
* Unit array
* ------------------------------------------------------------------------------
* Keep the array the first instance. ngspice draws mismatch in the order that
* instances are expanded, so a deck that expands the core first gives the array
* the same draws as the model's array-only block decks at the same seed.
xunits y yref iref icopy dt1 dt2 dt3 dt4 dt5 dt6 dt7 db3 db2 db1 db0 xout xdump avss burca_units

* ------------------------------------------------------------------------------
* Bias and reference
* ------------------------------------------------------------------------------
xbias  y vbp vbpc vbn avdd avss burca_vbias
xref   iref y icopy ga_ref gc_ref vbp vbpc vbn pda pdb pre preb ramp xhigh vpre avdd avss burca_refmirror

* ------------------------------------------------------------------------------
* Power-down input
* ------------------------------------------------------------------------------
xpd    pd pda pdb pre preb ramp xhigh y avdd dvdd avss burca_pdctl

* ------------------------------------------------------------------------------
* Steering
* ------------------------------------------------------------------------------
xsteer dt1 dt2 dt3 dt4 dt5 dt6 dt7 db3 db2 db1 db0 xout xdump
+      sel_t6 sel_t5 sel_t4 sel_t3 sel_t2 sel_t1 sel_t0 sel_b3 sel_b2 sel_b1 sel_b0
+      avdd dvdd avss burca_steer

* ------------------------------------------------------------------------------
* Output and dump regulated cascodes
* ------------------------------------------------------------------------------
xrgco  xout out ga_out gc_out vbp vbpc vbn vpre pre preb avdd avss burca_rgc
xrgcd  xdump dump ga_dump gc_dump vbp vbpc vbn vpre pre preb avdd avss burca_rgc

* ------------------------------------------------------------------------------
* Estimated routes between the drawn blocks
* ------------------------------------------------------------------------------
* Each block's own wiring comes with its extraction. These are the routes from
* the array's edge to the other blocks at about 0.15 fF/um until the macro is
* drawn: gate line and reference 100 um, segment lines 50 um, summing nodes and
* pins 300 um.
cwy    y      avss 15f
cwyr   yref   avss 8f
cwxr   iref   avss 15f
cwic   icopy  avss 8f
cwdt1  dt1    avss 8f
cwdt2  dt2    avss 8f
cwdt3  dt3    avss 8f
cwdt4  dt4    avss 8f
cwdt5  dt5    avss 8f
cwdt6  dt6    avss 8f
cwdt7  dt7    avss 8f
cwdb3  db3    avss 8f
cwdb2  db2    avss 8f
cwdb1  db1    avss 8f
cwdb0  db0    avss 8f
cwxo   xout   avss 45f
cwxd   xdump  avss 45f
cwout  out    avss 50f
cwdump dump   avss 50f

.ends burca_core
