* sw_cm_4 on-resistance at 0.8 V
*-------------------------------------------------------------------------------
* sw_cm_4_ron.sp   sw_cm_4 on-resistance at VCMB
*-------------------------------------------------------------------------------

.include ../spice/sw_cm.spice

* supply, gate at VDDH
vvddh   vddh     0  {vddh}

* VCMB at 0.8 V, bottom plate 1 mV above it
vvcmb   vcmb     0  0.8
vprobe  bot      vcmb  dc 1m
xdut    bot vcmb vddh 0  sw_cm_4

.control
op
let ron = 1m / abs(i(vprobe))
echo "ron_ohm = $&ron"
.endc

.end
