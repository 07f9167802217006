* ==============================================================================
* burca_steer.spice  segment steering pairs and drivers
* ==============================================================================

* ------------------------------------------------------------------------------
* Segment driver
* ------------------------------------------------------------------------------

* The gates cross above 1.5 V on both edges at every corner, so one switch is
* always fully on and the segment node never floats. The out path has one
* stage more than the dump path, and the long pull-down on gdump covers it.

.subckt burca_steer_driver sel gout gdump avdd avss

* First stage, low trip point
XMfirst_p   inverted sel      avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up, late rise lets gout fall last
XMfirst_n   inverted sel      avss avss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ strong pull-down, early fall lets gout rise first

* Out gate
XMout_p     gout     inverted avdd avdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ fast gout rise, make before break
XMout_n     gout     inverted avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slow gout fall, fall skew about 0.25 ns

* Dump gate
XMdump_p    gdump    sel      avdd avdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ high trip point and fast gdump rise
XMdump_n    gdump    sel      avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=2.0  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slow gdump fall waits for gout, rise skew about 0.3 ns

.ends burca_steer_driver

* ------------------------------------------------------------------------------
* Steering array
* ------------------------------------------------------------------------------

.subckt burca_steer dt1 dt2 dt3 dt4 dt5 dt6 dt7 db3 db2 db1 db0 xout xdump
+ sel_t6 sel_t5 sel_t4 sel_t3 sel_t2 sel_t1 sel_t0 sel_b3 sel_b2 sel_b1 sel_b0 avdd avss

* Drivers
Xdriver_dt1 sel_t0 gout_dt1 gdump_dt1 avdd avss burca_steer_driver
Xdriver_dt2 sel_t1 gout_dt2 gdump_dt2 avdd avss burca_steer_driver
Xdriver_dt3 sel_t2 gout_dt3 gdump_dt3 avdd avss burca_steer_driver
Xdriver_dt4 sel_t3 gout_dt4 gdump_dt4 avdd avss burca_steer_driver
Xdriver_dt5 sel_t4 gout_dt5 gdump_dt5 avdd avss burca_steer_driver
Xdriver_dt6 sel_t5 gout_dt6 gdump_dt6 avdd avss burca_steer_driver
Xdriver_dt7 sel_t6 gout_dt7 gdump_dt7 avdd avss burca_steer_driver
Xdriver_db3 sel_b3 gout_db3 gdump_db3 avdd avss burca_steer_driver
Xdriver_db2 sel_b2 gout_db2 gdump_db2 avdd avss burca_steer_driver
Xdriver_db1 sel_b1 gout_db1 gdump_db1 avdd avss burca_steer_driver
Xdriver_db0 sel_b0 gout_db0 gdump_db0 avdd avss burca_steer_driver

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
