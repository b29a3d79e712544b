* ls_hv delay from a 1.2 V edge to VDDH/2
*-------------------------------------------------------------------------------
* ls_hv_delay.sp   ls_hv delay into four sw_ref_16 gates
*-------------------------------------------------------------------------------

.include sg13g2_stdcell.spice
.include ../spice/ls_hv.spice
.include ../spice/sw_ref.spice

* supplies and references
vvdd    vdd      0  {vdd}
vvddh   vddh     0  {vddh}
vvrefp  vrefp    0  1.2

* complementary requests through kit buffers, on at 5 ns and off at 25 ns
vreq    req_l    0  pwl(0 0 5n 0 5.1n {vdd} 25n {vdd} 25.1n 0)
vreq_b  req_b_l  0  pwl(0 {vdd} 5n {vdd} 5.1n 0 25n 0 25.1n {vdd})
xbuf    in       req_l    vdd 0  sg13g2_buf_1
xbuf_b  in_b     req_b_l  vdd 0  sg13g2_buf_1

* shifter, guard released
xdut    in in_b out 0 vddh 0  ls_hv

* load, the VREFP gates of four sw_ref_16 and the route
xload0  vrefp vrefp 0 out 0 0  sw_ref_16
xload1  vrefp vrefp 0 out 0 0  sw_ref_16
xload2  vrefp vrefp 0 out 0 0  sw_ref_16
xload3  vrefp vrefp 0 out 0 0  sw_ref_16
xroute  out 0  cparasitic c=50f

.save v(in) v(in_b) v(out)
.options method=gear reltol=1e-4
.tran 10p 45n

* input at VDD/2 to output at VDDH/2, both edges
.meas tran d_rise  trig v(in)   val={vdd/2} rise=1 targ v(out) val={vddh/2} rise=1
.meas tran d_fall  trig v(in_b) val={vdd/2} rise=1 targ v(out) val={vddh/2} fall=1
.meas tran rise_ns param='d_rise*1e9'
.meas tran fall_ns param='d_fall*1e9'
.meas tran delay_ns param='max(d_rise, d_fall)*1e9'

.end
