* Input latch
.subckt input_latch D G Q QB VPWR VDD VSS

* local gate complement
xpg GB G VPWR VDD sg13_lv_pmos w=0.3u l=0.13u $ local G complement, drives two gates
xng GB G VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum

* Take the pin on gates only, through a clocked inverter. A pass gate would conduct from a high pin
* into the collapsed VDDP in power-down, where G and GB both sit at 0 V.
xpi1 pi D VPWR VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.054p ps=1.88u pd=0.18u $ clocked input stack at the inv PMOS width
xpi2 XB G pi VDD sg13_lv_pmos w=0.6u l=0.13u as=0.054p ad=0.204p ps=0.18u pd=1.88u $ as xpi1
xni2 XB GB ni VSS sg13_lv_nmos w=0.3u l=0.13u as=0.027p ad=0.102p ps=0.18u pd=1.28u $ stack of two at the inv NMOS width
xni1 ni D VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.027p ps=1.28u pd=0.18u $ as xni2

* true output, also the storage node; drives four NAND2 inputs or one write driver
xpq Q XB VPWR VDD sg13_lv_pmos w=0.6u l=0.13u $ inv strength, four NAND2 inputs or one write driver
xnq Q XB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ 2:1 with the PMOS

* clocked feedback, on while G is high; minimum size, since it only holds the node
xpf1 pf Q VPWR VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0135p ps=0.98u pd=0.18u $ minimum, only holds the node
xpf2 XB GB pf VDD sg13_lv_pmos w=0.15u l=0.13u as=0.0135p ad=0.051p ps=0.18u pd=0.98u $ minimum
xnf2 XB G nf VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0135p ad=0.051p ps=0.18u pd=0.98u $ minimum
xnf1 nf Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.0135p ps=0.98u pd=0.18u $ minimum

* complement output
xpqb QB Q VPWR VDD sg13_lv_pmos w=0.6u l=0.13u $ inv strength, four NAND2 inputs
xnqb QB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ 2:1 with the PMOS
.ends input_latch
