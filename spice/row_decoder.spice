* Row decoder
.subckt row_decoder A0 A0B A1 A1B A2 A2B A3 A3B WEN_B REN_B READYB
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDDP VDD VSS

* predecode A1 A0, active low
xlower0 A0B A1B lower0_b VDDP VDD VSS nand2
xlower1 A0 A1B lower1_b VDDP VDD VSS nand2
xlower2 A0B A1 lower2_b VDDP VDD VSS nand2
xlower3 A0 A1 lower3_b VDDP VDD VSS nand2

* predecode A3 A2, active low
xupper0 A2B A3B upper0_b VDDP VDD VSS nand2
xupper1 A2 A3B upper1_b VDDP VDD VSS nand2
xupper2 A2B A3 upper2_b VDDP VDD VSS nand2
xupper3 A2 A3 upper3_b VDDP VDD VSS nand2

* write row select, enable on the input nearest the output
xwsel0 WEN_B lower0_b upper0_b write_sel0 VDDP VDD VSS nor3
xwsel1 WEN_B lower1_b upper0_b write_sel1 VDDP VDD VSS nor3
xwsel2 WEN_B lower2_b upper0_b write_sel2 VDDP VDD VSS nor3
xwsel3 WEN_B lower3_b upper0_b write_sel3 VDDP VDD VSS nor3
xwsel4 WEN_B lower0_b upper1_b write_sel4 VDDP VDD VSS nor3
xwsel5 WEN_B lower1_b upper1_b write_sel5 VDDP VDD VSS nor3
xwsel6 WEN_B lower2_b upper1_b write_sel6 VDDP VDD VSS nor3
xwsel7 WEN_B lower3_b upper1_b write_sel7 VDDP VDD VSS nor3
xwsel8 WEN_B lower0_b upper2_b write_sel8 VDDP VDD VSS nor3
xwsel9 WEN_B lower1_b upper2_b write_sel9 VDDP VDD VSS nor3
xwsel10 WEN_B lower2_b upper2_b write_sel10 VDDP VDD VSS nor3
xwsel11 WEN_B lower3_b upper2_b write_sel11 VDDP VDD VSS nor3
xwsel12 WEN_B lower0_b upper3_b write_sel12 VDDP VDD VSS nor3
xwsel13 WEN_B lower1_b upper3_b write_sel13 VDDP VDD VSS nor3
xwsel14 WEN_B lower2_b upper3_b write_sel14 VDDP VDD VSS nor3
xwsel15 WEN_B lower3_b upper3_b write_sel15 VDDP VDD VSS nor3

* read row select
xrsel0 REN_B lower0_b upper0_b read_sel0 VDDP VDD VSS nor3
xrsel1 REN_B lower1_b upper0_b read_sel1 VDDP VDD VSS nor3
xrsel2 REN_B lower2_b upper0_b read_sel2 VDDP VDD VSS nor3
xrsel3 REN_B lower3_b upper0_b read_sel3 VDDP VDD VSS nor3
xrsel4 REN_B lower0_b upper1_b read_sel4 VDDP VDD VSS nor3
xrsel5 REN_B lower1_b upper1_b read_sel5 VDDP VDD VSS nor3
xrsel6 REN_B lower2_b upper1_b read_sel6 VDDP VDD VSS nor3
xrsel7 REN_B lower3_b upper1_b read_sel7 VDDP VDD VSS nor3
xrsel8 REN_B lower0_b upper2_b read_sel8 VDDP VDD VSS nor3
xrsel9 REN_B lower1_b upper2_b read_sel9 VDDP VDD VSS nor3
xrsel10 REN_B lower2_b upper2_b read_sel10 VDDP VDD VSS nor3
xrsel11 REN_B lower3_b upper2_b read_sel11 VDDP VDD VSS nor3
xrsel12 REN_B lower0_b upper3_b read_sel12 VDDP VDD VSS nor3
xrsel13 REN_B lower1_b upper3_b read_sel13 VDDP VDD VSS nor3
xrsel14 REN_B lower2_b upper3_b read_sel14 VDDP VDD VSS nor3
xrsel15 REN_B lower3_b upper3_b read_sel15 VDDP VDD VSS nor3

* write wordline drivers
xwwl0 write_sel0 WWL0 READYB VDDP VDD VSS wl_driver
xwwl1 write_sel1 WWL1 READYB VDDP VDD VSS wl_driver
xwwl2 write_sel2 WWL2 READYB VDDP VDD VSS wl_driver
xwwl3 write_sel3 WWL3 READYB VDDP VDD VSS wl_driver
xwwl4 write_sel4 WWL4 READYB VDDP VDD VSS wl_driver
xwwl5 write_sel5 WWL5 READYB VDDP VDD VSS wl_driver
xwwl6 write_sel6 WWL6 READYB VDDP VDD VSS wl_driver
xwwl7 write_sel7 WWL7 READYB VDDP VDD VSS wl_driver
xwwl8 write_sel8 WWL8 READYB VDDP VDD VSS wl_driver
xwwl9 write_sel9 WWL9 READYB VDDP VDD VSS wl_driver
xwwl10 write_sel10 WWL10 READYB VDDP VDD VSS wl_driver
xwwl11 write_sel11 WWL11 READYB VDDP VDD VSS wl_driver
xwwl12 write_sel12 WWL12 READYB VDDP VDD VSS wl_driver
xwwl13 write_sel13 WWL13 READYB VDDP VDD VSS wl_driver
xwwl14 write_sel14 WWL14 READYB VDDP VDD VSS wl_driver
xwwl15 write_sel15 WWL15 READYB VDDP VDD VSS wl_driver

* read wordline drivers
xrwl0 read_sel0 RWL0 READYB VDDP VDD VSS wl_driver
xrwl1 read_sel1 RWL1 READYB VDDP VDD VSS wl_driver
xrwl2 read_sel2 RWL2 READYB VDDP VDD VSS wl_driver
xrwl3 read_sel3 RWL3 READYB VDDP VDD VSS wl_driver
xrwl4 read_sel4 RWL4 READYB VDDP VDD VSS wl_driver
xrwl5 read_sel5 RWL5 READYB VDDP VDD VSS wl_driver
xrwl6 read_sel6 RWL6 READYB VDDP VDD VSS wl_driver
xrwl7 read_sel7 RWL7 READYB VDDP VDD VSS wl_driver
xrwl8 read_sel8 RWL8 READYB VDDP VDD VSS wl_driver
xrwl9 read_sel9 RWL9 READYB VDDP VDD VSS wl_driver
xrwl10 read_sel10 RWL10 READYB VDDP VDD VSS wl_driver
xrwl11 read_sel11 RWL11 READYB VDDP VDD VSS wl_driver
xrwl12 read_sel12 RWL12 READYB VDDP VDD VSS wl_driver
xrwl13 read_sel13 RWL13 READYB VDDP VDD VSS wl_driver
xrwl14 read_sel14 RWL14 READYB VDDP VDD VSS wl_driver
xrwl15 read_sel15 RWL15 READYB VDDP VDD VSS wl_driver
.ends row_decoder
