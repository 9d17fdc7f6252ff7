assist_plates: plate lines of the assist select at one code, driven from a kit inverter chain

.include ../spice/inv.spice
.include ../spice/inv_x4.spice

* supply, also the periphery rail
vdd vdd 0 {vdd}

* kick from a 1000 Ohm source through an inverter and a four-times inverter, 30 ns period
vkick kick_source 0 pulse(0 {vdd} 5n 100p 100p 10n 30n)
rkick kick_source kick_in 1000
xkick_first kick_in kick_b vdd vdd 0 inv
xkick_drive kick_b kick_inverted vdd vdd 0 inv_x4
xkick_last kick_inverted kick vdd vdd 0 inv_x4

* code pins behind 1000 Ohm
vassist0 assist0_source 0 {vdd*(assist-2*floor(assist/2))}
rassist0 assist0_source assist0 1000
vassist1 assist1_source 0 {vdd*floor(assist/2)}
rassist1 assist1_source assist1 1000

xdut assist0 assist1 kick kicka kickb kickc vdd vdd 0 assist_select

* Load each plate line with 16 columns' units of its group to ground (4, 5 and 3 units of 2.76 fF),
* their extracted plate wire (3.02, 3.29 and 2.25 fF a column) and 15 fF of strap. To ground is
* the heavier case, because the units really see NBL, which moves with the plates.
cload_kicka kicka 0 240f
cload_kickb kickb 0 289f
cload_kickc kickc 0 184f

.csparam vdd_value={vdd}
.csparam code={assist}

.control
set num_threads=1
save v(kick) v(kicka) v(kickb) v(kickc)
tran 10p 50n 0 0.1n

* measure the second kick, KICK rising at 35 ns
let high = 0.9*vdd_value
let half = 0.5*vdd_value
let low = 0.1*vdd_value
meas tran kicka_high when v(kicka)=$&high fall=1 td=34n
meas tran kicka_low when v(kicka)=$&low fall=1 td=34n
meas tran kicka_half when v(kicka)=$&half fall=1 td=34n
let fall = kicka_low - kicka_high
let first = kicka_half
let last = kicka_half

* take group B from code 2 and group C at code 3
if code >= 2
  meas tran kickb_high when v(kickb)=$&high fall=1 td=34n
  meas tran kickb_low when v(kickb)=$&low fall=1 td=34n
  meas tran kickb_half when v(kickb)=$&half fall=1 td=34n
  if kickb_low - kickb_high > fall
    let fall = kickb_low - kickb_high
  end
  if kickb_half < first
    let first = kickb_half
  end
  if kickb_half > last
    let last = kickb_half
  end
end
if code >= 3
  meas tran kickc_high when v(kickc)=$&high fall=1 td=34n
  meas tran kickc_low when v(kickc)=$&low fall=1 td=34n
  meas tran kickc_half when v(kickc)=$&half fall=1 td=34n
  if kickc_low - kickc_high > fall
    let fall = kickc_low - kickc_high
  end
  if kickc_half < first
    let first = kickc_half
  end
  if kickc_half > last
    let last = kickc_half
  end
end

let plate_fall_ns = fall*1e9
let group_skew_ns = (last - first)*1e9
echo "plate_fall_ns = $&plate_fall_ns"
echo "group_skew_ns = $&group_skew_ns"
.endc

.end
