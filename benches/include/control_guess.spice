* ==============================================================================
* control_guess.spice  first guess of the power-down controls, pd low
* ==============================================================================
* The wake ramp and the level-shifted pd take their pd-low states as Newton's
* first guess. From a neutral start gmin and source stepping swept them through
* the wake's states and failed at ss_cold. ngspice drops a nodeset once the
* operating point has converged, so no node is held. The loop nodes get a
* guess too, from their levels at the three corners and taken along the supply:
* without it ss_cold fell back to a transient operating point once burca_pdctl
* held the entry state, and with the levels of tt the input bench still did.

.nodeset v(xdut.pda)=0 v(xdut.pdb)={vdd} v(xdut.ramp)=0 v(xdut.xref.sgate)=0
+        v(xdut.xref.a1on)={vdd} v(xdut.xref.a1off)=0 v(xdut.pre)=0 v(xdut.preb)={vdd}
+        v(xdut.xhigh)=0 v(xdut.xpd.xkick)=0 v(xdut.xpd.sttb)=0 v(xdut.xpd.setn)={vdd} v(xdut.xpd.entry)=0
+        v(xdut.xpd.prim)={vdd} v(xdut.xpd.primb)=0 v(xdut.xpd.pdl)=0 v(xdut.xpd.pdbl)={vdd}
+        v(xdut.xpd.pdlb)={vdd} v(xdut.xpd.pdn)={dvdd} v(xdut.xpd.fullb)={vdd} v(xdut.xpd.full)=0
+        v(xdut.xpd.settled)={vdd} v(xdut.xpd.prn)={vdd} v(xdut.xref.det)={vdd}
+        v(y)={0.713 - 0.25 * (vdd - 1.8)} v(iref)={0.41 - 0.36 * (vdd - 1.8)}
+        v(xdut.icopy)={0.41 - 0.36 * (vdd - 1.8)} v(xdut.xref.hold)={0.9 - 0.78 * (vdd - 1.8)}
+        v(xdut.xref.aout)={0.9 - 0.78 * (vdd - 1.8)}

* Segment lines, summing nodes, bias lines and vpre, as parameters so that the
* stability bench can move them to the nominal circuit's levels
.param guess_x = {0.41 - 0.36 * (vdd - 1.8)}
.param guess_dt1 = guess_x guess_dt2 = guess_x guess_dt3 = guess_x guess_dt4 = guess_x
+      guess_dt5 = guess_x guess_dt6 = guess_x guess_dt7 = guess_x guess_db3 = guess_x
+      guess_db2 = guess_x guess_db1 = guess_x guess_db0 = guess_x guess_xout = guess_x
+      guess_xdump = {0.43 - 0.32 * (vdd - 1.8)} guess_vbp = {0.75 + 1.55 * (vdd - 1.8)}
+      guess_vbpc = {0.56 + 1.36 * (vdd - 1.8)} guess_vbn = {0.816 - 0.26 * (vdd - 1.8)}
+      guess_vpre = 0
.nodeset v(xdut.dt1)={guess_dt1} v(xdut.dt2)={guess_dt2} v(xdut.dt3)={guess_dt3}
+        v(xdut.dt4)={guess_dt4} v(xdut.dt5)={guess_dt5} v(xdut.dt6)={guess_dt6}
+        v(xdut.dt7)={guess_dt7} v(xdut.db3)={guess_db3} v(xdut.db2)={guess_db2}
+        v(xdut.db1)={guess_db1} v(xdut.db0)={guess_db0} v(xdut.xout)={guess_xout}
+        v(xdut.xdump)={guess_xdump} v(xdut.vbp)={guess_vbp} v(xdut.vbpc)={guess_vbpc}
+        v(xdut.vbn)={guess_vbn} v(xdut.vpre)={guess_vpre}
