* gate stress of the sg13_hv devices of the switch drive
*-------------------------------------------------------------------------------
* hv_stress.sp   largest gate voltage across every sg13_hv device
*-------------------------------------------------------------------------------

.include sg13g2_stdcell.spice
.include ../spice/supply_guard.spice
.include ../spice/phase_drive.spice
.include ../spice/bbm.spice
.include ../spice/ls_hv.spice
.include ../spice/sw_in.spice
.include ../spice/sw_cm.spice
.include ../spice/sw_ref.spice
.include ../spice/sw_top.spice

* supplies and references
.param vref_p = 1.2
.param vin    = 1.6
.param lsb    = 2.344m
.param band   = 0.23m
vvdda   vdda     0  {vdd}
vvddd   vddd     0  {vdd}
vvddh   vddh     0  {vddh}
vvrefp  vrefp_s  0  {vref_p}
vvrefn  vrefn_s  0  0
vvcmb   vcmb_s   0  0.8
vvinp   inp_s    0  {vin}
vvinn   inn_s    0  0
rrefp   vrefp_s  vrefp  5
rrefn   vrefn_s  vrefn  5
rinp    inp_s    inp    1k
rinn    inn_s    inn    1k

* VCMB through the closed-loop output resistance of vcm_buffer and its 2 pF
* output capacitor. The resistance is 7.3 kohm at typical, 8.4 kohm at
* slow_cold and 6.6 kohm at fast_hot.
rcmb    vcmb_s   vcmb   7.3k
xccmb   vcmb     0      cap_cmim w=36.5u l=36.5u

*-------------------------------------------------------------------------------
* Requests from the logic
*-------------------------------------------------------------------------------
* Range B tracking 10-40 ns, range A tracking 70-270 ns, then bit 9 at 1, 0,
* 1 from 270, 320 and 370 ns. Power-down from 420 to 620 ns holds the VREFP
* state, wake-up at 620 ns. Range A tracking starts from VREFN towards the top
* of the input range, the largest step at the highest on-resistance.
vtrk    trk_l    0  pwl(0 0 10n 0 10.1n {vdd} 40n {vdd} 40.1n 0 70n 0 70.1n {vdd} 270n {vdd} 270.1n 0)
vtrklo  trklo_l  0  pwl(0 0 70n 0 70.1n {vdd} 270n {vdd} 270.1n 0)
vcm     cm_l     0  pwl(0 0 10n 0 10.1n {vdd} 40n {vdd} 40.1n 0)
vbit    bit_l    0  pwl(0 0 100n 0 100.1n {vdd} 320n {vdd} 320.1n 0 370n 0 370.1n {vdd})
ven     en_l     0  pwl(0 {vdd} 420n {vdd} 420.1n 0 620n 0 620.1n {vdd})
xbtrk   trk      trk_l    vddd 0  sg13g2_buf_1
xbtrklo trk_lo   trklo_l  vddd 0  sg13g2_buf_1
xbcm    cm       cm_l     vddd 0  sg13g2_buf_1
xbbit   bit      bit_l    vddd 0  sg13g2_buf_1
xben    drv_en   en_l     vddd 0  sg13g2_buf_1

*-------------------------------------------------------------------------------
* Drivers
*-------------------------------------------------------------------------------
xguard  vdda vddh 0 drv_en vdrv guard  supply_guard
xphase  trk trk_lo cm ref_en gin_hi ginb_hi gin_lo ginb_lo gcm_lo guard vdrv vddh 0  phase_drive
xbbm    ref_en bit p_on p_off n_on n_off vdrv 0  bbm
xlsp    p_on p_off g_p guard vddh 0  ls_hv
xlsn    n_on n_off g_n guard vddh 0  ls_hv

* the other ten decoders on the reference enable, the first for the lumped groups
xref_load1 ref_en vss_l1 p1 pb1 n1 nb1 vdrv 0  bbm
xref_load2 ref_en vss_l2 p2 pb2 n2 nb2 vdrv 0  bbm
xref_load3 ref_en vss_l3 p3 pb3 n3 nb3 vdrv 0  bbm
xref_load4 ref_en vss_l4 p4 pb4 n4 nb4 vdrv 0  bbm
xref_load5 ref_en vss_l5 p5 pb5 n5 nb5 vdrv 0  bbm
xref_load6 ref_en vss_l6 p6 pb6 n6 nb6 vdrv 0  bbm
xref_load7 ref_en vss_l7 p7 pb7 n7 nb7 vdrv 0  bbm
xref_load8 ref_en vss_l8 p8 pb8 n8 nb8 vdrv 0  bbm
xref_load9 ref_en vss_l9 p9 pb9 n9 nb9 vdrv 0  bbm
xref_load10 ref_en vss_l10 p10 pb10 n10 nb10 vdrv 0  bbm
vbits   vss_l1 0 0
rb2 vss_l2 vss_l1 1
rb3 vss_l3 vss_l1 1
rb4 vss_l4 vss_l1 1
rb5 vss_l5 vss_l1 1
rb6 vss_l6 vss_l1 1
rb7 vss_l7 vss_l1 1
rb8 vss_l8 vss_l1 1
rb9 vss_l9 vss_l1 1
rb10 vss_l10 vss_l1 1

* route estimates, as in the core
xcw_gin_hi   gin_hi   0  cparasitic c=60f
xcw_ginb_hi  ginb_hi  0  cparasitic c=60f
xcw_gin_lo   gin_lo   0  cparasitic c=60f
xcw_ginb_lo  ginb_lo  0  cparasitic c=60f
xcw_gcm_lo   gcm_lo   0  cparasitic c=60f
xcw_ref_en   ref_en   0  cparasitic c=40f
xcw_p        g_p      0  cparasitic c=25f
xcw_n        g_n      0  cparasitic c=25f
xcw_vcmb     vcmb     0  cparasitic c=100f
xcw_top      top      0  cparasitic c=300f

*-------------------------------------------------------------------------------
* Switches and capacitors of both arrays
*-------------------------------------------------------------------------------
* Group 9 of each array has its own plate. Group 8 and the lower groups are
* lumped per array, and their reference switches follow a decoder whose bit
* stays low, so the P side goes to VREFN in the trials. Both arrays share one
* top plate, which sw_top holds at VCMB for the whole run.
xtop    top top vcmb vddh 0  sw_top
xls_pr  p1 pb1 gref_p guard vddh 0  ls_hv
xls_nr  n1 nb1 gref_n guard vddh 0  ls_hv
xcw_pr  gref_p   0  cparasitic c=25f
xcw_nr  gref_n   0  cparasitic c=25f

* P array
xin_p9_0  b9p inp gin_hi ginb_hi vddh 0  sw_in_16
xin_p9_1  b9p inp gin_hi ginb_hi vddh 0  sw_in_16
xref_p9_0 b9p vrefp vrefn g_p g_n 0  sw_ref_16
xref_p9_1 b9p vrefp vrefn g_p g_n 0  sw_ref_16
xin_p8    b8p inp gin_hi ginb_hi vddh 0  sw_in_16
xref_p8   b8p vrefp vrefn gref_p gref_n 0  sw_ref_16
xin_plo4a blp inp gin_lo ginb_lo vddh 0  sw_in_4
xin_plo4b blp inp gin_lo ginb_lo vddh 0  sw_in_4
xin_plo4c blp inp gin_lo ginb_lo vddh 0  sw_in_4
xin_plo1a blp inp gin_lo ginb_lo vddh 0  sw_in_1
xin_plo1b blp inp gin_lo ginb_lo vddh 0  sw_in_1
xin_plo1c blp inp gin_lo ginb_lo vddh 0  sw_in_1
xin_plo1d blp inp gin_lo ginb_lo vddh 0  sw_in_1
xin_plo1e blp inp gin_lo ginb_lo vddh 0  sw_in_1
xin_plo1f blp inp gin_lo ginb_lo vddh 0  sw_in_1
xin_plo1g blp inp gin_lo ginb_lo vddh 0  sw_in_1
xin_plo1h blp inp gin_lo ginb_lo vddh 0  sw_in_1
xcm_plo4a blp vcmb gcm_lo 0  sw_cm_4
xcm_plo4b blp vcmb gcm_lo 0  sw_cm_4
xcm_plo4c blp vcmb gcm_lo 0  sw_cm_4
xcm_plo1a blp vcmb gcm_lo 0  sw_cm_1
xcm_plo1b blp vcmb gcm_lo 0  sw_cm_1
xcm_plo1c blp vcmb gcm_lo 0  sw_cm_1
xcm_plo1d blp vcmb gcm_lo 0  sw_cm_1
xcm_plo1e blp vcmb gcm_lo 0  sw_cm_1
xcm_plo1f blp vcmb gcm_lo 0  sw_cm_1
xcm_plo1g blp vcmb gcm_lo 0  sw_cm_1
xcm_plo1h blp vcmb gcm_lo 0  sw_cm_1
xref_plo  blp vrefp vrefn gref_p gref_n 0  sw_ref_16
xc9p0   top b9p  cap_cmim w=17.5u l=17.5u
xc9p1   top b9p  cap_cmim w=17.5u l=17.5u
xc9p2   top b9p  cap_cmim w=17.5u l=17.5u
xc9p3   top b9p  cap_cmim w=17.5u l=17.5u
xc8p0   top b8p  cap_cmim w=17.5u l=17.5u
xc8p1   top b8p  cap_cmim w=17.5u l=17.5u
xclop0  top blp  cap_cmim w=17.5u l=17.5u
xclop1  top blp  cap_cmim w=17.5u l=17.5u

* N array, reference gates of group 9 swapped
xin_n9_0  b9n inn gin_hi ginb_hi vddh 0  sw_in_16
xin_n9_1  b9n inn gin_hi ginb_hi vddh 0  sw_in_16
xref_n9_0 b9n vrefp vrefn g_n g_p 0  sw_ref_16
xref_n9_1 b9n vrefp vrefn g_n g_p 0  sw_ref_16
xin_n8    b8n inn gin_hi ginb_hi vddh 0  sw_in_16
xref_n8   b8n vrefp vrefn gref_n gref_p 0  sw_ref_16
xin_nlo4a bln inn gin_lo ginb_lo vddh 0  sw_in_4
xin_nlo4b bln inn gin_lo ginb_lo vddh 0  sw_in_4
xin_nlo4c bln inn gin_lo ginb_lo vddh 0  sw_in_4
xin_nlo1a bln inn gin_lo ginb_lo vddh 0  sw_in_1
xin_nlo1b bln inn gin_lo ginb_lo vddh 0  sw_in_1
xin_nlo1c bln inn gin_lo ginb_lo vddh 0  sw_in_1
xin_nlo1d bln inn gin_lo ginb_lo vddh 0  sw_in_1
xin_nlo1e bln inn gin_lo ginb_lo vddh 0  sw_in_1
xin_nlo1f bln inn gin_lo ginb_lo vddh 0  sw_in_1
xin_nlo1g bln inn gin_lo ginb_lo vddh 0  sw_in_1
xin_nlo1h bln inn gin_lo ginb_lo vddh 0  sw_in_1
xcm_nlo4a bln vcmb gcm_lo 0  sw_cm_4
xcm_nlo4b bln vcmb gcm_lo 0  sw_cm_4
xcm_nlo4c bln vcmb gcm_lo 0  sw_cm_4
xcm_nlo1a bln vcmb gcm_lo 0  sw_cm_1
xcm_nlo1b bln vcmb gcm_lo 0  sw_cm_1
xcm_nlo1c bln vcmb gcm_lo 0  sw_cm_1
xcm_nlo1d bln vcmb gcm_lo 0  sw_cm_1
xcm_nlo1e bln vcmb gcm_lo 0  sw_cm_1
xcm_nlo1f bln vcmb gcm_lo 0  sw_cm_1
xcm_nlo1g bln vcmb gcm_lo 0  sw_cm_1
xcm_nlo1h bln vcmb gcm_lo 0  sw_cm_1
xref_nlo  bln vrefp vrefn gref_n gref_p 0  sw_ref_16
xc9n0   top b9n  cap_cmim w=17.5u l=17.5u
xc9n1   top b9n  cap_cmim w=17.5u l=17.5u
xc9n2   top b9n  cap_cmim w=17.5u l=17.5u
xc9n3   top b9n  cap_cmim w=17.5u l=17.5u
xc8n0   top b8n  cap_cmim w=17.5u l=17.5u
xc8n1   top b8n  cap_cmim w=17.5u l=17.5u
xclon0  top bln  cap_cmim w=17.5u l=17.5u
xclon1  top bln  cap_cmim w=17.5u l=17.5u

.options method=gear reltol=1e-4
.tran 40p 700n

*-------------------------------------------------------------------------------
* Largest gate to source or drain voltage, tracking, trials, power-down, wake-up
*-------------------------------------------------------------------------------
* One figure per block, over every sg13_hv device in it. Devices with the same
* three nets are measured once. The measures name the nets of the present
* schematics, so they must be rewritten when a block's topology changes.
.meas tran supply_guard_gate_v max par('max(max(max(max(max(abs(v(vdda)-0), abs(v(vdda)-v(xguard.drop))), max(abs(v(vdda)-v(xguard.sense)), abs(v(vdda)-v(xguard.tap1)))), max(max(abs(v(vdda)-v(xguard.tap2)), abs(v(vdda)-v(xguard.tap3))), max(abs(v(vdda)-v(xguard.tap4)), abs(v(xguard.drop)-v(vddh))))), max(max(max(abs(v(xguard.drop)-v(xguard.drop)), abs(v(xguard.enable_b)-v(vdda))), max(abs(v(xguard.enable_b)-v(vdrv)), abs(v(xguard.present)-0))), max(max(abs(v(xguard.present)-v(guard)), abs(v(xguard.present)-v(vddh))), max(abs(v(xguard.present)-v(xguard.drop)), abs(v(xguard.sense)-0))))), max(abs(v(xguard.sense)-v(vddh)), abs(v(xguard.sense)-v(xguard.present))))') from=1n
.meas tran phase_drive_gate_v max par('max(max(max(max(max(max(abs(v(gin_hi)-0), abs(v(gin_hi)-v(ginb_hi))), max(abs(v(gin_hi)-v(vddh)), abs(v(gin_lo)-0))), max(max(abs(v(gin_lo)-v(ginb_lo)), abs(v(gin_lo)-v(vddh))), max(abs(v(guard)-0), abs(v(guard)-v(xphase.xls_cm.ab))))), max(max(max(abs(v(guard)-v(xphase.xls_hi.ab)), abs(v(guard)-v(xphase.xls_lo.ab))), max(abs(v(xphase.cm_off)-0), abs(v(xphase.cm_off)-v(xphase.xls_cm.ab)))), max(max(abs(v(xphase.cm_on)-0), abs(v(xphase.cm_on)-v(xphase.xls_cm.a))), max(abs(v(xphase.lo_off)-0), abs(v(xphase.lo_off)-v(xphase.xls_lo.ab)))))), max(max(max(max(abs(v(xphase.lo_on)-0), abs(v(xphase.lo_on)-v(xphase.xls_lo.a))), max(abs(v(xphase.phase)-0), abs(v(xphase.phase)-v(xphase.xls_hi.a)))), max(max(abs(v(xphase.phase_b)-0), abs(v(xphase.phase_b)-v(xphase.xls_hi.ab))), max(abs(v(xphase.xls_cm.a)-0), abs(v(xphase.xls_cm.a)-v(vddh))))), max(max(max(abs(v(xphase.xls_cm.a)-v(xphase.xls_cm.ab)), abs(v(xphase.xls_cm.ab)-0)), max(abs(v(xphase.xls_cm.ab)-v(vddh)), abs(v(xphase.xls_cm.ab)-v(xphase.xls_cm.a)))), max(max(abs(v(xphase.xls_cm.ab)-v(xphase.xls_cm.x1)), abs(v(xphase.xls_cm.x1)-0)), max(abs(v(xphase.xls_cm.x1)-v(gcm_lo)), abs(v(xphase.xls_cm.x1)-v(vddh))))))), max(max(max(max(max(abs(v(xphase.xls_hi.a)-0), abs(v(xphase.xls_hi.a)-v(vddh))), max(abs(v(xphase.xls_hi.a)-v(xphase.xls_hi.ab)), abs(v(xphase.xls_hi.ab)-0))), max(max(abs(v(xphase.xls_hi.ab)-v(vddh)), abs(v(xphase.xls_hi.ab)-v(xphase.xls_hi.a))), max(abs(v(xphase.xls_hi.ab)-v(xphase.xls_hi.x1)), abs(v(xphase.xls_hi.x1)-0)))), max(max(max(abs(v(xphase.xls_hi.x1)-v(gin_hi)), abs(v(xphase.xls_hi.x1)-v(vddh))), max(abs(v(xphase.xls_lo.a)-0), abs(v(xphase.xls_lo.a)-v(vddh)))), max(max(abs(v(xphase.xls_lo.a)-v(xphase.xls_lo.ab)), abs(v(xphase.xls_lo.ab)-0)), max(abs(v(xphase.xls_lo.ab)-v(vddh)), abs(v(xphase.xls_lo.ab)-v(xphase.xls_lo.a)))))), max(max(abs(v(xphase.xls_lo.ab)-v(xphase.xls_lo.x1)), abs(v(xphase.xls_lo.x1)-0)), max(abs(v(xphase.xls_lo.x1)-v(gin_lo)), abs(v(xphase.xls_lo.x1)-v(vddh))))))') from=1n
.meas tran ls_hv_gate_v max par('max(max(max(max(max(max(abs(v(guard)-0), abs(v(guard)-v(xls_nr.ab))), max(abs(v(guard)-v(xls_pr.ab)), abs(v(guard)-v(xlsn.ab)))), max(max(abs(v(guard)-v(xlsp.ab)), abs(v(n1)-0)), max(abs(v(n1)-v(xls_nr.a)), abs(v(n_off)-0)))), max(max(max(abs(v(n_off)-v(xlsn.ab)), abs(v(n_on)-0)), max(abs(v(n_on)-v(xlsn.a)), abs(v(nb1)-0))), max(max(abs(v(nb1)-v(xls_nr.ab)), abs(v(p1)-0)), max(abs(v(p1)-v(xls_pr.a)), abs(v(p_off)-0))))), max(max(max(max(abs(v(p_off)-v(xlsp.ab)), abs(v(p_on)-0)), max(abs(v(p_on)-v(xlsp.a)), abs(v(pb1)-0))), max(max(abs(v(pb1)-v(xls_pr.ab)), abs(v(xls_nr.a)-0)), max(abs(v(xls_nr.a)-v(vddh)), abs(v(xls_nr.a)-v(xls_nr.ab))))), max(max(max(abs(v(xls_nr.ab)-0), abs(v(xls_nr.ab)-v(vddh))), max(abs(v(xls_nr.ab)-v(xls_nr.a)), abs(v(xls_nr.ab)-v(xls_nr.x1)))), max(max(abs(v(xls_nr.x1)-0), abs(v(xls_nr.x1)-v(gref_n))), max(abs(v(xls_nr.x1)-v(vddh)), abs(v(xls_pr.a)-0)))))), max(max(max(max(max(abs(v(xls_pr.a)-v(vddh)), abs(v(xls_pr.a)-v(xls_pr.ab))), max(abs(v(xls_pr.ab)-0), abs(v(xls_pr.ab)-v(vddh)))), max(max(abs(v(xls_pr.ab)-v(xls_pr.a)), abs(v(xls_pr.ab)-v(xls_pr.x1))), max(abs(v(xls_pr.x1)-0), abs(v(xls_pr.x1)-v(gref_p))))), max(max(max(abs(v(xls_pr.x1)-v(vddh)), abs(v(xlsn.a)-0)), max(abs(v(xlsn.a)-v(vddh)), abs(v(xlsn.a)-v(xlsn.ab)))), max(max(abs(v(xlsn.ab)-0), abs(v(xlsn.ab)-v(vddh))), max(abs(v(xlsn.ab)-v(xlsn.a)), abs(v(xlsn.ab)-v(xlsn.x1)))))), max(max(max(max(abs(v(xlsn.x1)-0), abs(v(xlsn.x1)-v(g_n))), max(abs(v(xlsn.x1)-v(vddh)), abs(v(xlsp.a)-0))), max(max(abs(v(xlsp.a)-v(vddh)), abs(v(xlsp.a)-v(xlsp.ab))), max(abs(v(xlsp.ab)-0), abs(v(xlsp.ab)-v(vddh))))), max(max(max(abs(v(xlsp.ab)-v(xlsp.a)), abs(v(xlsp.ab)-v(xlsp.x1))), max(abs(v(xlsp.x1)-0), abs(v(xlsp.x1)-v(g_p)))), abs(v(xlsp.x1)-v(vddh))))))') from=1n
.meas tran sw_top_gate_v max par('max(abs(v(vddh)-v(top)), abs(v(vddh)-v(vcmb)))') from=1n
.meas tran sw_in_16_gate_v max par('max(max(max(max(abs(v(gin_hi)-v(b8n)), abs(v(gin_hi)-v(b8p))), max(abs(v(gin_hi)-v(b9n)), abs(v(gin_hi)-v(b9p)))), max(max(abs(v(gin_hi)-v(inn)), abs(v(gin_hi)-v(inp))), max(abs(v(ginb_hi)-v(b8n)), abs(v(ginb_hi)-v(b8p))))), max(max(abs(v(ginb_hi)-v(b9n)), abs(v(ginb_hi)-v(b9p))), max(abs(v(ginb_hi)-v(inn)), abs(v(ginb_hi)-v(inp)))))') from=1n
.meas tran sw_ref_16_gate_v max par('max(max(max(max(max(abs(v(g_n)-v(b9n)), abs(v(g_n)-v(b9p))), max(abs(v(g_n)-v(vrefn)), abs(v(g_n)-v(vrefp)))), max(max(abs(v(g_p)-v(b9n)), abs(v(g_p)-v(b9p))), max(abs(v(g_p)-v(vrefn)), abs(v(g_p)-v(vrefp))))), max(max(max(abs(v(gref_n)-v(b8n)), abs(v(gref_n)-v(b8p))), max(abs(v(gref_n)-v(bln)), abs(v(gref_n)-v(blp)))), max(max(abs(v(gref_n)-v(vrefn)), abs(v(gref_n)-v(vrefp))), max(abs(v(gref_p)-v(b8n)), abs(v(gref_p)-v(b8p)))))), max(max(abs(v(gref_p)-v(bln)), abs(v(gref_p)-v(blp))), max(abs(v(gref_p)-v(vrefn)), abs(v(gref_p)-v(vrefp)))))') from=1n
.meas tran sw_in_4_gate_v max par('max(max(max(abs(v(gin_lo)-v(bln)), abs(v(gin_lo)-v(blp))), max(abs(v(gin_lo)-v(inn)), abs(v(gin_lo)-v(inp)))), max(max(abs(v(ginb_lo)-v(bln)), abs(v(ginb_lo)-v(blp))), max(abs(v(ginb_lo)-v(inn)), abs(v(ginb_lo)-v(inp)))))') from=1n
.meas tran sw_in_1_gate_v max par('max(max(max(abs(v(gin_lo)-v(bln)), abs(v(gin_lo)-v(blp))), max(abs(v(gin_lo)-v(inn)), abs(v(gin_lo)-v(inp)))), max(max(abs(v(ginb_lo)-v(bln)), abs(v(ginb_lo)-v(blp))), max(abs(v(ginb_lo)-v(inn)), abs(v(ginb_lo)-v(inp)))))') from=1n
.meas tran sw_cm_4_gate_v max par('max(max(abs(v(gcm_lo)-v(bln)), abs(v(gcm_lo)-v(blp))), abs(v(gcm_lo)-v(vcmb)))') from=1n
.meas tran sw_cm_1_gate_v max par('max(max(abs(v(gcm_lo)-v(bln)), abs(v(gcm_lo)-v(blp))), abs(v(gcm_lo)-v(vcmb)))') from=1n
.meas tran hv_gate_max_v param='max(max(max(max(supply_guard_gate_v, phase_drive_gate_v), max(ls_hv_gate_v, sw_top_gate_v)), max(max(sw_in_16_gate_v, sw_ref_16_gate_v), max(sw_in_4_gate_v, sw_in_1_gate_v))), max(sw_cm_4_gate_v, sw_cm_1_gate_v))'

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
