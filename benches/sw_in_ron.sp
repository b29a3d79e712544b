* sw_in on-resistance against input voltage
*-------------------------------------------------------------------------------
* sw_in_ron.sp   sw_in_16 and sw_in_1 on-resistance over the input range
*-------------------------------------------------------------------------------

.include ../spice/sw_in.spice

* supplies, gates held on at the VDDH rails as phase_drive leaves them
vvddh   vddh     0  {vddh}
vgate   on       0  {vddh}
vgateb  on_b     0  0

* devices under test
* Each bottom plate is held 1 mV above the swept input, so the current through
* the probe source gives the small-signal on-resistance at that input.
vvin    in       0      dc 0
vd16    bot16    in     dc 1m
vd1     bot1     in     dc 1m
xsw16   bot16 in on on_b vddh 0  sw_in_16
xsw1    bot1  in on on_b vddh 0  sw_in_1

.save v(in) v(on) v(on_b) i(vd16) i(vd1)

.control
dc vvin 0 1.6 0.1

let ron16 = 1m / abs(i(vd16))
let ron1  = 1m / abs(i(vd1))
let ron1_scaled = ron1 / 16

* table
echo "sw_in on-resistance (ohm) against input (V)"
echo "  vin     sw_in_16   sw_in_1   sw_in_1/16"
let k = 0
while k < length(ron16)
  let vin_k = v(in)[k]
  let r16_k = ron16[k]
  let r1_k  = ron1[k]
  let r1s_k = ron1_scaled[k]
  echo "  $&vin_k  $&r16_k  $&r1_k  $&r1s_k"
  let k = k + 1
end

* figures
let ron_max = vecmax(ron16)
let ron_min = vecmin(ron16)
let ron_mid = ron16[8]
let ron_spread = ron_max - ron_min
let ron1_max = vecmax(ron1_scaled)
echo "ron_max_ohm = $&ron_max"
echo "ron_min_ohm = $&ron_min"
echo "ron_at_0v8_ohm = $&ron_mid"
echo "ron_spread_ohm = $&ron_spread"
echo "ron_unit_max_scaled_ohm = $&ron1_max"
.endc

.end
