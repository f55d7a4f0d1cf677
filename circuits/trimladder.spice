* ---------------------------------------------------------------------------
* trimladder.spice    dead-zone bias ladder with 16-code selection
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Ladder of 40 equal rppd units, tap k at k/40 of vdd
* ---------------------------------------------------------------------------
* vtgn takes taps 25 to 40 and vtgp taps 15 to 0, so code 0 (0.625 and
* 0.375 of vdd) is the widest dead zone and code 15 (vdd and vss) the
* narrowest. vocm is tap 9, 0.225 of vdd.
.subckt trimladder trim3 trim2 trim1 trim0 vtgn vtgp vocm vdd vss

xr00      t1    vss   vss   rppd  w=0.5u l=2.4u  $ 1.4 kohm, 22 uA through the ladder at 1.2 V
xr01      t2    t1    vss   rppd  w=0.5u l=2.4u
xr02      t3    t2    vss   rppd  w=0.5u l=2.4u
xr03      t4    t3    vss   rppd  w=0.5u l=2.4u
xr04      t5    t4    vss   rppd  w=0.5u l=2.4u
xr05      t6    t5    vss   rppd  w=0.5u l=2.4u
xr06      t7    t6    vss   rppd  w=0.5u l=2.4u
xr07      t8    t7    vss   rppd  w=0.5u l=2.4u
xr08      vocm  t8    vss   rppd  w=0.5u l=2.4u
xr09      t10   vocm  vss   rppd  w=0.5u l=2.4u
xr10      t11   t10   vss   rppd  w=0.5u l=2.4u
xr11      t12   t11   vss   rppd  w=0.5u l=2.4u
xr12      t13   t12   vss   rppd  w=0.5u l=2.4u
xr13      t14   t13   vss   rppd  w=0.5u l=2.4u
xr14      t15   t14   vss   rppd  w=0.5u l=2.4u

* Taps 16 to 24 are never selected, so one body of ten units' resistance
* spans them. It has two contacts where the units had twenty, so it is
* exact at tt and within 1.4% at the corners, which moves no tap by more
* than 1.5 mV.
xr15      t25   t15   vss   rppd  w=0.5u l=26.485u

xr16      t26   t25   vss   rppd  w=0.5u l=2.4u
xr17      t27   t26   vss   rppd  w=0.5u l=2.4u
xr18      t28   t27   vss   rppd  w=0.5u l=2.4u
xr19      t29   t28   vss   rppd  w=0.5u l=2.4u
xr20      t30   t29   vss   rppd  w=0.5u l=2.4u
xr21      t31   t30   vss   rppd  w=0.5u l=2.4u
xr22      t32   t31   vss   rppd  w=0.5u l=2.4u
xr23      t33   t32   vss   rppd  w=0.5u l=2.4u
xr24      t34   t33   vss   rppd  w=0.5u l=2.4u
xr25      t35   t34   vss   rppd  w=0.5u l=2.4u
xr26      t36   t35   vss   rppd  w=0.5u l=2.4u
xr27      t37   t36   vss   rppd  w=0.5u l=2.4u
xr28      t38   t37   vss   rppd  w=0.5u l=2.4u
xr29      t39   t38   vss   rppd  w=0.5u l=2.4u
xr30      vdd   t39   vss   rppd  w=0.5u l=2.4u

* ---------------------------------------------------------------------------
* Complements of the code
* ---------------------------------------------------------------------------
xbn0      trimb0 trim0 vss   vss  sg13_lv_nmos  w=0.3u l=0.13u  $ static, minimum
xbp0      trimb0 trim0 vdd   vdd  sg13_lv_pmos  w=0.3u l=0.13u
xbn1      trimb1 trim1 vss   vss  sg13_lv_nmos  w=0.3u l=0.13u
xbp1      trimb1 trim1 vdd   vdd  sg13_lv_pmos  w=0.3u l=0.13u
xbn2      trimb2 trim2 vss   vss  sg13_lv_nmos  w=0.3u l=0.13u
xbp2      trimb2 trim2 vdd   vdd  sg13_lv_pmos  w=0.3u l=0.13u
xbn3      trimb3 trim3 vss   vss  sg13_lv_nmos  w=0.3u l=0.13u
xbp3      trimb3 trim3 vdd   vdd  sg13_lv_pmos  w=0.3u l=0.13u

* ---------------------------------------------------------------------------
* vtgn tree, PMOS pass gates on taps 25 to 40
* ---------------------------------------------------------------------------
* One device per branch is enough for a static line: these taps sit at 0.675 V
* or more, where a PMOS conducts, and the tree keeps 60 devices out of the
* modulator deck. A level passes its upper input when its bit is high.
xvtgn00a     t25      trim0  vtgn_l0_0 vdd  sg13_lv_pmos  w=0.5u l=0.13u
xvtgn00b     t26      trimb0 vtgn_l0_0 vdd  sg13_lv_pmos  w=0.5u l=0.13u
xvtgn01a     t27      trim0  vtgn_l0_1 vdd  sg13_lv_pmos  w=0.5u l=0.13u
xvtgn01b     t28      trimb0 vtgn_l0_1 vdd  sg13_lv_pmos  w=0.5u l=0.13u
xvtgn02a     t29      trim0  vtgn_l0_2 vdd  sg13_lv_pmos  w=0.5u l=0.13u
xvtgn02b     t30      trimb0 vtgn_l0_2 vdd  sg13_lv_pmos  w=0.5u l=0.13u
xvtgn03a     t31      trim0  vtgn_l0_3 vdd  sg13_lv_pmos  w=0.5u l=0.13u
xvtgn03b     t32      trimb0 vtgn_l0_3 vdd  sg13_lv_pmos  w=0.5u l=0.13u
xvtgn04a     t33      trim0  vtgn_l0_4 vdd  sg13_lv_pmos  w=0.5u l=0.13u
xvtgn04b     t34      trimb0 vtgn_l0_4 vdd  sg13_lv_pmos  w=0.5u l=0.13u
xvtgn05a     t35      trim0  vtgn_l0_5 vdd  sg13_lv_pmos  w=0.5u l=0.13u
xvtgn05b     t36      trimb0 vtgn_l0_5 vdd  sg13_lv_pmos  w=0.5u l=0.13u
xvtgn06a     t37      trim0  vtgn_l0_6 vdd  sg13_lv_pmos  w=0.5u l=0.13u
xvtgn06b     t38      trimb0 vtgn_l0_6 vdd  sg13_lv_pmos  w=0.5u l=0.13u
xvtgn07a     t39      trim0  vtgn_l0_7 vdd  sg13_lv_pmos  w=0.5u l=0.13u
xvtgn07b     vdd      trimb0 vtgn_l0_7 vdd  sg13_lv_pmos  w=0.5u l=0.13u
xvtgn10a     vtgn_l0_0 trim1  vtgn_l1_0 vdd  sg13_lv_pmos  w=0.5u l=0.13u
xvtgn10b     vtgn_l0_1 trimb1 vtgn_l1_0 vdd  sg13_lv_pmos  w=0.5u l=0.13u
xvtgn11a     vtgn_l0_2 trim1  vtgn_l1_1 vdd  sg13_lv_pmos  w=0.5u l=0.13u
xvtgn11b     vtgn_l0_3 trimb1 vtgn_l1_1 vdd  sg13_lv_pmos  w=0.5u l=0.13u
xvtgn12a     vtgn_l0_4 trim1  vtgn_l1_2 vdd  sg13_lv_pmos  w=0.5u l=0.13u
xvtgn12b     vtgn_l0_5 trimb1 vtgn_l1_2 vdd  sg13_lv_pmos  w=0.5u l=0.13u
xvtgn13a     vtgn_l0_6 trim1  vtgn_l1_3 vdd  sg13_lv_pmos  w=0.5u l=0.13u
xvtgn13b     vtgn_l0_7 trimb1 vtgn_l1_3 vdd  sg13_lv_pmos  w=0.5u l=0.13u
xvtgn20a     vtgn_l1_0 trim2  vtgn_l2_0 vdd  sg13_lv_pmos  w=0.5u l=0.13u
xvtgn20b     vtgn_l1_1 trimb2 vtgn_l2_0 vdd  sg13_lv_pmos  w=0.5u l=0.13u
xvtgn21a     vtgn_l1_2 trim2  vtgn_l2_1 vdd  sg13_lv_pmos  w=0.5u l=0.13u
xvtgn21b     vtgn_l1_3 trimb2 vtgn_l2_1 vdd  sg13_lv_pmos  w=0.5u l=0.13u
xvtgn30a     vtgn_l2_0 trim3  vtgn     vdd  sg13_lv_pmos  w=0.5u l=0.13u
xvtgn30b     vtgn_l2_1 trimb3 vtgn     vdd  sg13_lv_pmos  w=0.5u l=0.13u

* ---------------------------------------------------------------------------
* vtgp tree, NMOS pass gates on taps 15 to 0
* ---------------------------------------------------------------------------
xvtgp00a     t15      trimb0 vtgp_l0_0 vss  sg13_lv_nmos  w=0.5u l=0.13u
xvtgp00b     t14      trim0  vtgp_l0_0 vss  sg13_lv_nmos  w=0.5u l=0.13u
xvtgp01a     t13      trimb0 vtgp_l0_1 vss  sg13_lv_nmos  w=0.5u l=0.13u
xvtgp01b     t12      trim0  vtgp_l0_1 vss  sg13_lv_nmos  w=0.5u l=0.13u
xvtgp02a     t11      trimb0 vtgp_l0_2 vss  sg13_lv_nmos  w=0.5u l=0.13u
xvtgp02b     t10      trim0  vtgp_l0_2 vss  sg13_lv_nmos  w=0.5u l=0.13u
xvtgp03a     vocm     trimb0 vtgp_l0_3 vss  sg13_lv_nmos  w=0.5u l=0.13u
xvtgp03b     t8       trim0  vtgp_l0_3 vss  sg13_lv_nmos  w=0.5u l=0.13u
xvtgp04a     t7       trimb0 vtgp_l0_4 vss  sg13_lv_nmos  w=0.5u l=0.13u
xvtgp04b     t6       trim0  vtgp_l0_4 vss  sg13_lv_nmos  w=0.5u l=0.13u
xvtgp05a     t5       trimb0 vtgp_l0_5 vss  sg13_lv_nmos  w=0.5u l=0.13u
xvtgp05b     t4       trim0  vtgp_l0_5 vss  sg13_lv_nmos  w=0.5u l=0.13u
xvtgp06a     t3       trimb0 vtgp_l0_6 vss  sg13_lv_nmos  w=0.5u l=0.13u
xvtgp06b     t2       trim0  vtgp_l0_6 vss  sg13_lv_nmos  w=0.5u l=0.13u
xvtgp07a     t1       trimb0 vtgp_l0_7 vss  sg13_lv_nmos  w=0.5u l=0.13u
xvtgp07b     vss      trim0  vtgp_l0_7 vss  sg13_lv_nmos  w=0.5u l=0.13u
xvtgp10a     vtgp_l0_0 trimb1 vtgp_l1_0 vss  sg13_lv_nmos  w=0.5u l=0.13u
xvtgp10b     vtgp_l0_1 trim1  vtgp_l1_0 vss  sg13_lv_nmos  w=0.5u l=0.13u
xvtgp11a     vtgp_l0_2 trimb1 vtgp_l1_1 vss  sg13_lv_nmos  w=0.5u l=0.13u
xvtgp11b     vtgp_l0_3 trim1  vtgp_l1_1 vss  sg13_lv_nmos  w=0.5u l=0.13u
xvtgp12a     vtgp_l0_4 trimb1 vtgp_l1_2 vss  sg13_lv_nmos  w=0.5u l=0.13u
xvtgp12b     vtgp_l0_5 trim1  vtgp_l1_2 vss  sg13_lv_nmos  w=0.5u l=0.13u
xvtgp13a     vtgp_l0_6 trimb1 vtgp_l1_3 vss  sg13_lv_nmos  w=0.5u l=0.13u
xvtgp13b     vtgp_l0_7 trim1  vtgp_l1_3 vss  sg13_lv_nmos  w=0.5u l=0.13u
xvtgp20a     vtgp_l1_0 trimb2 vtgp_l2_0 vss  sg13_lv_nmos  w=0.5u l=0.13u
xvtgp20b     vtgp_l1_1 trim2  vtgp_l2_0 vss  sg13_lv_nmos  w=0.5u l=0.13u
xvtgp21a     vtgp_l1_2 trimb2 vtgp_l2_1 vss  sg13_lv_nmos  w=0.5u l=0.13u
xvtgp21b     vtgp_l1_3 trim2  vtgp_l2_1 vss  sg13_lv_nmos  w=0.5u l=0.13u
xvtgp30a     vtgp_l2_0 trimb3 vtgp     vss  sg13_lv_nmos  w=0.5u l=0.13u
xvtgp30b     vtgp_l2_1 trim3  vtgp     vss  sg13_lv_nmos  w=0.5u l=0.13u

* ---------------------------------------------------------------------------
* Outputs
* ---------------------------------------------------------------------------
* The split nodes of 16 ring-amplifier halves swing under the dead-zone gates
* on each line, so each line is held by a MIM capacitor.
xdn       vtgn  vss   cap_cmim  w=16u l=16u          $ 390 fF
xdp       vtgp  vss   cap_cmim  w=16u l=16u          $ 390 fF
xdm       vocm  vss   cap_cmim  w=25u l=25u          $ 940 fF, vocm also takes the reset charge
.ends trimladder
