* Single-ended read sense
.subckt read_sense RBL QEN QOUT VDDP VDD VSS

* Sense RBL with high trip
xpsense sense RBL VDDP VDD sg13_lv_pmos w=0.6u l=0.13u $ 4 to 1 puts the trip above VDD/2
xnsense sense RBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
xkeeper RBL sense VDDP VDD sg13_lv_pmos w=0.15u l=1u $ weak, 15 leaking ports cost 2 mV at ff

* Invert enable
xpen qenb QEN VDDP VDD sg13_lv_pmos w=0.3u l=0.13u $ rises only as the latch closes
xnen qenb QEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ opens the pull-up in a 1-read, qenb falls 0.45 ns after QEN at ss

* Pass sense while enabled
xpin1 pin sense VDDP VDD sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.171p ps=2.48u pd=1.28u $ stack of two, held rises 0.6 ns after qenb at ss
xpin2 held qenb pin VDD sg13_lv_pmos w=0.9u l=0.13u as=0.171p ad=0.306p ps=1.28u pd=2.48u $ as xpin1
xnin2 held QEN nin VSS sg13_lv_nmos w=0.6u l=0.13u as=0.114p ad=0.204p ps=0.98u pd=1.88u $ stack of two, held falls 0.8 ns after QEN at ss
xnin1 nin sense VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.114p ps=1.88u pd=0.98u $ as xnin2

* Hold while disabled
xphold heldb held VDDP VDD sg13_lv_pmos w=0.6u l=0.13u $ storage inverter, drives the output stage and the keeper gates
xnhold heldb held VSS VSS sg13_lv_nmos w=0.45u l=0.13u $ pulls heldb down in a 1-read, the slower edge
xpfb1 pfb heldb VDDP VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u $ minimum keeper, only holds the node
xpfb2 held QEN pfb VDD sg13_lv_pmos w=0.15u l=0.13u as=0.0285p ad=0.051p ps=0.53u pd=0.98u $ minimum keeper
xnfb2 held qenb nfb VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0285p ad=0.051p ps=0.53u pd=0.98u $ minimum keeper
xnfb1 nfb heldb VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u $ minimum keeper

* Drive output
xpout QOUT heldb VDDP VDD sg13_lv_pmos w=0.6u l=0.13u $ 10 fF in 1 ns at ss, no wider because the Q clamp must hold Q low against it
xnout QOUT heldb VSS VSS sg13_lv_nmos w=0.45u l=0.13u $ as xnhold, whose diffusion it shares
.ends
