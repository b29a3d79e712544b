* powerdown: rail currents after a full-scale conversion and power-down entry
*-------------------------------------------------------------------------------
* powerdown.sp   PD rises after the first conversion, CLK stops after the entry
*-------------------------------------------------------------------------------

.include $ROOT/spice/sar_core.spice
.include $ROOT/benches/converter.inc

* PD rises at 1.72 us, after the DRDY of the first conversion. sar_ctrl needs
* the 8 rising CLK edges that follow, so the clock stops after edge 35 at
* 2.1975 us, as a host that gates CLK with PD would.
vclk    clk_s   0 pulse(0 {vdd} 10n 100p 100p 31.15n 62.5n 36)
vinp_s  vinp_s  0 1.37
vinn_s  vinn_s  0 0.23
vrange  range_s 0 0
vrst    rst_s   0 pwl(0 0 40n 0 40.1n {vdd})
vpd     pd_s    0 pwl(0 0 1.72u 0 1.7201u {vdd})

* Trapezoidal integration at reltol 1e-3 keeps the whole converter within the
* run budget. It agrees with gear at 1e-4 on the top plates to 0.01 LSB.
* The 1 Tohm shunt on every node gives the operating point a path through
* the unpowered driver nodes, which KLU finds singular at fast_hot.
.option method=trap reltol=1e-3 rshunt=1e12
.tran 5n 3.6u
.control
save i(vvdda) i(vvddh) i(vvrefp) i(vvcm) i(vvddd) v(xcore.top_p) v(xcore.top_n) v(drdy) v(drv_en) v(vddd)
run
* the control block cannot read vdd, so the crossing level comes from VDDD
let half = 0.5 * vecmax(v(vddd))

* currents once the entry is over and the rails have settled
* The node shunts of the options add at most 12300 nodes x 3.6 V / 1 Tohm,
* 44 nA, to the sum of the rails.
meas tran ivdda  avg i(vvdda)  from=3.0u to=3.6u
meas tran ivddh  avg i(vvddh)  from=3.0u to=3.6u
meas tran ivrefp avg i(vvrefp) from=3.0u to=3.6u
meas tran ivcm   avg i(vvcm)   from=3.0u to=3.6u
meas tran ivddd  avg i(vvddd)  from=3.0u to=3.6u
let vdda_na  = -ivdda  * 1e9
let vddh_na  = -ivddh  * 1e9
let vrefp_na = -ivrefp * 1e9
let vcm_na   = -ivcm   * 1e9
let vddd_na  = -ivddd  * 1e9
let total_ua = (vdda_na + vddh_na + vrefp_na + vcm_na) * 1e-3
echo "vdda_na = $&vdda_na"
echo "vddh_na = $&vddh_na"
echo "vrefp_na = $&vrefp_na"
echo "vcm_na = $&vcm_na"
echo "vddd_na = $&vddd_na"
echo "current_ua = $&total_ua"

* entry order: the lowest top plate from PD rising to the end
meas tran top_min_p min v(xcore.top_p) from=1.72u to=3.6u
meas tran top_min_n min v(xcore.top_n) from=1.72u to=3.6u
let top_min = min(top_min_p, top_min_n)
echo "top_min_v = $&top_min"
meas tran drv_off when v(drv_en)=$&half fall=last
let drv_off_us = drv_off * 1e6
echo "drv_en_off_us = $&drv_off_us"
.endc
.end
