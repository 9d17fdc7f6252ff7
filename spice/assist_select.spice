* Assist select
.subckt assist_select ASSIST0 ASSIST1 KICK KICK1 KICK2 VDDP VDD VSS

* KICK1 plates, one unit per column
xselect1 KICK ASSIST0 select1_b VDDP VDD VSS nand2
xbuffer1 select1_b select1 VDDP VDD VSS inv_x4
xdrive1 select1 KICK1 VDDP VDD VSS inv_x16

* KICK2 plates, three units per column
xselect2 KICK ASSIST1 select2_b VDDP VDD VSS nand2
xbuffer2a select2_b select2 VDDP VDD VSS inv_x4
xbuffer2b select2_b select2 VDDP VDD VSS inv_x4
xdrive2a select2 KICK2 VDDP VDD VSS inv_x16
xdrive2b select2 KICK2 VDDP VDD VSS inv_x16
xdrive2c select2 KICK2 VDDP VDD VSS inv_x16
.ends assist_select
