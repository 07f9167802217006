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
