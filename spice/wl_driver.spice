* Wordline driver
.subckt wl_driver IN WL READYB VDDP VDD VSS

* first stage
xp1 mid IN VDDP VDD sg13_lv_pmos w=0.6u l=0.13u $ 2:1, drives the 2/1 um output stage
xn1 mid IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ 2:1 with the PMOS

* output stage, 13 fF wire and 16 cell gates
xp2 WL mid VDDP VDD sg13_lv_pmos w=2u l=0.13u ng=2 $ 13 fF wire and 16 pass-gate or read-port gates
xn2 WL mid VSS VSS sg13_lv_nmos w=1u l=0.13u $ half the pull-up, the fall is not critical

* Hold WL low from the always-on domain, because IN is undefined while VDDP ramps.
xnc WL READYB VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, only holds WL while the driver is unpowered
.ends wl_driver
