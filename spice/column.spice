* Bitline column
.subckt column WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13
+ WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13
+ RWL14 RWL15 PREB DIN WEN CLAMP KICKA KICKB KICKC QEN QOUT VDDP VDD VSS

* Cells
xcell0 wbl wblb rbl WWL0 RWL0 VDD VSS bitcell
xcell1 wbl wblb rbl WWL1 RWL1 VDD VSS bitcell
xcell2 wbl wblb rbl WWL2 RWL2 VDD VSS bitcell
xcell3 wbl wblb rbl WWL3 RWL3 VDD VSS bitcell
xcell4 wbl wblb rbl WWL4 RWL4 VDD VSS bitcell
xcell5 wbl wblb rbl WWL5 RWL5 VDD VSS bitcell
xcell6 wbl wblb rbl WWL6 RWL6 VDD VSS bitcell
xcell7 wbl wblb rbl WWL7 RWL7 VDD VSS bitcell
xcell8 wbl wblb rbl WWL8 RWL8 VDD VSS bitcell
xcell9 wbl wblb rbl WWL9 RWL9 VDD VSS bitcell
xcell10 wbl wblb rbl WWL10 RWL10 VDD VSS bitcell
xcell11 wbl wblb rbl WWL11 RWL11 VDD VSS bitcell
xcell12 wbl wblb rbl WWL12 RWL12 VDD VSS bitcell
xcell13 wbl wblb rbl WWL13 RWL13 VDD VSS bitcell
xcell14 wbl wblb rbl WWL14 RWL14 VDD VSS bitcell
xcell15 wbl wblb rbl WWL15 RWL15 VDD VSS bitcell

* Periphery
xpre wbl wblb rbl PREB VDDP VDD precharge
xwd wbl wblb DIN WEN CLAMP KICKA KICKB KICKC VDDP VDD VSS write_driver
xrs rbl QEN QOUT VDDP VDD VSS read_sense
.ends
