* Periphery header
.subckt header PDL VDD VDDP VSS

* Switch the periphery rail
* L of 0.25u gives the least on-resistance for the standby leakage. Fingers stay at 10 um, because
* the PMOS model loses most of its current on single fingers wider than about 15 um.
xswitch VDDP PDL VDD VDD sg13_lv_pmos w=520u l=0.25u ng=52 $ 16 Ohm at ss, 3.6 nA off at tt

* Discharge the rail in power-down
xdischarge VDDP PDL VSS VSS sg13_lv_nmos w=2u l=0.13u $ 1.5 pF to 5 % in 14 ns at ss
.ends
