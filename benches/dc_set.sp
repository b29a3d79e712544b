* dc_set: DC set of the converter, range ends and major carries in both ranges
*-------------------------------------------------------------------------------
* dc_set.sp   codes 0, 256, 512, 768, 1023 in range A, then range B
*-------------------------------------------------------------------------------

.include $ROOT/spice/sar_core.spice
.include $ROOT/benches/converter.inc

* code centres: input = range bottom + (code + 0.5) LSB, differential
.param lsb_a = {2.4/1024}
.param lsb_b = {3.2/1024}
.param a0 = {-1.2 + 0.5*lsb_a}     a1 = {-1.2 + 256.5*lsb_a}  a2 = {-1.2 + 512.5*lsb_a}
.param a3 = {-1.2 + 768.5*lsb_a}   a4 = {-1.2 + 1023.5*lsb_a}
.param b0 = {-1.6 + 0.5*lsb_b}     b1 = {-1.6 + 256.5*lsb_b}  b2 = {-1.6 + 512.5*lsb_b}
.param b3 = {-1.6 + 768.5*lsb_b}   b4 = {-1.6 + 1023.5*lsb_b}

* Conversion n tracks from 0.76 + n us and reports at 1.6975 + n us. Each
* input and the range change 60 ns before the tracking phase starts.
vinp_s  vinp_s  0 pwl(0 {0.8+a0/2}
+ 1.70u {0.8+a0/2} 1.71u {0.8+a1/2}  2.70u {0.8+a1/2} 2.71u {0.8+a2/2}
+ 3.70u {0.8+a2/2} 3.71u {0.8+a3/2}  4.70u {0.8+a3/2} 4.71u {0.8+a4/2}
+ 5.70u {0.8+a4/2} 5.71u {0.8+b0/2}  6.70u {0.8+b0/2} 6.71u {0.8+b1/2}
+ 7.70u {0.8+b1/2} 7.71u {0.8+b2/2}  8.70u {0.8+b2/2} 8.71u {0.8+b3/2}
+ 9.70u {0.8+b3/2} 9.71u {0.8+b4/2})
vinn_s  vinn_s  0 pwl(0 {0.8-a0/2}
+ 1.70u {0.8-a0/2} 1.71u {0.8-a1/2}  2.70u {0.8-a1/2} 2.71u {0.8-a2/2}
+ 3.70u {0.8-a2/2} 3.71u {0.8-a3/2}  4.70u {0.8-a3/2} 4.71u {0.8-a4/2}
+ 5.70u {0.8-a4/2} 5.71u {0.8-b0/2}  6.70u {0.8-b0/2} 6.71u {0.8-b1/2}
+ 7.70u {0.8-b1/2} 7.71u {0.8-b2/2}  8.70u {0.8-b2/2} 8.71u {0.8-b3/2}
+ 9.70u {0.8-b3/2} 9.71u {0.8-b4/2})
vrange  range_s 0 pwl(0 0 5.70u 0 5.70001u {vdd})
* clock, 16 MHz with 100 ps edges, rising at 10 ns + k 62.5 ns
vclk    clk_s   0 pulse(0 {vdd} 10n 100p 100p 31.15n 62.5n)
vrst    rst_s   0 pwl(0 0 40n 0 40.1n {vdd})
vpd     pd_s    0 0

.tran 1n 10.75u
.control
save v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(drdy)
+ v(xcore.top_p) v(xcore.top_n)
rusage totaltime
run
rusage totaltime
wrdata dc_set_codes.txt v(drdy) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
meas tran top_min_p min v(xcore.top_p) from=0.76u to=10.75u
meas tran top_min_n min v(xcore.top_n) from=0.76u to=10.75u
let top_min = min(top_min_p, top_min_n)
echo "top_min_v = $&top_min"
.endc
.end
