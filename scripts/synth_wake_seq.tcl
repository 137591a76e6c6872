# ============================================================================
#  synth_wake_seq.tcl    Yosys synthesis of wake_seq into sky130_fd_sc_hd
# ============================================================================

yosys -import

if {[info exists ::env(PDK_ROOT)]} {
    set pdk_root $::env(PDK_ROOT)
} else {
    set pdk_root /opt/pdk
}
set liberty $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out_dir build/wake_seq

# ----------------------------------------------------------------------------
#  Read
# ----------------------------------------------------------------------------
# The clock gate is instantiated by name, so the kit cells go in as blackboxes
# before the RTL is elaborated.
read_liberty -lib $liberty
read_slang rtl/wake_seq.sv --top wake_seq
hierarchy -check -top wake_seq

# ----------------------------------------------------------------------------
#  Map
# ----------------------------------------------------------------------------
# Isolation and probe cells are kept out because they belong to power-gating flows.
set dont_use {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*}

synth -top wake_seq -flatten
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# Constants
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports -format __
opt_clean -purge

# ----------------------------------------------------------------------------
#  Check and write
# ----------------------------------------------------------------------------
check -assert -noinit
tee -o $out_dir/cells.txt stat -liberty $liberty
write_json $out_dir/wake_seq.json
write_verilog -noattr $out_dir/wake_seq.v
