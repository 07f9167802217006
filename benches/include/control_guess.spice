* ==============================================================================
* control_guess.spice  first guess of the power-down controls, pd low
* ==============================================================================
* The wake ramp and the level-shifted pd take their pd-low states as Newton's
* first guess. From a neutral start gmin and source stepping swept them through
* the wake's states and failed at ss_cold. ngspice drops a nodeset once the
* operating point has converged, so no node is held.

.nodeset v(xdut.pda)=0 v(xdut.pdb)={vdd} v(xdut.xref.ramp)=0 v(xdut.xref.sgate)=0
+        v(xdut.xref.a1on)={vdd} v(xdut.xref.a1off)=0
