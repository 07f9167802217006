* ==============================================================================
* ref_source.spice  1 uA reference from a PMOS mirror on avdd
* ==============================================================================
* Each side is three series pfet_01v8 W=8 L=16. The mirror still adds about
* 5 pA/rtHz of full scale in power sum at tt and ss_cold, where one W=4 L=4
* device a side added 24 pA/rtHz. The diode leaves the bench's sink 0.1 V at
* ss_cold. The route's 0.5 pF returns to the substrate.

iin    idiode 0      1u
XPRD0  pd1    idiode avdd   avdd sky130_fd_pr__pfet_01v8 W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPRD1  pd2    idiode pd1    avdd sky130_fd_pr__pfet_01v8 W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPRD2  idiode idiode pd2    avdd sky130_fd_pr__pfet_01v8 W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPRO0  po1    idiode avdd   avdd sky130_fd_pr__pfet_01v8 W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPRO1  po2    idiode po1    avdd sky130_fd_pr__pfet_01v8 W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPRO2  iref   idiode po2    avdd sky130_fd_pr__pfet_01v8 W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
cin    iref   0      0.5p
