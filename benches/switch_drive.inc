*-------------------------------------------------------------------------------
* switch_drive.inc   group 9 drivers, phase lines and their switches
*-------------------------------------------------------------------------------
* The circuit of switch_drive.sp, kept apart so that scripts/gen_hv_stress.tcl
* can read it without the measures. The includes are relative to benches/.

.include sg13g2_stdcell.spice
.include ../spice/supply_guard.spice
.include ../spice/phase_drive.spice
.include ../spice/bbm.spice
.include ../spice/ls_hv.spice
.include ../spice/sw_in.spice
.include ../spice/sw_cm.spice
.include ../spice/sw_ref.spice
.include ../spice/sw_top.spice
.include ../spice/vcm_buffer.spice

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
vvcm    vcm_s    0  0.8
vvinp   inp_s    0  {vin}
vvinn   inn_s    0  0
rrefp   vrefp_s  vrefp  5
rrefn   vrefn_s  vrefn  5
rvcm    vcm_s    vcm    10k
cvcm    vcm      0      10p

* inputs through 1 kOhm, with the pin and its wiring
* VINN sits at 0 V, so the switch edges kick that pin below ground.
rinp    inp_s    inp    1k
rinn    inn_s    inn    1k
cpinp   inp      0      1p
cpinn   inn      0      1p

*-------------------------------------------------------------------------------
* Requests from the logic
*-------------------------------------------------------------------------------
* Range B tracking 10-40 ns, range A tracking 70-270 ns, then bit 9 at 1, 0,
* 1 from 270, 320 and 370 ns. Power-down from 420 to 620 ns holds the VREFP
* state, wake-up at 620 ns. Range A tracking starts from VREFN towards the top
* of the input range, the largest step at the highest on-resistance.
* sample closes sw_top 15 ns before each tracking phase and opens it 15 ns
* before its end, as sar_ctrl does half a clock cycle ahead. The buffer bias
* follows the driver supply.
vtrk    trk_l    0  pwl(0 0 10n 0 10.1n {vdd} 40n {vdd} 40.1n 0 70n 0 70.1n {vdd} 270n {vdd} 270.1n 0)
vtrklo  trklo_l  0  pwl(0 0 70n 0 70.1n {vdd} 270n {vdd} 270.1n 0)
vcm     cm_l     0  pwl(0 0 10n 0 10.1n {vdd} 40n {vdd} 40.1n 0)
vsample smp_l    0  pwl(0 {vdd} 25n {vdd} 25.1n 0 55n 0 55.1n {vdd} 255n {vdd} 255.1n 0)
vbit    bit_l    0  pwl(0 0 100n 0 100.1n {vdd} 320n {vdd} 320.1n 0 370n 0 370.1n {vdd})
ven     en_l     0  pwl(0 {vdd} 420n {vdd} 420.1n 0 620n 0 620.1n {vdd})
xbtrk   trk      trk_l    vddd 0  sg13g2_buf_1
xbtrklo trk_lo   trklo_l  vddd 0  sg13g2_buf_1
xbcm    cm       cm_l     vddd 0  sg13g2_buf_1
xbsmp   sample   smp_l    vddd 0  sg13g2_buf_1
xbbit   bit      bit_l    vddd 0  sg13g2_buf_1
xben    drv_en   en_l     vddd 0  sg13g2_buf_1
xbbias  bias_en  en_l     vddd 0  sg13g2_buf_1
vboost  boost_l  0  0
xbboost boost    boost_l  vddd 0  sg13g2_buf_1

*-------------------------------------------------------------------------------
* Drivers
*-------------------------------------------------------------------------------
xguard  vdda vddh 0 drv_en vdrv guard  supply_guard
xphase  trk trk_lo cm ref_en gin_hi ginb_hi gin_lo ginb_lo gcm_lo guard vdrv vddh 0  phase_drive
xbbm    ref_en bit p_on p_off n_on n_off vdrv 0  bbm
xlsp    p_on p_off g_p guard vddh 0  ls_hv
xlsn    n_on n_off g_n guard vddh 0  ls_hv

* VCM buffer and the sw_top drive, as in the core
xbuffer vcm vcmb bias_en boost vdda 0  vcm_buffer
xsample_inv sample_b sample   vdrv 0  sg13g2_inv_1
xsample_buf sample_d sample   vdrv 0  sg13g2_buf_1
xsample_ls  sample_d sample_b top_on guard vddh 0  ls_hv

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
xcw_top_on   top_on   0  cparasitic c=20f
xcw_vcmb     vcmb     0  cparasitic c=100f
xcw_top      top      0  cparasitic c=300f

*-------------------------------------------------------------------------------
* Switches and capacitors of both arrays
*-------------------------------------------------------------------------------
* Group 9 of each array has its own plate. Group 8 and the lower groups are
* lumped per array, and their reference switches follow a decoder whose bit
* stays low, so the P side goes to VREFN in the trials. Both arrays share one
* top plate.
xtop    top top vcmb top_on 0  sw_top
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
