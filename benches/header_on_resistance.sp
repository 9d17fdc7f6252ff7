Header on resistance and rail discharge
.include ../spice/header.spice

.param load = 2m

* Supply
vvdd vdd 0 {vdd}

* Header under test
xdut pdl vdd vddp 0 header

* Drive the gate low, then turn the switch off at 50 ns
vpdl pdl_source 0 pwl(0 0 50n 0 50.1n {vdd})
rpdl pdl_source pdl 1000

* Load the rail with the periphery's current and capacitance
* The load current stops as the switch turns off, so the rail then falls by the discharge device alone.
iload vddp 0 pwl(0 0 5n {load} 50n {load} 50.1n 0)
cload_vddp vddp 0 1.5p

.control
set num_threads=1
save v(vdd) v(vddp) v(pdl)
tran 20p 100n

* Measure the drop across the switch at the load current
meas tran supply find v(vdd) at=45n
meas tran rail find v(vddp) at=45n
let on_ohm = (supply - rail) / 2m
echo "on_ohm = $&on_ohm"

* Time the discharge from PDL rising to VDDP at 5 % of VDD
let half = supply / 2
let floor = supply * 0.05
meas tran discharge trig v(pdl) val=$&half rise=1 targ v(vddp) val=$&floor fall=1
let discharge_ns = discharge * 1e9
echo "discharge_ns = $&discharge_ns"
.endc

.end
