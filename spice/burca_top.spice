* ==============================================================================
* burca_top.spice  BURCA DAC with its code logic
* ==============================================================================

.include burca_core.spice
.include ../build/logic/burca_logic.spice

.subckt burca_top iref out dump clk rst_n pd code6 code5 code4 code3 code2 code1 code0
+ avdd avss dvdd dvss

* ------------------------------------------------------------------------------
* Code latches and decoder
* ------------------------------------------------------------------------------
xlogic clk rst_n code6 code5 code4 code3 code2 code1 code0
+      sel_t6 sel_t5 sel_t4 sel_t3 sel_t2 sel_t1 sel_t0 sel_b3 sel_b2 sel_b1 sel_b0
+      dvdd dvss burca_logic

* ------------------------------------------------------------------------------
* Analog core, every loop closed
* ------------------------------------------------------------------------------
xcore  iref out dump sel_t6 sel_t5 sel_t4 sel_t3 sel_t2 sel_t1 sel_t0 sel_b3 sel_b2 sel_b1 sel_b0
+      pd ga_out ga_out ga_dump ga_dump ga_ref ga_ref y y avdd avss dvdd burca_core

* ------------------------------------------------------------------------------
* Estimated wire loads, logic to steering drivers
* ------------------------------------------------------------------------------
* About 40 um of metal each
cwt6 sel_t6 avss 6f
cwt5 sel_t5 avss 6f
cwt4 sel_t4 avss 6f
cwt3 sel_t3 avss 6f
cwt2 sel_t2 avss 6f
cwt1 sel_t1 avss 6f
cwt0 sel_t0 avss 6f
cwb3 sel_b3 avss 6f
cwb2 sel_b2 avss 6f
cwb1 sel_b1 avss 6f
cwb0 sel_b0 avss 6f

.ends burca_top
