* gain: range B to range A gain from the same inputs in both ranges
*-------------------------------------------------------------------------------
* gain.sp   plus and minus 0.9 V in range A, then in range B
*-------------------------------------------------------------------------------

.include $ROOT/spice/sar_core.spice
.include $ROOT/benches/converter.inc

* Conversion n tracks from 0.70 + n us, samples at 0.95 + n us and reports at 1.635 + n us. Each
* input and the range change 60 ns before the tracking phase starts.
.param vd = 0.9
vinp_s  vinp_s  0 pwl(0 {0.8+vd/2} 1.64u {0.8+vd/2} 1.65u {0.8-vd/2} 2.64u {0.8-vd/2} 2.65u {0.8+vd/2}
+ 3.64u {0.8+vd/2} 3.65u {0.8-vd/2})
vinn_s  vinn_s  0 pwl(0 {0.8-vd/2} 1.64u {0.8-vd/2} 1.65u {0.8+vd/2} 2.64u {0.8+vd/2} 2.65u {0.8-vd/2}
+ 3.64u {0.8-vd/2} 3.65u {0.8+vd/2})
vrange  range_s 0 pwl(0 0 2.64u 0 2.641u {vdd})
* clock, 16 MHz with 100 ps edges, rising at 10 ns + k 62.5 ns
vclk    clk_s   0 pulse(0 {vdd} 10n 100p 100p 31.15n 62.5n)
vrst    rst_s   0 pwl(0 0 40n 0 40.1n {vdd})
vpd     pd_s    0 0

* Trapezoidal integration at reltol 1e-3 keeps the whole converter within the
* run budget. It agrees with gear at 1e-4 on the top plates to 0.01 LSB.
* The 1 Tohm shunt on every node gives the operating point a path through
* the unpowered driver nodes, which KLU finds singular at fast_hot.
.option method=trap reltol=1e-3 rshunt=1e12
.tran 5n 4.75u
.control
save v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(drdy)
+ v(xcore.top_p) v(xcore.top_n)
run
wrdata gain_codes.txt v(drdy) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
+ v(xcore.top_p) v(xcore.top_n)
.endc
.end
