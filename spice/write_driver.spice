* Negative-bitline write driver
.subckt write_driver WBL WBLB DIN WEN CLAMP KICK1 KICK2 VDDP VDD VSS

* Invert data
xpinv dinb DIN VDDP VDD sg13_lv_pmos w=0.3u l=0.13u $ data complement, drives one 0.6 um gate
xninv dinb DIN VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ 2:1 with the PMOS

* Pull low bitline to NBL
xndwbl WBL dinb pwbl VSS sg13_lv_nmos w=0.6u l=0.13u as=0.114p ad=0.204p ps=0.98u pd=1.88u $ low bitline within 3 mV of VSS at the kick
xnewbl pwbl WEN nbl VSS sg13_lv_nmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u $ source shared on NBL
xndwblb WBLB DIN pwblb VSS sg13_lv_nmos w=0.6u l=0.13u as=0.114p ad=0.204p ps=0.98u pd=1.88u $ as WBL side
xnewblb pwblb WEN nbl VSS sg13_lv_nmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u $ source shared on NBL

* Hold high bitline
xpkwbl WBL WBLB VDDP VDD sg13_lv_pmos w=0.3u l=0.13u $ on once WBLB falls
xpkwblb WBLB WBL VDDP VDD sg13_lv_pmos w=0.3u l=0.13u $ on once WBL falls

* Clamp NBL
* Once the clamp is off NBL floats, and a cell that has not flipped feeds its pull-up current into
* it. At 1.32 V a wordline still ramping after the kick lets NBL charge to +0.7 V and the write
* fails, so the wordline must be fully up before the clamp falls.
xclamp nbl CLAMP VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ turn-off charge about 0.45 % of VDD

* Kick units and ballast
* Every unit is 2.1 um square (about 7 fF). The ratio gives code 2 about 25 % of VDD with the wordline
* low; in a real write the selected cell drains part of the kick, which leaves about 20 % on NBL.
* The node stays about 80 % MIM.
xkick1 nbl KICK1 cap_cmim w=2.1u l=2.1u $ one unit
xkick2a nbl KICK2 cap_cmim w=2.1u l=2.1u $ three units
xkick2b nbl KICK2 cap_cmim w=2.1u l=2.1u $ three units
xkick2c nbl KICK2 cap_cmim w=2.1u l=2.1u $ three units
xballast nbl VSS cap_cmim w=5.05u l=5.05u $ about 39 fF
.ends
