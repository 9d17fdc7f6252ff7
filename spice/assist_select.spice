* Assist select
.subckt assist_select ASSIST0 ASSIST1 KICK KICKA KICKB KICKC VDDP VDD VSS

* Decode the static code
xany_b ASSIST0 ASSIST1 any_b VDDP VDD VSS nor2
xany any_b any VDDP VDD VSS inv
xboth_b ASSIST0 ASSIST1 both_b VDDP VDD VSS nand2
xboth both_b both VDDP VDD VSS inv

* KICKA plates, codes 1 to 3, three units per column
xselecta KICK any selecta_b VDDP VDD VSS nand2
xbuffera0 selecta_b selecta VDDP VDD VSS inv_x4
xbuffera1 selecta_b selecta VDDP VDD VSS inv_x4
xdrivea0 selecta KICKA VDDP VDD VSS inv_x16
xdrivea1 selecta KICKA VDDP VDD VSS inv_x16
xdrivea2 selecta KICKA VDDP VDD VSS inv_x16

* KICKB plates, codes 2 and 3, three units per column
xselectb KICK ASSIST1 selectb_b VDDP VDD VSS nand2
xbufferb0 selectb_b selectb VDDP VDD VSS inv_x4
xbufferb1 selectb_b selectb VDDP VDD VSS inv_x4
xdriveb0 selectb KICKB VDDP VDD VSS inv_x16
xdriveb1 selectb KICKB VDDP VDD VSS inv_x16
xdriveb2 selectb KICKB VDDP VDD VSS inv_x16

* KICKC plates, code 3, two units per column
xselectc KICK both selectc_b VDDP VDD VSS nand2
xbufferc0 selectc_b selectc VDDP VDD VSS inv_x4
xdrivec0 selectc KICKC VDDP VDD VSS inv_x16
xdrivec1 selectc KICKC VDDP VDD VSS inv_x16
.ends assist_select
