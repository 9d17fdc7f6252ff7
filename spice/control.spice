* Cycle control
.subckt control CLK CEL WEL READY LATCH PREB WEN WEN_B REN_B QEN CLAMP KICK VDDP VDD VSS

* clock and access decode
xclock_b CLK clock_b VDDP VDD VSS inv_x4
xread_mode WEL read_mode VDDP VDD VSS inv
xwrite_access CEL WEL write_access_b VDDP VDD VSS nand2
xread_access CEL read_mode read_access_b VDDP VDD VSS nand2
xwrite_phase clock_b write_access_b write_phase VDDP VDD VSS nor2_x2
xread_phase clock_b read_access_b read_phase VDDP VDD VSS nor2

* Power the enable gates from VDD and gate them with READY, because a collapsed VDDP reads as every row selected.
xwrite_enable_b write_phase READY write_enable_b VDD VDD VSS nand2_x4
xren_b read_phase READY REN_B VDD VDD VSS nand2_x4

* write enable to the columns
* Hold WEN until the replica plate is most of the way up again, so that every pull-down still joins
* its low bitline to the floating NBL while the plates return. The plates then lift NBL and the
* bitline, draw less charge, and the precharge starts from the lifted bitline.
xpwen WEN write_enable_b VDDP VDD sg13_lv_pmos w=3.2u l=0.13u ng=4 $ a third over inv_x4, because the replica and so the kick start from WEN's rise
xpwen_plate WEN plate_up VDDP VDD sg13_lv_pmos w=0.3u l=0.13u $ only holds WEN once the write phase has closed
xnwen_phase WEN write_enable_b wen_mid VSS sg13_lv_nmos w=1.8u l=0.13u ng=2 ad=0.162p pd=0.36u as=0.162p ps=0.36u $ stack as wide as the hold is narrow, the fall is not critical
xnwen_plate wen_mid plate_up VSS VSS sg13_lv_nmos w=1.8u l=0.13u ng=2 ad=0.162p pd=0.36u as=0.342p ps=2.56u $ as xnwen_phase

* Sense the replica plate near its top
xpplate_low plate_low replica_plate VDDP VDD sg13_lv_pmos w=0.3u l=0.13u $ skewed high, so plate_low falls only once the plate is about two thirds up
xnplate_low plate_low replica_plate VSS VSS sg13_lv_nmos w=0.15u l=0.4u $ as xpplate_low
xplate_up plate_low plate_up VDDP VDD VSS inv

* Open the write rows only once the kick has fired, so that no cell draws current while NBL floats
* or while the plates fall. The write phase stays on the gate so that the rows close as early as before.
xpwen_b_phase WEN_B write_phase VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 $ as nand2_x4
xpwen_b_kick WEN_B kicked VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 $ as nand2_x4
xpwen_b_ready WEN_B READY VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 $ as nand2_x4
xnwen_b_kick WEN_B kicked wen_b_upper VSS sg13_lv_nmos w=3.6u l=0.13u ng=3 ad=0.612p pd=4.36u as=0.324p ps=0.54u $ stack of three at 1.5 times nand2_x4, the late input at the output
xnwen_b_phase wen_b_upper write_phase wen_b_lower VSS sg13_lv_nmos w=3.6u l=0.13u ng=3 ad=0.324p pd=0.54u as=0.324p ps=0.54u $ as xnwen_b_kick
xnwen_b_ready wen_b_lower READY VSS VSS sg13_lv_nmos w=3.6u l=0.13u ng=3 ad=0.324p pd=0.54u as=0.612p ps=4.36u $ as xnwen_b_kick

* delay the falling clock by a starved stage
xpreopen clock_delayed clock_b VDDP VDD sg13_lv_pmos w=0.3u l=0.13u $ starved inverter, with the starving NMOS sets t_reopen
xnreopen clock_delayed clock_b reopen_tail VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.027p ps=0.18u $ as xpreopen
xnreopen_starve reopen_tail VDDP VSS VSS sg13_lv_nmos w=0.15u l=2u ad=0.0135p pd=0.18u as=0.051p ps=0.98u  $ sets t_reopen
xcreopen clock_delayed VSS cap_cmim w=2.6u l=2.6u  $ 10 fF

* latch gate and precharge, CLK or its delayed copy, and not before WEN has fallen
xlatch_b WEN CLK clock_delayed latch_b VDDP VDD VSS nor3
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

* Replica write path
* A copy of one bitline's select and gate driver, with their extracted wire, drives a minimum
* pull-down from a replica bitline into a replica NBL. The replica NBL is held near VSS by a wider
* clamp, so the pull-down drains the replica bitline at its saturation current, about the square
* of the gate overdrive. The detector trips as the bitline falls through about Vth, so the swing
* is the overdrive itself and the delay follows the clamp's on resistance, as the column's tail does.
xprep_sel replica_sel WEN VDDP VDD sg13_lv_pmos w=0.3u l=0.13u $ as the write driver's select
xnrep_sel_data replica_sel VDDP replica_sel_mid VSS sg13_lv_nmos w=0.3u l=0.13u as=0.027p ad=0.057p ps=0.18u pd=0.68u $ as the write driver's select, data input held on
xnrep_sel_en replica_sel_mid WEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.027p ps=0.68u pd=0.18u $ as the write driver's select
xcrep_sel replica_sel VSS cap_cmim w=2.2u l=2.2u $ 7.5 fF, the select's extracted wire
xprep_hold VDDP replica_sel VDDP VDD sg13_lv_pmos w=0.6u l=0.13u $ gate load of the write driver's bitline hold
xcrep_gate replica_gate VSS cap_cmim w=2.5u l=2.5u $ 9.5 fF, the gate's extracted wire and the rest of a 2.4 um gate
xprep_gate replica_gate replica_sel VDDP VDD sg13_lv_pmos w=0.6u l=0.13u $ as the write driver's gate driver
xnrep_gate replica_gate replica_sel VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ as the write driver's gate driver
xnrep_pull replica_bl replica_gate replica_nbl VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, the slow edge that sets the kick
xnrep_clamp replica_nbl VDDP VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ as the NBL clamp, four times the pull-down, holds the replica NBL near VSS
xcrep_bl replica_bl VSS cap_cmim w=4u l=4u $ 24 fF, detector trips 1.5 to 2.4 column tail constants after its plateau
xcrep_nbl replica_nbl VSS cap_cmim w=1.9u l=1.9u $ 6 fF, the replica NBL
xprep replica_bl WEN VDDP VDD sg13_lv_pmos w=0.3u l=0.13u $ recharges the replica slowly, so the clamp returns after the plates have risen

* detect the replica below Vth
xpdet replica_low write_enable_b VDDP VDD sg13_lv_pmos w=0.15u l=0.4u $ weak load, on only in the write phase, so that the trip sits just above Vth
xndet replica_low replica_bl VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ four times the load's width over length
xpsharp replica_high replica_low VDDP VDD sg13_lv_pmos w=0.6u l=0.13u $ squares the detector's slow edge
xnsharp replica_high replica_low VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ as xpsharp
xpdrive clamp_drive replica_high VDDP VDD sg13_lv_pmos w=1.2u l=0.13u $ as xpsharp
xndrive clamp_drive replica_high VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ as xpsharp

* release the clamps
xpclamp CLAMP clamp_drive VDDP VDD sg13_lv_pmos w=2u l=0.13u ng=2 $ puts the 16 clamp gates back on quickly at CLK fall
xnclamp CLAMP clamp_drive VSS VSS sg13_lv_nmos w=1.8u l=0.13u ng=2 $ through the clamps' threshold in 0.4 ns at ss and 0.8 V, no more turn-off charge at 1.32 V than the slow 0.3 um pull-down

* kick once the clamps are off
* End the kick with the early write enable, ahead of the clamp, so that the plates rise with NBL
* floating. WEN_B cannot end it, because WEN_B waits for the kick.
xpkick_end kick_top write_enable_b VDDP VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 $ stack of two, drives the three select stacks and the replica plate's NAND
xpkick KICK CLAMP kick_top VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 $ as xpkick_end
xnkick KICK CLAMP VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ holds KICK low until CLAMP is below the PMOS threshold
xnkick_end KICK write_enable_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ ends the kick as the write phase closes

* replica plate line
* The same select, buffer and NMOS width per femtofarad as a plate line of assist_select, so the
* write rows open only after the plates have fallen at every corner and code.
xplate_select KICK VDDP plate_select_b VDDP VDD VSS nand2
xplate_buffer plate_select_b plate_select VDDP VDD VSS inv
xpplate replica_plate plate_select VDDP VDD sg13_lv_pmos w=0.3u l=0.13u $ as the plate drivers, per femtofarad
xnplate replica_plate plate_select VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ as the plate drivers, per femtofarad
xcplate replica_plate VSS cap_cmim w=1.85u l=1.85u $ 5.7 fF, with the plate sense a plate line's load per micrometre of driver
xkicked replica_plate kicked VDDP VDD VSS inv
.ends control
