*-------------------------------------------------------------------------------
* decap.spice   supply decoupling of the macro
*-------------------------------------------------------------------------------
* Every capacitor is a thick-oxide nmos in inversion, gate on the rail. A
* thin-oxide nmos gives three times the capacitance but leaks 40 nA per
* 100 um2 at typical and 380 nA at fast_hot through its gate, which the
* power-down current cannot carry. cap_cmim gives a third of the hv density.
* The channel side returns to vss through an rsil strip (ESR), which damps
* the package inductance against the capacitor.
* Each device is 100 fingers of 10 x 10 um, the PCell limits, about 44 pF.
* ad, as, pd and ps count 50.5 shared strips of 10 x 0.34 um.

.subckt decap vdda vddd vddh vss

* VDDH, gate loads of every switch
xch_1     ch         vddh       ch         vss   sg13_hv_nmos w=1000u  l=10u    ng=100 ad=171.7p  as=171.7p  pd=1044.3u  ps=1044.3u  ; 88 pF hold the VDDH bounce near 75 mV, 173 mV without
xch_2     ch         vddh       ch         vss   sg13_hv_nmos w=1000u  l=10u    ng=100 ad=171.7p  as=171.7p  pd=1044.3u  ps=1044.3u
xrh       ch         vss        vss        rsil  w=10u    l=4u                                                                 ; 3.7 ohm damps the 5 nH loop of the VDDH and VSS pins against 88 pF

* VDDA, comparator, vcm_buffer and driver supply
xca_1     ca         vdda       ca         vss   sg13_hv_nmos w=1000u  l=10u    ng=100 ad=171.7p  as=171.7p  pd=1044.3u  ps=1044.3u  ; 44 pF, 16 mV of bounce against 41 mV without
xra       ca         vss        vss        rsil  w=10u    l=6u                                                                 ; 5.1 ohm damps the 5 nH loop against 44 pF

* VDDD, boundary cells
xcd_1     cd         vddd       cd         vss   sg13_hv_nmos w=1000u  l=10u    ng=100 ad=171.7p  as=171.7p  pd=1044.3u  ps=1044.3u  ; 44 pF, 14 mV of bounce against 54 mV without
xrd       cd         vss        vss        rsil  w=10u    l=6u                                                                 ; 5.1 ohm, as on VDDA

.ends decap
