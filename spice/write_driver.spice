* Negative-bitline write driver
.subckt write_driver WBL WBLB DIN WEN CLAMP KICKA KICKB KICKC VDDP VDD VSS

* Invert data
xpinv dinb DIN VDDP VDD sg13_lv_pmos w=0.3u l=0.13u $ data complement, drives one NAND2 input
xninv dinb DIN VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ 2:1 with the PMOS

* Select the low bitline
xpsel_wbl sel_wblb dinb VDDP VDD sg13_lv_pmos w=0.3u l=0.13u $ drives one gate-driver inverter
xpsel_wbl_en sel_wblb WEN VDDP VDD sg13_lv_pmos w=0.3u l=0.13u $ as xpsel_wbl
xnsel_wbl sel_wblb dinb sel_wbl_mid VSS sg13_lv_nmos w=0.3u l=0.13u as=0.027p ad=0.057p ps=0.18u pd=0.68u $ stack of two
xnsel_wbl_en sel_wbl_mid WEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.027p ps=0.68u pd=0.18u $ stack of two
xpsel_wblb sel_wblbb DIN VDDP VDD sg13_lv_pmos w=0.3u l=0.13u $ as WBL side
xpsel_wblb_en sel_wblbb WEN VDDP VDD sg13_lv_pmos w=0.3u l=0.13u $ as WBL side
xnsel_wblb sel_wblbb DIN sel_wblb_mid VSS sg13_lv_nmos w=0.3u l=0.13u as=0.027p ad=0.057p ps=0.18u pd=0.68u $ as WBL side
xnsel_wblb_en sel_wblb_mid WEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.027p ps=0.68u pd=0.18u $ as WBL side

* Drive the pull-down gates
* The gate drivers return to NBL, not VSS, so that the off pull-down keeps its gate at its source
* while NBL is below ground. A VSS return would give it Vgs = |NBL| and a leak of about 7 uA/um
* at ff and 85 C into NBL.
xpgate_wbl gate_wbl sel_wblb VDDP VDD sg13_lv_pmos w=0.6u l=0.13u $ 1.6 um pull-down gate in 0.2 ns at ss
xngate_wbl gate_wbl sel_wblb nbl VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, leaks about 1 uA into NBL at ff when off
xpgate_wblb gate_wblb sel_wblbb VDDP VDD sg13_lv_pmos w=0.6u l=0.13u $ as WBL side
xngate_wblb gate_wblb sel_wblbb nbl VSS sg13_lv_nmos w=0.15u l=0.13u $ as WBL side

* Pull low bitline to NBL
* One device per bitline, about 450 Ohm against the 7.5 kOhm of the written cell, so the bitline
* follows NBL to within 6 % in a real write.
xpdwbl WBL gate_wbl nbl VSS sg13_lv_nmos w=2.4u l=0.13u ng=2 $ about 300 Ohm
xpdwblb WBLB gate_wblb nbl VSS sg13_lv_nmos w=2.4u l=0.13u ng=2 $ as xpdwbl

* Hold high bitline
* Each hold is selected by data with the opposite pull-down, so it holds the high bitline at VDDP
* from the start of the write phase against the flipping cell. In idle both are off and the
* precharge holds the bitlines.
xphwbl WBL sel_wblbb VDDP VDD sg13_lv_pmos w=0.6u l=0.13u $ widest in the row, keeps the high bitline within 15 % of VDD
xphwblb WBLB sel_wblb VDDP VDD sg13_lv_pmos w=0.6u l=0.13u $ as xphwbl

* Clamp NBL
* Once the clamp is off NBL floats, and a cell that has not flipped feeds its pull-up current into
* it. At 1.32 V a wordline still ramping after the kick lets NBL charge to +0.7 V and the write
* fails, so the wordline must be fully up before the clamp falls.
xclamp nbl CLAMP VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ drains NBL before the kick; a wider clamp leaks into the negative NBL and leaves more turn-off charge

* Kick units
* Every capacitor on NBL is the same 1.305 um unit (about 2.8 fF), so the code ratios follow unit
* matching and the kit's cap corners move both sides together. Thermometer groups of 4, 5 and 3
* units give codes 1 to 3 about 9.6, 21 and 28 % of VDD on the idle written bitline.
xkicka0 nbl KICKA cap_cmim w=1.305u l=1.305u $ group A, codes 1 to 3
xkicka1 nbl KICKA cap_cmim w=1.305u l=1.305u $ group A
xkicka2 nbl KICKA cap_cmim w=1.305u l=1.305u $ group A
xkicka3 nbl KICKA cap_cmim w=1.305u l=1.305u $ group A
xkickb0 nbl KICKB cap_cmim w=1.305u l=1.305u $ group B, codes 2 and 3
xkickb1 nbl KICKB cap_cmim w=1.305u l=1.305u $ group B
xkickb2 nbl KICKB cap_cmim w=1.305u l=1.305u $ group B
xkickb3 nbl KICKB cap_cmim w=1.305u l=1.305u $ group B
xkickb4 nbl KICKB cap_cmim w=1.305u l=1.305u $ group B
xkickc0 nbl KICKC cap_cmim w=1.305u l=1.305u $ group C, code 3
xkickc1 nbl KICKC cap_cmim w=1.305u l=1.305u $ group C
xkickc2 nbl KICKC cap_cmim w=1.305u l=1.305u $ group C

* Ballast units
* The wiring, bitline and junctions on NBL (about 30 fF) are not moved by the cap corners, so the
* spread of every code grows with their share of the node, and the leakage into the negative NBL
* at ff and 85 C grows as the node gets lighter. Nineteen units centre code 2 between its lower
* limit at ff (bcs MIM) and the -0.30 V floor at ss (wcs MIM) and 1.32 V. Fewer units save plate
* charge but widen that spread past the window.
xballast0 nbl VSS cap_cmim w=1.305u l=1.305u $ ballast unit
xballast1 nbl VSS cap_cmim w=1.305u l=1.305u $ ballast unit
xballast2 nbl VSS cap_cmim w=1.305u l=1.305u $ ballast unit
xballast3 nbl VSS cap_cmim w=1.305u l=1.305u $ ballast unit
xballast4 nbl VSS cap_cmim w=1.305u l=1.305u $ ballast unit
xballast5 nbl VSS cap_cmim w=1.305u l=1.305u $ ballast unit
xballast6 nbl VSS cap_cmim w=1.305u l=1.305u $ ballast unit
xballast7 nbl VSS cap_cmim w=1.305u l=1.305u $ ballast unit
xballast8 nbl VSS cap_cmim w=1.305u l=1.305u $ ballast unit
xballast9 nbl VSS cap_cmim w=1.305u l=1.305u $ ballast unit
xballast10 nbl VSS cap_cmim w=1.305u l=1.305u $ ballast unit
xballast11 nbl VSS cap_cmim w=1.305u l=1.305u $ ballast unit
xballast12 nbl VSS cap_cmim w=1.305u l=1.305u $ ballast unit
xballast13 nbl VSS cap_cmim w=1.305u l=1.305u $ ballast unit
xballast14 nbl VSS cap_cmim w=1.305u l=1.305u $ ballast unit
xballast15 nbl VSS cap_cmim w=1.305u l=1.305u $ ballast unit
xballast16 nbl VSS cap_cmim w=1.305u l=1.305u $ ballast unit
xballast17 nbl VSS cap_cmim w=1.305u l=1.305u $ ballast unit
xballast18 nbl VSS cap_cmim w=1.305u l=1.305u $ ballast unit
.ends
