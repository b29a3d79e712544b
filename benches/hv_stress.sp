* gate stress of the sg13_hv devices of the switch drive
*-------------------------------------------------------------------------------
* hv_stress.sp   largest gate voltage across every sg13_hv device
*-------------------------------------------------------------------------------
.include switch_drive.inc

.options method=gear reltol=1e-4
.tran 40p 700n

*-------------------------------------------------------------------------------
* Largest gate to source or drain voltage, tracking, trials, power-down, wake-up
*-------------------------------------------------------------------------------
* One figure per block, over every sg13_hv device in it, typed out by
* scripts/gen_hv_stress.tcl (make hv_ratings reruns it).
.include hv_stress_measures.inc

*-------------------------------------------------------------------------------
* Switch gate high levels
*-------------------------------------------------------------------------------
* Upper input line near the end of range A tracking, lower VCMB line in range
* B tracking, N gate after its first turn-on, P gate in the trials and after
* 190 ns of power-down.
.meas tran gin_hi_high_v  find v(gin_hi) at=260n
.meas tran ginb_hi_high_v find v(ginb_hi) at=60n
.meas tran gcm_lo_high_v  find v(gcm_lo) at=35n
.meas tran g_n_high_v     find v(g_n)    at=65n
.meas tran g_p_high_v     find v(g_p)    at=415n
.meas tran g_p_hold_v     find v(g_p)    at=610n

* VDDH current in the trials and after 130 ns of power-down
.meas tran i_trial   avg i(vvddh) from=380n to=415n
.meas tran i_pd      avg i(vvddh) from=550n to=610n
.meas tran vddh_trial_ua param='-i_trial*1e6'
.meas tran vddh_pd_ua    param='-i_pd*1e6'
