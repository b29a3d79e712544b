* sw_in_4 on-resistance at 1.6 V
*-------------------------------------------------------------------------------
* sw_in_4_ron.sp   sw_in_4 on-resistance at the top of range B
*-------------------------------------------------------------------------------

.include ../spice/sw_in.spice

* supply and gates, nmos gate at VDDH and pmos gate at 0 V
vvddh   vddh     0  {vddh}

* input at 1.6 V, bottom plate 1 mV above it
vvin    in       0  1.6
vprobe  bot      in  dc 1m
xdut    bot in vddh 0 vddh 0  sw_in_4

.control
op
let ron = 1m / abs(i(vprobe))
echo "ron_ohm = $&ron"
.endc

.end
