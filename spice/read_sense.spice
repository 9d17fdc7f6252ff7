* Single-ended read sense
.subckt read_sense RBL QEN QOUT VDDP VDD VSS

* Sense RBL with high trip
xpsense sense RBL VDDP VDD sg13_lv_pmos w=0.6u l=0.13u $ 4 to 1 puts the trip above VDD/2
xnsense sense RBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
xkeeper RBL sense VDDP VDD sg13_lv_pmos w=0.15u l=1u $ weak, 15 leaking ports cost 2 mV at ff

* Invert enable
xpen qenb QEN VDDP VDD sg13_lv_pmos w=0.3u l=0.13u $ rises only as the latch closes
xnen qenb QEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ qenb falls within 0.3 ns of QEN at ss, it opens the pull-up of a 1-read

* Pass sense while enabled
xpin1 pin sense VDDP VDD sg13_lv_pmos w=0.9u l=0.13u $ stack of two, held rises within 0.5 ns of qenb at ss
xpin2 held qenb pin VDD sg13_lv_pmos w=0.9u l=0.13u $ as xpin1
xnin2 held QEN nin VSS sg13_lv_nmos w=0.6u l=0.13u $ stack of two, held falls within 0.8 ns of QEN at ss
xnin1 nin sense VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ as xnin2

* Hold while disabled
xphold heldb held VDDP VDD sg13_lv_pmos w=0.6u l=0.13u $ storage inverter, drives the output stage and the keeper gates
xnhold heldb held VSS VSS sg13_lv_nmos w=0.45u l=0.13u $ pulls heldb down in a 1-read, the slower edge
xpfb1 pfb heldb VDDP VDD sg13_lv_pmos w=0.15u l=0.13u $ minimum keeper, only holds the node
xpfb2 held QEN pfb VDD sg13_lv_pmos w=0.15u l=0.13u $ minimum keeper
xnfb2 held qenb nfb VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum keeper
xnfb1 nfb heldb VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum keeper

* Drive output
xpout QOUT heldb VDDP VDD sg13_lv_pmos w=0.6u l=0.13u $ 10 fF in 1 ns at ss, no wider because the Q clamp must hold Q low against it
xnout QOUT heldb VSS VSS sg13_lv_nmos w=0.45u l=0.13u $ as xnhold, whose diffusion it shares
.ends
