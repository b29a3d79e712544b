* sw_top on-resistance at 0.8 V
*-------------------------------------------------------------------------------
* sw_top_ron.sp   on-resistance of each sw_top device at VCMB
*-------------------------------------------------------------------------------

.include ../spice/sw_top.spice

* supply, gate at VDDH
vvddh    vddh     0  {vddh}

* VCMB at 0.8 V, each top plate 1 mV from it
vvcmb    vcmb     0  0.8
vprobe_p top_p    vcmb  dc 1m
vprobe_n top_n    vcmb  dc 1m
xdut     top_p top_n vcmb vddh 0  sw_top

.control
* With both plates 1 mV up the shorting switch carries nothing. Taking top_n
* 1 mV down then adds 2 mV across it, and only it, to the top_p current.
dc vprobe_n 1m -1m -2m
let i_p = i(vprobe_p)
let i_n = i(vprobe_n)
let ron_p = 1m / abs(i_p[0])
let ron_n = 1m / abs(i_n[0])
let ron_short = 2m / abs(i_p[1] - i_p[0])
compose rons values $&ron_p $&ron_n $&ron_short
let ron = vecmax(rons)
echo "ron_p_ohm = $&ron_p"
echo "ron_n_ohm = $&ron_n"
echo "ron_short_ohm = $&ron_short"
echo "ron_ohm = $&ron"
.endc

.end
