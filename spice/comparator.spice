*-------------------------------------------------------------------------------
* comparator.spice   StrongARM comparator with NAND SR latch
*-------------------------------------------------------------------------------
* For ng > 1 the inner diffusion strips are shared, so ad = as = w*0.34u and
* pd = ps = w + ng*0.34u.

.subckt comparator inp inn clk outp outn vdda vss

* clocked tail
xtail  tail clk  vss  vss  sg13_lv_nmos w=1u    l=0.5u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u   ; long and narrow to stretch integration, for noise

* input pair
xinp   xp   inp  tail vss  sg13_lv_nmos w=16u   l=0.5u  ng=8  ad=5.44p  as=5.44p  pd=18.72u ps=18.72u  ; WL = 8 um2 for about 2 mV offset sigma, wide for gm/id
xinn   xn   inn  tail vss  sg13_lv_nmos w=16u   l=0.5u  ng=8  ad=5.44p  as=5.44p  pd=18.72u ps=18.72u

* cross-coupled latch
xlatnp lp   ln   xp   vss  sg13_lv_nmos w=2u    l=0.13u ng=2  ad=0.68p  as=0.68p  pd=2.68u  ps=2.68u   ; regeneration, small next to the input pair load
xlatnn ln   lp   xn   vss  sg13_lv_nmos w=2u    l=0.13u ng=2  ad=0.68p  as=0.68p  pd=2.68u  ps=2.68u
xlatpp lp   ln   vdda vdda sg13_lv_pmos w=2u    l=0.13u ng=2  ad=0.68p  as=0.68p  pd=2.68u  ps=2.68u   ; restores the winning node to vdda
xlatpn ln   lp   vdda vdda sg13_lv_pmos w=2u    l=0.13u ng=2  ad=0.68p  as=0.68p  pd=2.68u  ps=2.68u

* precharge
* The pair drains are not precharged to VDDA. Two nmos followers from VDDA
* reset them to about a threshold below VDDA, so a top plate that an overload
* drives below ground keeps the input pair within 1.6 V of thin oxide. A
* large residue leaves one drain near that level and takes the other to the
* tail, and the followers alone end on their subthreshold tails apart, so a
* transmission gate shorts the two drains through the reset.
xprelp lp   clk  vdda vdda sg13_lv_pmos w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u   ; resets within a few ns
xpreln ln   clk  vdda vdda sg13_lv_pmos w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
xprexp vdda clkb xp   vss  sg13_lv_nmos w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u   ; the end of the rise is subthreshold at any width
xprexn vdda clkb xn   vss  sg13_lv_nmos w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
xeqn   xp   clkb xn   vss  sg13_lv_nmos w=2u    l=0.13u ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u   ; 2 um keeps the memory at fast_hot under half its row
xeqp   xp   clk  xn   vdda sg13_lv_pmos w=2u    l=0.13u ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u   ; conducts near the reset level, where the nmos is weak

* clock inverter
xclkbp clkb clk  vdda vdda sg13_lv_pmos w=0.6u  l=0.13u ng=1  ad=0.204p as=0.204p pd=1.88u  ps=1.88u   ; drives 4 um of nmos gate
xclkbn clkb clk  vss  vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1  ad=0.136p as=0.136p pd=1.48u  ps=1.48u

* output buffers
* The SR latch gates load lp and ln differently depending on the held state,
* which showed up as several mV of hysteresis. Two inverters give each node the
* same load whatever the latch holds.
xbf1pp lpb  lp   vdda vdda sg13_lv_pmos w=0.6u  l=0.13u ng=1  ad=0.204p as=0.204p pd=1.88u  ps=1.88u   ; light load on the latch
xbf1pn lpb  lp   vss  vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1  ad=0.136p as=0.136p pd=1.48u  ps=1.48u
xbf1np lnb  ln   vdda vdda sg13_lv_pmos w=0.6u  l=0.13u ng=1  ad=0.204p as=0.204p pd=1.88u  ps=1.88u
xbf1nn lnb  ln   vss  vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1  ad=0.136p as=0.136p pd=1.48u  ps=1.48u
xbf2pp lpd  lpb  vdda vdda sg13_lv_pmos w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
xbf2pn lpd  lpb  vss  vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1  ad=0.204p as=0.204p pd=1.88u  ps=1.88u
xbf2np lnd  lnb  vdda vdda sg13_lv_pmos w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
xbf2nn lnd  lnb  vss  vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1  ad=0.204p as=0.204p pd=1.88u  ps=1.88u

* SR latch, outp = nand(lp, outn)
xsrpp1 outp lpd  vdda vdda sg13_lv_pmos w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u   ; drives one buf_1 input
xsrpp2 outp outn vdda vdda sg13_lv_pmos w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
xsrnp1 outp lpd  sp   vss  sg13_lv_nmos w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
xsrnp2 sp   outn vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

* SR latch, outn = nand(ln, outp)
xsrpn1 outn lnd  vdda vdda sg13_lv_pmos w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
xsrpn2 outn outp vdda vdda sg13_lv_pmos w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
xsrnn1 outn lnd  sn   vss  sg13_lv_nmos w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
xsrnn2 sn   outp vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

.ends comparator
