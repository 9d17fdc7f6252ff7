* Assist select
.subckt assist_select ASSIST0 ASSIST1 KICK KICKA KICKB KICKC VDDP VDD VSS

* Decode the static code
xany_b ASSIST0 ASSIST1 any_b VDDP VDD VSS nor2
xany any_b any VDDP VDD VSS inv
xboth_b ASSIST0 ASSIST1 both_b VDDP VDD VSS nand2
xboth both_b both VDDP VDD VSS inv

* Select the groups
* Only the edges toward the kick are fast: the NAND's stack pulls its output down, the buffer's
* PMOS pulls the select up and the driver's NMOS pulls the plates down. The other devices only
* return the lines in the low phase, so they are small and keep the gate load off KICK.
xpselecta_kick selecta_b KICK VDDP VDD sg13_lv_pmos w=0.6u l=0.13u $ returns the buffer before the plates rise
xpselecta_code selecta_b any VDDP VDD sg13_lv_pmos w=0.6u l=0.13u $ returns the buffer before the plates rise
xnselecta_kick selecta_b KICK selecta_mid VSS sg13_lv_nmos w=1.2u l=0.13u $ stack drives the buffer's 3.6 um PMOS
xnselecta_code selecta_mid any VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ as xnselecta_kick
xpselectb_kick selectb_b KICK VDDP VDD sg13_lv_pmos w=0.6u l=0.13u $ as group A
xpselectb_code selectb_b ASSIST1 VDDP VDD sg13_lv_pmos w=0.6u l=0.13u $ as group A
xnselectb_kick selectb_b KICK selectb_mid VSS sg13_lv_nmos w=1.2u l=0.13u $ as group A
xnselectb_code selectb_mid ASSIST1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ as group A
xpselectc_kick selectc_b KICK VDDP VDD sg13_lv_pmos w=0.6u l=0.13u $ as group A
xpselectc_code selectc_b both VDDP VDD sg13_lv_pmos w=0.6u l=0.13u $ as group A
xnselectc_kick selectc_b KICK selectc_mid VSS sg13_lv_nmos w=1.2u l=0.13u $ as group A
xnselectc_code selectc_mid both VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ as group A

* Buffer the selects
xpbuffera selecta selecta_b VDDP VDD sg13_lv_pmos w=3.6u l=0.13u ng=3 $ raises the driver gates in about 0.1 ns at tt
xnbuffera selecta selecta_b VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ turns the driver NMOS off before its PMOS opens
xpbufferb selectb selectb_b VDDP VDD sg13_lv_pmos w=4.8u l=0.13u ng=4 $ as group A, per micrometre of driver
xnbufferb selectb selectb_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ as group A
xpbufferc selectc selectc_b VDDP VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 $ as group A, per micrometre of driver
xnbufferc selectc selectc_b VSS VSS sg13_lv_nmos w=0.9u l=0.13u $ as group A

* Drive the plate lines
* The falling plate edge is the kick and must be short against the written cell's drain of NBL,
* so the drivers are NMOS-heavy. The plates return high in the low phase, where time is plenty.
xnkicka KICKA selecta VSS VSS sg13_lv_nmos w=10.0u l=0.13u ng=9 $ 0.9 um a femtofarad of plate, as each group
xpkicka KICKA selecta VDDP VDD sg13_lv_pmos w=1.7u l=0.13u ng=2 $ return within the low phase
xnkickb KICKB selectb VSS VSS sg13_lv_nmos w=12.5u l=0.13u ng=11 $ five units, 5/4 of group A
xpkickb KICKB selectb VDDP VDD sg13_lv_pmos w=2.0u l=0.13u ng=2 $ as group A
xnkickc KICKC selectc VSS VSS sg13_lv_nmos w=7.5u l=0.13u ng=5 $ three units, 3/4 of group A
xpkickc KICKC selectc VDDP VDD sg13_lv_pmos w=1.3u l=0.13u ng=2 $ as group A

* Hold the plate lines that the code leaves out
* A plate line faces the NBL node of all 16 columns through its units. When the selected lines fall,
* every NBL falls and pulls the lines left out down with it, and the dip adds to the kick. With its
* return PMOS alone KICKC dipped from 1.32 to 1.12 V at ss, 1.32 V and code 2, and the written
* bitline reached -0.305 V. A hold PMOS on the static decode keeps each such line near VDDP. Its gate
* never switches in a write, so it costs only its drain on the line at the codes that select it.
xpholdb KICKB ASSIST1 VDDP VDD sg13_lv_pmos w=2.0u l=0.13u ng=2 $ on at codes 0 and 1; the code 1 step is far from the floor, and 2 um takes it from 11.1 to 10.6 % of VDD at ss, 1.32 V
xpholdc KICKC both VDDP VDD sg13_lv_pmos w=6.0u l=0.13u ng=4 $ on at codes 0 to 2; column_write's floor at ss, 1.32 V, code 2 is -0.2975, -0.2965 and -0.2957 V with 4, 5 and 6 um, and the macro's 0.8 mV lower
.ends assist_select
