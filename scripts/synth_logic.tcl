# ==============================================================================
# synth_logic.tcl  burca_logic synthesis to sky130_fd_sc_hd
# ==============================================================================

if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "synth_logic.tcl: PDK_ROOT is not set"
    exit 1
}
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output build/logic
file mkdir $output

# Cells outside plain logic
# The netlist is simulated as transistors on two supplies only, so cells with
# extra power pins (lpflow) or clock gating are kept out of the mapping.
set excluded {
    *__lpflow_* *__dlclkp_* *__sdlclkp_* *__probe_p_* *__probec_p_*
    *__macro_sparecell *__clkdlybuf4s* *__dlygate4sd* *__dlymetal6s*
}
set dont_use {}
foreach pattern $excluded {
    lappend dont_use -dont_use $pattern
}

# Elaborate
yosys read_liberty -lib $liberty
yosys read_slang rtl/burca_logic.sv --top burca_logic
yosys hierarchy -check -top burca_logic
yosys synth -flatten -top burca_logic

# Technology mapping
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys abc -liberty $liberty {*}$dont_use
yosys setundef -zero
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge
yosys check -assert
yosys stat -liberty $liberty

# Netlists
yosys write_verilog -noattr $output/burca_logic.v
yosys write_json $output/burca_logic.json
