control_kick: write cycles of the control with the assist select and 16 columns as lumped loads

.include ../spice/assist_select.spice
.include ../spice/inv.spice
.include ../spice/nand2.spice
.include ../spice/nor2.spice

* supply, also the periphery rail
vdd vdd 0 {vdd}

* clock of the macro benches behind 1000 Ohm, 100 ps edges
vclk clk_source 0 pulse(0 {vdd} 30n 100p 100p 14.9n 30n)
rclk clk_source clk 1000

* latched CE and WE, READY and the code, all held high behind 1000 Ohm
vcel cel_source 0 {vdd}
rcel cel_source cel 1000
vwel wel_source 0 {vdd}
rwel wel_source wel 1000
vready ready_source 0 {vdd}
rready ready_source ready 1000
vassist0 assist0_source 0 {vdd*(assist-2*floor(assist/2))}
rassist0 assist0_source assist0 1000
vassist1 assist1_source 0 {vdd*floor(assist/2)}
rassist1 assist1_source assist1 1000

xdut clk cel wel ready latch preb wen wen_b ren_b qen clamp kick vdd vdd 0 control
xassist assist0 assist1 kick kicka kickb kickc vdd vdd 0 assist_select

* gate loads of 16 columns, 16 wordline NOR3 per enable and 22 input latches
xload_wen_p vdd wen vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=8
xload_wen_n 0 wen 0 0 sg13_lv_nmos w=9.6u l=0.13u ng=8
xload_clamp 0 clamp 0 0 sg13_lv_nmos w=9.6u l=0.13u ng=8
xload_preb vdd preb vdd vdd sg13_lv_pmos w=24u l=0.13u ng=16
xload_qen_p vdd qen vdd vdd sg13_lv_pmos w=7.2u l=0.13u ng=8
xload_qen_n 0 qen 0 0 sg13_lv_nmos w=19.2u l=0.13u ng=16
xload_latch_p vdd latch vdd vdd sg13_lv_pmos w=19.8u l=0.13u ng=22
xload_latch_n 0 latch 0 0 sg13_lv_nmos w=6.6u l=0.13u ng=22
xload_wen_b_p vdd wen_b vdd vdd sg13_lv_pmos w=14.4u l=0.13u ng=16
xload_wen_b_n 0 wen_b 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16
xload_ren_b_p vdd ren_b vdd vdd sg13_lv_pmos w=14.4u l=0.13u ng=16
xload_ren_b_n 0 ren_b 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16

* Load each plate line with 16 columns' units of its group to ground (4, 5 and 3 units of 2.76 fF),
* their extracted plate wire (3.02, 3.29 and 2.25 fF a column) and 15 fF of strap. To ground is
* the heavier case, because the units really see NBL, which moves with the plates.
cload_kicka kicka 0 240f
cload_kickb kickb 0 289f
cload_kickc kickc 0 184f

* extracted column wire on the other lines, 16 columns, and 15 fF of strap each
cload_wen wen 0 67f
cload_clamp clamp 0 45f
cload_preb preb 0 33f
cload_qen qen 0 117f
cload_latch latch 0 15f
cload_wen_b wen_b 0 15f
cload_ren_b ren_b 0 15f

.csparam vdd_value={vdd}

.control
set num_threads=1
save v(clk) v(wen) v(clamp) v(kicka) v(kickb) v(kickc)
tran 20p 80n 0 0.2n

* measure the second write cycle, CLK rising at 60 ns
let half = vdd_value/2
meas tran clk_rise when v(clk)=$&half rise=1 td=59n
meas tran clk_fall when v(clk)=$&half fall=1 td=59n
meas tran wen_rise when v(wen)=$&half rise=1 td=59n
meas tran clamp_fall when v(clamp)=$&half fall=1 td=59n
meas tran kicka_fall when v(kicka)=$&half fall=1 td=59n
meas tran kickb_fall when v(kickb)=$&half fall=1 td=59n
meas tran kickc_fall when v(kickc)=$&half fall=1 td=59n

* take the latest plate
let latest = kicka_fall
if kickb_fall > latest
  let latest = kickb_fall
end
if kickc_fall > latest
  let latest = kickc_fall
end

let kick_lead_ns = (clk_fall - latest)*1e9
let wen_to_kick_ns = (latest - wen_rise)*1e9
let clamp_release_ns = (clamp_fall - clk_rise)*1e9
let kick_after_clamp_ns = (latest - clamp_fall)*1e9
echo "kick_lead_ns = $&kick_lead_ns"
echo "wen_to_kick_ns = $&wen_to_kick_ns"
echo "clamp_release_ns = $&clamp_release_ns"
echo "kick_after_clamp_ns = $&kick_after_clamp_ns"
.endc

.end
