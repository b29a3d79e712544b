* switch on-resistance against the gate high level
*-------------------------------------------------------------------------------
* sw_gate_level.sp   sw_in_16 and sw_ref_16 resistance against gate level
*-------------------------------------------------------------------------------

.include ../spice/sw_in.spice
.include ../spice/sw_ref.spice

* supply, well and the swept nmos gate level, pmos gate at 0 V
vvddh   vddh     0  {vddh}
vgate   on       0  dc {vddh}
vgateb  on_b     0  0

* sw_in_16 at 1.6 V, sw_ref_16 VREFP at 1.2 V and VREFN at 0 V
* Each plate is held 1 mV off its source, so the probe current gives the
* small-signal on-resistance.
vvin    in       0  1.6
vd_in   bot_in   in     dc 1m
xsw_in  bot_in in on on_b vddh 0  sw_in_16
vvrefp  vrefp    0  1.2
vd_p    bot_p    vrefp  dc 1m
xsw_p   bot_p vrefp 0 on 0 0  sw_ref_16
vd_n    bot_n    0      dc 1m
xsw_n   bot_n 0 0 0 on 0  sw_ref_16

.control
dc vgate 2.4 3.6 0.05
let ron_in = 1m / abs(i(vd_in))
let ron_p  = 1m / abs(i(vd_p))
let ron_n  = 1m / abs(i(vd_n))

* table
echo "gate (V)   sw_in_16 at 1.6 V   VREFP   VREFN (ohm)"
let k = 0
while k < length(ron_in)
  let g_k = v(on)[k]
  let a_k = ron_in[k]
  let b_k = ron_p[k]
  let c_k = ron_n[k]
  echo "  $&g_k  $&a_k  $&b_k  $&c_k"
  let k = k + 1
end

* lowest gate level that keeps sw_in_16 within 400 ohm
meas dc gate_for_400_v when ron_in=400
let ron_at_3v3 = ron_in[18]
echo "sw_in_16_ron_at_3v3_ohm = $&ron_at_3v3"
.endc

.end
