* offset: untrimmed offset of a zero input in both ranges
*-------------------------------------------------------------------------------
* offset.sp   zero input in range A, then in range B
*-------------------------------------------------------------------------------

.include $ROOT/spice/sar_core.spice
.include $ROOT/benches/converter.inc

* Conversion n tracks from 0.70 + n us, samples at 0.95 + n us and reports at 1.635 + n us. The
* range changes 60 ns before the second tracking phase starts.
vinp_s  vinp_s  0 0.8
vinn_s  vinn_s  0 0.8
vrange  range_s 0 pwl(0 0 1.64u 0 1.641u {vdd})
* clock, 16 MHz with 100 ps edges, rising at 10 ns + k 62.5 ns
vclk    clk_s   0 pulse(0 {vdd} 10n 100p 100p 31.15n 62.5n)
vrst    rst_s   0 pwl(0 0 40n 0 40.1n {vdd})
vpd     pd_s    0 0

* Trapezoidal integration at reltol 1e-3 keeps the whole converter within the
* run budget. It agrees with gear at 1e-4 on the top plates to 0.01 LSB.
* The 1 Tohm shunt on every node gives the operating point a path through
* the unpowered driver nodes, which KLU can find singular under mismatch.
.option method=trap reltol=1e-3 rshunt=1e12
.tran 5n 2.75u
.control
save v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(drdy)
+ v(xcore.top_p) v(xcore.top_n)
run
wrdata offset_codes.txt v(drdy) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
+ v(xcore.top_p) v(xcore.top_n)
.endc
.end
