* 8T bitcell
.subckt bitcell WBL WBLB RBL WWL RWL VDDA VSS

* Storage core
* Diffusions shared with the mirrored neighbour or the next device get half of a 0.38 um gap.
xpu1 q qb VDDA VDDA sg13_lv_pmos w=0.15u l=0.2u as=0.0285p ad=0.051p ps=0.53u pd=0.98u $ weakest, long for write
xpd1 q qb VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0285p ad=0.0285p ps=0.53u pd=0.53u $ minimum
xpu2 qb q VDDA VDDA sg13_lv_pmos w=0.15u l=0.2u as=0.0285p ad=0.051p ps=0.53u pd=0.98u $ weakest, long for write
xpd2 qb q VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0285p ad=0.0285p ps=0.53u pd=0.53u $ minimum

* Write access
* Keep the pass gates at minimum width. With the wordline low and its bitline at -0.28 V, each
* one leaks about 1 uA into NBL at ff and 85 C, and that charge comes out of the kick.
xpg1 WBL WWL q VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0285p ad=0.0285p ps=0.53u pd=0.53u $ minimum
xpg2 WBLB WWL qb VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0285p ad=0.0285p ps=0.53u pd=0.53u $ minimum

* Read port
xrpd rmid qb VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.076p ad=0.076p ps=0.78u pd=0.78u $ RBL trip in 1.7 ns at ss
xrpg RBL RWL rmid VSS sg13_lv_nmos w=0.4u l=0.13u as=0.076p ad=0.076p ps=0.78u pd=0.78u $ same as RPD
.ends
