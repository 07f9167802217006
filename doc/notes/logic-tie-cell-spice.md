# SPICE conversion stops on a tie cell

**Seen.** With the planted thermometer fault applied, `make
build/logic/burca_logic.spice` stopped after synthesis with
`logic_to_spice.py: error: sky130_fd_sc_hd__conb_1 pin LO (instance U16) has no
connection`. The Verilog netlist had been written and ran in Icarus.

**Cause.** The fault makes sel_t[0] a constant 1, so synthesis ties its flop input
to the HI pin of a conb_1 cell and leaves LO unused. Yosys lists only connected
pins under an instance's port directions, so logic_to_spice.py cannot tell that the
unused LO pin is an output and refuses it. The clean design uses no tie cell.

**Fix.** logic_to_spice.py now takes the direction of a pin that Yosys leaves out
of an instance's port directions from the cell's own blackbox module in the same
JSON file, where every port of the Liberty cell is listed. With the fault applied,
the converter writes conb_1 with its LO pin on an open node (17 instances). The
fault's build remakes both netlists again through make.
