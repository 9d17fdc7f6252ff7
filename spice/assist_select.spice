* Assist select
.subckt assist_select ASSIST0 ASSIST1 KICK KICKA KICKB KICKC VDDP VDD VSS

* Decode the static code
xany_b ASSIST0 ASSIST1 any_b VDDP VDD VSS nor2
xany any_b any VDDP VDD VSS inv
xboth_b ASSIST0 ASSIST1 both_b VDDP VDD VSS nand2
xboth both_b both VDDP VDD VSS inv

* Select the groups
xselecta KICK any selecta_b VDDP VDD VSS nand2_x4
xselectb KICK ASSIST1 selectb_b VDDP VDD VSS nand2_x4
xselectc KICK both selectc_b VDDP VDD VSS nand2_x4

* Buffer the selects
xbuffera0 selecta_b selecta VDDP VDD VSS inv_x4
xbuffera1 selecta_b selecta VDDP VDD VSS inv_x4
xbufferb0 selectb_b selectb VDDP VDD VSS inv_x4
xbufferb1 selectb_b selectb VDDP VDD VSS inv_x4
xbufferc0 selectc_b selectc VDDP VDD VSS inv_x4

* Drive the plate lines
* The falling plate edge is the kick and must be short against the written cell's drain of NBL,
* so the drivers are NMOS-heavy. The plates return high in the low phase, where time is plenty.
xnkicka KICKA selecta VSS VSS sg13_lv_nmos w=14.4u l=0.13u ng=12 $ 250 fF of plates and wire in 0.3 ns at ss, 1.2 um fingers
xpkicka KICKA selecta VDDP VDD sg13_lv_pmos w=4.8u l=0.13u ng=4 $ return within the low phase
xnkickb KICKB selectb VSS VSS sg13_lv_nmos w=19.2u l=0.13u ng=16 $ four units, 4/3 of group A
xpkickb KICKB selectb VDDP VDD sg13_lv_pmos w=6u l=0.13u ng=5 $ as group A
xnkickc KICKC selectc VSS VSS sg13_lv_nmos w=9.6u l=0.13u ng=8 $ two units, 2/3 of group A
xpkickc KICKC selectc VDDP VDD sg13_lv_pmos w=3.6u l=0.13u ng=3 $ as group A
.ends assist_select
