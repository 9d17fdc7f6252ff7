* Cycle control
.subckt control CLK CEL WEL READY LATCH PREB WEN WEN_B REN_B QEN CLAMP KICK VDDP VDD VSS

* clock and access decode
xclock_b CLK clock_b VDDP VDD VSS inv_x4
xread_mode WEL read_mode VDDP VDD VSS inv
xwrite_access CEL WEL write_access_b VDDP VDD VSS nand2
xread_access CEL read_mode read_access_b VDDP VDD VSS nand2
xwrite_phase clock_b write_access_b write_phase VDDP VDD VSS nor2
xread_phase clock_b read_access_b read_phase VDDP VDD VSS nor2

* Power the enable gates from VDD and gate them with READY, because a collapsed VDDP reads as every row selected.
xwen_b write_phase READY WEN_B VDD VDD VSS nand2_x4
xren_b read_phase READY REN_B VDD VDD VSS nand2_x4

* write enable to the columns
xwen WEN_B WEN VDDP VDD VSS inv_x4

* delay the falling clock by a starved stage
xpreopen clock_delayed clock_b VDDP VDD sg13_lv_pmos w=0.3u l=0.13u $ starved inverter, with the starving NMOS sets t_reopen
xnreopen clock_delayed clock_b reopen_tail VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.027p ps=0.18u $ as xpreopen
xnreopen_starve reopen_tail VDDP VSS VSS sg13_lv_nmos w=0.15u l=2u ad=0.0135p pd=0.18u as=0.051p ps=0.98u  $ sets t_reopen
xcreopen clock_delayed VSS cap_cmim w=2.6u l=2.6u  $ 10 fF

* latch gate and precharge, CLK or its delayed copy
xlatch_b CLK clock_delayed latch_b VDDP VDD VSS nor2
xlatch latch_b LATCH VDDP VDD VSS inv_x4
xpreb latch_b PREB VDDP VDD VSS inv_x4

* sense delay after the read enable
xpsense sense_wait read_phase VDDP VDD sg13_lv_pmos w=0.3u l=0.13u $ starved inverter, with the starving NMOS sets t_sense
xnsense sense_wait read_phase sense_tail VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.027p ps=0.18u $ as xpsense
xnsense_starve sense_tail VDDP VSS VSS sg13_lv_nmos w=0.15u l=2u ad=0.0135p pd=0.18u as=0.051p ps=0.98u  $ sets t_sense
xcsense sense_wait VSS cap_cmim w=2.6u l=2.6u  $ 10 fF
xqen REN_B sense_wait qen_pre VDDP VDD VSS nor2_x2

* Buffer QEN, which crosses 16 drawn columns (about 120 fF). Driven by the NOR alone it rose over
* 5 ns at ss, and the Q latches opened only near its top.
xqen_b qen_pre qen_b VDDP VDD VSS inv_x4
xqen_drive qen_b QEN VDDP VDD VSS inv_x16

* replica write path at half width
* Load it with 50 fF, twice the extracted bitline wire, so that it passes the detector only after
* the real low bitline is within 20 mV of VSS. The NBL MIM keeps the tail shape of the column.
xprep replica_bl WEN VDDP VDD sg13_lv_pmos w=0.3u l=0.13u $ recharges the replica slowly, so the clamp returns after the plates have risen
xnrep_data replica_bl VDDP replica_data VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.027p ps=0.18u  $ data pull-down
xnrep_drive replica_data WEN replica_nbl VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.027p pd=0.18u as=0.057p ps=0.68u  $ enable
xnrep_clamp replica_nbl VDDP VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ half the NBL clamp
xcrep_bl replica_bl VSS cap_cmim w=5.8u l=5.8u  $ 50 fF
xcrep_nbl replica_nbl VSS cap_cmim w=7.5u l=7.5u  $ 85 fF, half the extracted column NBL

* detect the replica low, threshold near Vth
xpdet replica_low replica_bl VDDP VDD sg13_lv_pmos w=0.6u l=0.13u $ weak, so the detector trips only near VSS
xndet replica_low replica_bl VSS VSS sg13_lv_nmos w=0.9u l=0.13u $ NMOS-strong for a low threshold

* Release the clamp slowly, so that its channel charge drains to VSS while it still conducts.
xpclamp CLAMP replica_low VDDP VDD sg13_lv_pmos w=2u l=0.13u ng=2 $ puts the 16 clamp gates back on quickly at CLK fall
xnclamp CLAMP replica_low VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ slow fall, 1.8 to 2.2 ns at 0.8 V

* kick once the clamp gate is below threshold
* End the kick with the write phase, ahead of the clamp. The plates then rise with NBL still
* floating, so NBL follows them back up and the plates draw about a quarter less charge.
xpkick_end kick_top WEN_B VDDP VDD sg13_lv_pmos w=1.2u l=0.13u $ stack of two at twice the width of the old single pull-up
xpkick KICK CLAMP kick_top VDD sg13_lv_pmos w=1.2u l=0.13u $ as xpkick_end, weak against xnkick for a low threshold
xnkick KICK CLAMP VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ NMOS-strong, KICK rises only once CLAMP is well down
xnkick_end KICK WEN_B VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ ends the kick as the write phase closes
.ends control
