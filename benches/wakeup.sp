* wakeup: power-down release to the first valid conversion
*-------------------------------------------------------------------------------
* wakeup.sp   PD falls at 1 us, three conversions follow
*-------------------------------------------------------------------------------

.include $ROOT/spice/sar_core.spice
.include $ROOT/benches/converter.inc

* The converter starts powered down and parks before PD falls at 1 us.
vclk    clk_s   0 pulse(0 {vdd} 10n 100p 100p 31.15n 62.5n)
vinp_s  vinp_s  0 0.95
vinn_s  vinn_s  0 0.65
vrange  range_s 0 0
vrst    rst_s   0 pwl(0 0 40n 0 40.1n {vdd})
vpd     pd_s    0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)

* Trapezoidal integration at reltol 1e-3 keeps the whole converter within the
* run budget. It agrees with gear at 1e-4 on the top plates to 0.01 LSB.
* The 1 Tohm shunt on every node gives the operating point a path through
* the unpowered driver nodes, which KLU finds singular at fast_hot.
.option method=trap reltol=1e-3 rshunt=1e12
.tran 5n 4.8u
.control
save v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(drdy) v(vddd)
+ v(xcore.top_p) v(xcore.top_n) v(sample) v(xcore.vcmb)
run
* the control block cannot read vdd, so the crossing level comes from VDDD
let half = 0.5 * vecmax(v(vddd))
wrdata wakeup_codes.txt v(drdy) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
+ v(xcore.top_p) v(xcore.top_n)

* VCMB at the first sampling instant against the third
meas tran vcmb_first find v(xcore.vcmb) when v(sample)=$&half fall=1
meas tran vcmb_third find v(xcore.vcmb) when v(sample)=$&half fall=3
let vcmb_step = (vcmb_first - vcmb_third) * 1e3
echo "vcmb_first_mv = $&vcmb_step"
.endc
.end
