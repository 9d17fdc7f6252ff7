Power control READY delay
.include ../spice/power_control.spice
.include ../spice/header.spice

.param period = 30n
.param edge = 100p

* Supply
vvdd vdd 0 {vdd}

* Power control under test
xdut pd clk pdl ready readyb vdd 0 power_control

* Clock and PD behind 1000 Ohm
* PD is high from the start and is released just after CLK falls at 60 ns, as the sequencer's
* falling-edge register does.
vclk clk_source 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
rclk clk_source clk 1000
vpd pd_source 0 pwl(0 {vdd} 60.2n {vdd} {60.2n+edge} 0)
rpd pd_source pd 1000
cwire_clk clk 0 13f
cwire_pd pd 0 4f

* Load PDL with the header and its rail
xheader pdl vdd vddp 0 header
cload_vddp vddp 0 1.5p

* Load READY with the control's enable gates and READYB with the 16 Q clamps and the enable gates
cload_ready ready 0 20f
cload_readyb readyb 0 150f

.control
set num_threads=1
save v(vdd) v(pd) v(ready) v(vddp)
tran 20p 120n

* Time READY from the release of PD
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran ready_delay trig v(pd) val=$&half fall=1 targ v(ready) val=$&half rise=1 td=60n
let ready_ns = ready_delay * 1e9
echo "ready_ns = $&ready_ns"

* Time the rail from the release to 95 % of VDD, which READY must follow
let high = supply * 0.95
meas tran rail_up trig v(pd) val=$&half fall=1 targ v(vddp) val=$&high rise=1 td=60n
let vddp_rise_ns = rail_up * 1e9
echo "vddp_rise_ns = $&vddp_rise_ns"
.endc

.end
