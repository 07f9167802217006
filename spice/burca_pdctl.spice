* ==============================================================================
* burca_pdctl.spice  power-down input, dvdd to avdd level shift
* ==============================================================================

.subckt burca_pdctl pd pda pdb avdd dvdd avss

* ------------------------------------------------------------------------------
* Complement on dvdd
* ------------------------------------------------------------------------------
XIN   pdn    pd     avss   avss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ one gate load on dvdd, L=0.5 for leakage
XIP   pdn    pd     dvdd   dvdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ matches XIN

* ------------------------------------------------------------------------------
* Cross-coupled shift to avdd
* ------------------------------------------------------------------------------
* The pull-downs outdrive the L=2 loads with dvdd at 1.62 V and avdd at 1.98 V
* at ss and -20 C. Nothing here carries current once the state is set. The whole
* DAC drew 24 nA from avdd in power-down at ff_hot (pdcurrent bench).
XSN1  pdbl   pd     avss   avss sky130_fd_pr__nfet_01v8 W=1    L=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ W=1 outdrives the L=2 load
XSN2  pdl    pdn    avss   avss sky130_fd_pr__nfet_01v8 W=1    L=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ matches XSN1
XSP1  pdbl   pdl    avdd   avdd sky130_fd_pr__pfet_01v8 W=0.42 L=2   ad=0.122 as=0.122 pd=1.42 ps=1.42   $ L=2 keeps the load weak
XSP2  pdl    pdbl   avdd   avdd sky130_fd_pr__pfet_01v8 W=0.42 L=2   ad=0.122 as=0.122 pd=1.42 ps=1.42   $ matches XSP1

* ------------------------------------------------------------------------------
* Buffers on avdd
* ------------------------------------------------------------------------------
XB1N  pdb    pdl    avss   avss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum, drives switch gates only
XB1P  pdb    pdl    avdd   avdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.42 ps=2.42   $ twice XB1N, balances the edges
XB2N  pda    pdb    avss   avss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum, drives switch gates only
XB2P  pda    pdb    avdd   avdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.42 ps=2.42   $ twice XB2N, balances the edges

.ends burca_pdctl
