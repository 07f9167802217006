* ==============================================================================
* burca_steer.spice  segment steering pairs and drivers
* ==============================================================================

* ------------------------------------------------------------------------------
* Segment driver
* ------------------------------------------------------------------------------

* sel arrives on dvdd levels and is shifted to avdd, because a dvdd high leaves
* the PMOS of an avdd gate partly on.
*
* Each gate is a NAND that includes the other gate, so a gate falls only once the
* other is high. One switch is always fully on and the segment node never floats.
* The latch pulls to_out or to_dump up slowly, and that holds the falling gate back
* until the rising one is close to avdd.
*
* Every PMOS is hvt or at least 0.35 um long. At ff, 85 C a pfet_01v8 of W=1.0
* L=0.15 leaks 57 nA, and the hvt device of the same size 0.1 nA.

.subckt burca_steer_driver sel gout gdump avdd dvdd avss

* Complement of sel on dvdd
XMcomplement_p     complement  sel        dvdd       dvdd sky130_fd_pr__pfet_01v8_hvt  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ hvt keeps the dvdd leakage in pA, one gate load
XMcomplement_n     complement  sel        avss       avss sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, one gate load

* Level shifter
XMshift_out_p      to_out      to_dump    avdd       avdd sky130_fd_pr__pfet_01v8      w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak against the pull-downs, slow rise holds the falling gate back
XMshift_dump_p     to_dump     to_out     avdd       avdd sky130_fd_pr__pfet_01v8      w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matches out side
XMshift_sel        to_dump     sel        avss       avss sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ wins against the latch with sel at 1.62 V and avdd at 1.98 V
XMshift_complement to_out      complement avss       avss sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ matches XMshift_sel

* Out gate
XMout_p            gout        to_dump    avdd       avdd sky130_fd_pr__pfet_01v8_hvt  w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ fast gout rise, hvt for leakage
XMout_hold_p       gout        gdump      avdd       avdd sky130_fd_pr__pfet_01v8_hvt  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds gout high while gdump is low, minimum size
XMout_n            gout        to_dump    out_stack  avss sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, the lock sets the timing
XMout_lock_n       out_stack   gdump      avss       avss sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ gout falls only once gdump is high

* Dump gate
XMdump_p           gdump       to_out     avdd       avdd sky130_fd_pr__pfet_01v8_hvt  w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ fast gdump rise, hvt for leakage
XMdump_hold_p      gdump       gout       avdd       avdd sky130_fd_pr__pfet_01v8_hvt  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds gdump high while gout is low, minimum size
XMdump_n           gdump       to_out     dump_stack avss sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, the lock sets the timing
XMdump_lock_n      dump_stack  gout       avss       avss sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ gdump falls only once gout is high

.ends burca_steer_driver

* ------------------------------------------------------------------------------
* Steering array
* ------------------------------------------------------------------------------

.subckt burca_steer dt1 dt2 dt3 dt4 dt5 dt6 dt7 db3 db2 db1 db0 xout xdump
+ sel_t6 sel_t5 sel_t4 sel_t3 sel_t2 sel_t1 sel_t0 sel_b3 sel_b2 sel_b1 sel_b0 avdd dvdd avss

* Drivers
Xdriver_dt1 sel_t0 gout_dt1 gdump_dt1 avdd dvdd avss burca_steer_driver
Xdriver_dt2 sel_t1 gout_dt2 gdump_dt2 avdd dvdd avss burca_steer_driver
Xdriver_dt3 sel_t2 gout_dt3 gdump_dt3 avdd dvdd avss burca_steer_driver
Xdriver_dt4 sel_t3 gout_dt4 gdump_dt4 avdd dvdd avss burca_steer_driver
Xdriver_dt5 sel_t4 gout_dt5 gdump_dt5 avdd dvdd avss burca_steer_driver
Xdriver_dt6 sel_t5 gout_dt6 gdump_dt6 avdd dvdd avss burca_steer_driver
Xdriver_dt7 sel_t6 gout_dt7 gdump_dt7 avdd dvdd avss burca_steer_driver
Xdriver_db3 sel_b3 gout_db3 gdump_db3 avdd dvdd avss burca_steer_driver
Xdriver_db2 sel_b2 gout_db2 gdump_db2 avdd dvdd avss burca_steer_driver
Xdriver_db1 sel_b1 gout_db1 gdump_db1 avdd dvdd avss burca_steer_driver
Xdriver_db0 sel_b0 gout_db0 gdump_db0 avdd dvdd avss burca_steer_driver

* Thermometer switches, 1.6 uA each
XMout_dt1   xout  gout_dt1  dt1 avss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ drop under 3 mV at 1.6 uA, least gate charge
XMdump_dt1  xdump gdump_dt1 dt1 avss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ matches out side, equal drain voltage
XMout_dt2   xout  gout_dt2  dt2 avss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ drop under 3 mV at 1.6 uA, least gate charge
XMdump_dt2  xdump gdump_dt2 dt2 avss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ matches out side, equal drain voltage
XMout_dt3   xout  gout_dt3  dt3 avss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ drop under 3 mV at 1.6 uA, least gate charge
XMdump_dt3  xdump gdump_dt3 dt3 avss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ matches out side, equal drain voltage
XMout_dt4   xout  gout_dt4  dt4 avss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ drop under 3 mV at 1.6 uA, least gate charge
XMdump_dt4  xdump gdump_dt4 dt4 avss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ matches out side, equal drain voltage
XMout_dt5   xout  gout_dt5  dt5 avss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ drop under 3 mV at 1.6 uA, least gate charge
XMdump_dt5  xdump gdump_dt5 dt5 avss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ matches out side, equal drain voltage
XMout_dt6   xout  gout_dt6  dt6 avss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ drop under 3 mV at 1.6 uA, least gate charge
XMdump_dt6  xdump gdump_dt6 dt6 avss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ matches out side, equal drain voltage
XMout_dt7   xout  gout_dt7  dt7 avss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ drop under 3 mV at 1.6 uA, least gate charge
XMdump_dt7  xdump gdump_dt7 dt7 avss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ matches out side, equal drain voltage

* Binary switches, 0.8 to 0.1 uA
XMout_db3   xout  gout_db3  db3 avss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  $ half of dt width at half the current, same drop
XMdump_db3  xdump gdump_db3 db3 avss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  $ matches out side, equal drain voltage
XMout_db2   xout  gout_db2  db2 avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, drop under 4 mV at 0.4 uA
XMdump_db2  xdump gdump_db2 db2 avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matches out side, equal drain voltage
XMout_db1   xout  gout_db1  db1 avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, drop under 4 mV
XMdump_db1  xdump gdump_db1 db1 avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matches out side, equal drain voltage
XMout_db0   xout  gout_db0  db0 avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, drop under 4 mV
XMdump_db0  xdump gdump_db0 db0 avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matches out side, equal drain voltage

.ends burca_steer
