<!--
---------------------------------------------------------------------------
controller-flow.md    controller through the stock OpenROAD flow
---------------------------------------------------------------------------
-->

# Controller flow notes

## 1 Flow

flow/ctrl_flow.sh takes rtl/ctrl.sv through the stock OpenROAD flow for ihp-sg13g2 to a routed, filled layout on 2 threads, then runs the kit's minimal KLayout DRC deck on the final GDS. The design's settings are in flow/config.mk and its constraints in flow/ctrl.sdc. The script builds in build/flow unless it is given a folder, and empties that folder's flow outputs first.

    flow/ctrl_flow.sh [FOLDER]

The settings that differ from the platform's defaults are listed below.

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | SystemVerilog source |
| CORNERS | slow fast | The stock flow repairs one corner otherwise |
| SLOW_LIB_FILES, FAST_LIB_FILES | kit's 1.08 V 125 C and 1.32 V -40 C Liberty | The platform's copies are an older revision |
| TYP_LIB_FILES | kit's 1.2 V 25 C Liberty | Synthesis maps to the same revision |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns | Margin on the flow's own estimate |
| CORE_UTILIZATION, PLACE_DENSITY | 35 %, 0.60 | |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 holds for clock buffers too |
| MAKE_TRACKS | flow/tracks.tcl | Metal1 to Metal5 on the cells' 0.48 um by 0.42 um grid |
| FASTROUTE_TCL | flow/fastroute.tcl | Layer adjustment 0.3 |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | No decap cells |

The clock clk has a 5 ns period. di, dq and rst_n arrive 1 ns after the clock edge at most from an sg13g2_buf_4, and every output must be valid 1 ns before the next edge into 10 fF. The reset has no removal check, because every register but the release synchroniser reloads its own reset value while run is low. The 5% derate (set_timing_derate -early 0.95 -late 1.05, cells and nets) is part of the SDC, so the flow repairs with it. The SDC sets its port delays against the ideal clock and never reads ::clock_tree_built, so it is not read again after the clock tree is built.

## 2 Bench

The command bench flow (benches/flow.py) runs the script in its own run folder and takes its figures from the finished layout. Each corner is timed in its own OpenROAD session that loads one Liberty file, the final ODB, the flow's SPEF and flow/ctrl.sdc, with propagated clocks and recovery checks enabled. The flow's extraction rules are nominal, so wire capacitance is scaled by 1.12 at slow and 0.88 at fast, the spread of the kit's max and min OpenRCX rule sets. A session must find every driver annotated and check_setup clean.

The figures that the bench prints are given below.

| Figure | Source |
|---|---|
| violations | Sum of the four counts below |
| route_drc | Detailed router's DRC markers after its last iteration |
| antenna_nets | Nets that break the antenna rule after routing |
| gds_drc | Markers of the KLayout deck on the final GDS, density rules left out |
| electrical | Slew, capacitance and fanout violations, slow and fast together |
| setup_slack_ns, hold_slack_ns | Worst of the two corners, recovery included |
| setup_slack_CORNER_ns, hold_slack_CORNER_ns | Each corner alone |
| cells, area_um2 | Standard cells and their area, fill cells left out |
| flow_minutes, sim_cpu_min | Wall time and CPU time of the whole bench |

A missing, truncated or unparsed report, a failed tool and a slack that is not a finite number each stop the bench with a non-zero exit.

## 3 Results

The results below come from `signoff sim signoff/tolmer_iq.toml flow` at commit 5963c35 (2 threads, wall 2.1 min, CPU 2.4 min). Clock skew and the shortest period come from report_clock_skew and report_clock_min_period, run on the same layout, SPEF and SDC as the bench's sessions.

| Figure | Slow | Fast |
|---|---|---|
| Worst setup slack (ns) | 3.069 | 3.634 |
| Worst hold slack (ns) | 0.296 | 0.125 |
| Clock skew, setup (ps) | 28 | 12 |
| Shortest register-to-register period (ns) | 1.93 | 0.78 |

At slow the worst setup path runs from slot[0] through the capture decode into dout_q, and at fast it is the output state[0], set by its 1 ns output delay. The worst hold path is the release synchroniser's second stage at fast. The layout figures are listed below.

| Figure | Value |
|---|---|
| Violations (route, antenna, GDS DRC, electrical) | 0 |
| Standard cells | 103 |
| Registers (sg13g2_dfrbpq_1) | 20 |
| Clock buffers | 5 |
| Repair and port buffers | 24 |
| Cell area | 1802 um2 |
| Core area, utilisation | 4349 um2, 41 % |
| Die | 103.2 um by 103.2 um |
| Routed wire, vias | 2270 um, 609 |

Synthesis merges samp_top into cmp_clk's register, because the two are equal in every slot, so there are 20 registers for 21 in the RTL.

## 4 Density rules in the DRC deck

The first run ended with 15 DRC errors, all from density rules (AFil.g/g1, AFil.g2/g3, GFil.g, M1.j/k to M5.j/k, M1Fil.h/k to M5Fil.h/k, TM1.c/d and TM2.c/d). These rules hold over the whole chip or over 800 um windows, and a 103 um block without metal fill cannot meet them on its own. The deck's own switch densityRules=false leaves exactly these rules out (and LBE.i, which is also a density rule). The flow's make drc target cannot pass that switch, so the script runs KLayout itself with it. Density is checked once the chip is filled.

## 5 OpenROAD crash on the fanout count

sta::max_fanout_violation_count stopped OpenROAD with signal 11 (in CheckFanouts::check) when it was called right after check_setup, before any slack had been reported. Called after report_worst_slack and report_check_types, it returns. The timing session takes the three electrical counts last for that reason.

## 6 Delay target of synthesis

The platform reads ABC's delay target from the SDC, from the first line that sets clk_period or the first -period followed by a number. The first SDC wrote the period as a variable of another name, so ABC ran with -D 0. The SDC now sets clk_period, and ABC gets 5000 ps. The mapped netlist and every figure stayed the same.

## 7 Not covered

LVS was not run: the flow's make lvs fails as installed, so the GDS is not compared with 6_final.v. The power run's cell netlist comes from flow/synth_ctrl.tcl, a separate synthesis on the typical Liberty, and not from this layout.
