<!--
---------------------------------------------------------------------------
ctrl-synthesis.md    controller synthesis to SPICE, problems met
---------------------------------------------------------------------------
-->

# Controller synthesis notes

## 1 Flow

flow/synth_ctrl.tcl reads rtl/ctrl.sv with read_slang, maps it to the typical sg13g2 Liberty and writes build/ctrl/ctrl_cells.spice, a subcircuit ctrl with ports VDD and VSS last. It runs from the repository root.

    yosys -c flow/synth_ctrl.tcl

The mapped design has 74 cells (20 sg13g2_dfrbpq_1) on 1549 um2 (build/ctrl/ctrl_stat.txt). samp_top and cmp_clk are high in the same slots, so synthesis keeps one register for both.

## 2 Pin order

write_spice follows the port order of the cell modules in the design. Liberty lists the pins in its own order (A, B, Y), while the kit's subcircuits put the output first and VDD, VSS last, and the two orders differ for 74 of the 84 Liberty cells. Apart from sg13g2_slgcp_1 the kit's Verilog models follow the subcircuit order, but Yosys rejects their conditional specify paths. The script therefore builds blackbox modules from the .subckt lines of the kit's SPICE file.

## 3 Power pins

add -global_input adds a port to the top module but does not reach cells whose type is a blackbox, so every cell got unconnected VDD and VSS pins. The script lists the cells with select -write and connects both pins per cell with connect -port.

## 4 Missing subcircuit

write_spice writes the top module as bare instance lines, with no .subckt wrapper. Dropping the top attribute before the write gives a subcircuit that benches can instantiate.

## 5 Gate-level check

Icarus compiles the kit's cell models only with -gno-specify, because it does not support ifnone on edge-sensitive paths. With that flag, build/ctrl/ctrl_cells.v with the kit's models gave the same output sequence as the RTL over four conversions.
