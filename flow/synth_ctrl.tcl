# ---------------------------------------------------------------------------
# synth_ctrl.tcl    controller synthesis to sg13g2 cells and SPICE
# ---------------------------------------------------------------------------

yosys -import

if {[info exists ::env(PDK_ROOT)]} {
  set pdk_root $::env(PDK_ROOT)
} else {
  set pdk_root /opt/pdk
}
set cell_dir    $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty     $cell_dir/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set cell_spice  $cell_dir/spice/sg13g2_stdcell.spice
set build_dir   build/ctrl

file mkdir $build_dir

# ---------------------------------------------------------------------------
# synthesis and mapping
# ---------------------------------------------------------------------------
read_slang rtl/ctrl.sv --top ctrl
hierarchy -check -top ctrl
synth -top ctrl -flatten
check -assert
dfflibmap -liberty $liberty
abc -D 5000 -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
tee -o $build_dir/ctrl_stat.txt stat -liberty $liberty
write_verilog -noattr $build_dir/ctrl_cells.v

# ---------------------------------------------------------------------------
# cell boxes in SPICE pin order
# ---------------------------------------------------------------------------
# The Liberty pin order differs from the kit's subcircuits, so the boxes
# are built from the .subckt lines, power pins included.
set box_file $build_dir/sg13g2_boxes.v
set spice_in [open $cell_spice r]
set box_out  [open $box_file w]
while {[gets $spice_in line] >= 0} {
  if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
    set pins [regexp -all -inline {\S+} $pins]
    puts $box_out "(* blackbox *) module $cell ([join $pins {, }]);"
    foreach pin $pins { puts $box_out "  inout $pin;" }
    puts $box_out "endmodule"
  }
}
close $spice_in
close $box_out
read_verilog -lib $box_file

# ---------------------------------------------------------------------------
# power pins
# ---------------------------------------------------------------------------
add -input VDD 1 ctrl
add -input VSS 1 ctrl
set cell_list $build_dir/ctrl_cell_list.txt
select -write $cell_list ctrl/t:sg13g2_*
yosys cd ctrl
set list_in [open $cell_list r]
while {[gets $list_in line] >= 0} {
  set cell [string range $line [string length ctrl/] end]
  yosys connect -port $cell VDD VDD
  yosys connect -port $cell VSS VSS
}
close $list_in
yosys cd

# ---------------------------------------------------------------------------
# SPICE netlist
# ---------------------------------------------------------------------------
# write_spice writes the top module without a .subckt wrapper, so the top
# mark is dropped to get a subcircuit that benches can instantiate.
setattr -mod -unset top ctrl
write_spice -pos VDD -neg VSS $build_dir/ctrl_cells.spice
