* Single-ended read sense
.subckt read_sense RBL QEN QOUT VDDP VDD VSS

* Sense RBL with high trip
xpsense sense RBL VDDP VDD sg13_lv_pmos w=0.6u l=0.13u $ 4 to 1 puts the trip above VDD/2
xnsense sense RBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
xkeeper RBL sense VDDP VDD sg13_lv_pmos w=0.15u l=1u $ weak, 15 leaking ports cost 2 mV at ff

* Invert enable
xpen qenb QEN VDDP VDD sg13_lv_pmos w=0.3u l=0.13u $ local QEN complement, minimum
xnen qenb QEN VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum

* Pass sense while enabled
xpin1 pin sense VDDP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.68u $ clocked input stage, drives only the held node
xpin2 held qenb pin VDD sg13_lv_pmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u $ in series, as xpin1
xnin2 held QEN nin VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0285p ad=0.051p ps=0.53u pd=0.98u $ minimum
xnin1 nin sense VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u $ minimum

* Hold while disabled
xphold heldb held VDDP VDD sg13_lv_pmos w=0.3u l=0.13u $ storage inverter, drives the keeper and the output stage
xnhold heldb held VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
xpfb1 pfb heldb VDDP VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u $ minimum keeper, only holds the node
xpfb2 held QEN pfb VDD sg13_lv_pmos w=0.15u l=0.13u as=0.0285p ad=0.051p ps=0.53u pd=0.98u $ minimum keeper
xnfb2 held qenb nfb VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0285p ad=0.051p ps=0.53u pd=0.98u $ minimum keeper
xnfb1 nfb heldb VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u $ minimum keeper

* Drive output
xpout QOUT heldb VDDP VDD sg13_lv_pmos w=0.6u l=0.13u $ 10 fF in 1 ns at ss
xnout QOUT heldb VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ half the pull-up, 10 fF and the Q clamp drain
.ends
