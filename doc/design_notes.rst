=========================
sar_adc design notes
=========================

Each entry is a failure met while building the first cut, with its cause and
the fix. Figures name the run that made them. All come from the schematic.

1. Converter harness and logic
==============================

1.1 sar_ctrl ran at twice the clock rate in the converter decks
---------------------------------------------------------------

The first DC-set run converted code 0 with every P bottom plate on VREFP in
trial 1. The logic outputs during tracking already held a finished pattern
(``1101010101``), and a conversion took 8 CLK cycles instead of 16.

Cause: the adc_bridge into d_cosim had separate low and high thresholds
(0.5 V and 0.7 V), so every CLK edge passed through the unknown state. The
Icarus shim hands that to the RTL as x, and a 0 to x to 1 edge is two
posedges, so every flip-flop was clocked twice a cycle.

Fix: one threshold at half the supply (``in_low = in_high``), so the bridge
never produces x. A digital-only copy of the harness (the core replaced by a
resistor on the comparator output) shows WAKE of 8 cycles and the first
trial pattern ``1000000000`` at 0.70 us.

1.2 Ports wider than 32 bits hang the Icarus shim
-------------------------------------------------

The d_cosim Icarus shim keeps each port in one 32-bit word. A 40-bit output
port made the run hang at the first event. ``logic/sar_cosim.sv`` splits the
outputs over two ports of 29 and 11 bits.

1.3 The synthesised-logic run stopped with "timestep too small" on VDDD
-----------------------------------------------------------------------

The three-conversion run of the synthesised sar_ctrl stopped with the time
step collapsing on node ``vddd``: at 0.69 us under trapezoidal integration at
reltol 1e-3, at 0.09 us under gear at 1e-3 and at 0.84 us under trapezoidal
at 1e-4. A 1 nF decoupling capacitor on VDDD, as the supply pin has on chip,
did not help on its own. Gear at reltol 1e-4 with the capacitor runs the
whole 3.75 us and reads back the three codes the comparator pattern spells
(700, 341 and 1000), at 27.3 uW on VDDD and about 1200 s of CPU. The run
keeps those settings. The cause inside the cell netlist was not found.

1.4 DATA and DRDY are read at the bridge
----------------------------------------

DATA and DRDY go to the host and to no analog block, so the converter decks
read them at the bridge output and carry no boundary cell or load on them.
This removes 22 sg13g2 cells (88 devices) from every converter deck. The
VDDD power of the output stage is part of the synthesised-logic run, which
loads every output with a buf_1.

1.5 The offset figure cancelled the comparator offset
-----------------------------------------------------

The first offset post-processing added the final top-plate residue to the
code, in steps of one LSB, before subtracting the ideal code of a zero
input. The first eight mismatch samples then read within 0.12 LSB of zero
although their codes spread from 511 to 514. The residue after the last
trial is the input less the final DAC level, so code plus residue rebuilds
the input and removes the comparator offset, which is the offset the host
sees. The figure is now the code less the ideal continuous code of zero
(511.5), and the residue is printed beside it.

2. Analog blocks
================

2.1 vcm_buffer leaked 337 nA in power-down
------------------------------------------

With the bias off, the output stage still conducted from VDDA through the
output node. An sg13_hv foot switch now opens the buffer in power-down, and
VCMB is parked high, which brings the power-down current to 0.03 nA at
typical and 0.37 nA at fast_hot (``signoff sim signoff/sar_adc.toml vcm``).

2.2 vcm_buffer systematic offset
--------------------------------

The five-transistor OTA has a systematic offset of 8 mV to 11 mV at the
corners, so VCMB never comes within 5 mV of VCM at slow_cold and the own row
``vcm_settle`` fails there. It is not fixed in the first cut. A larger
mirror or a cascoded load would reduce it, and the row stays on the pending
list.

2.3 Shared P and N drivers
--------------------------

Each capacitor group has one bbm and one set of ls_hv for both arrays. The
N array takes the complement by having its sw_ref gates swapped, so a group
needs one code bit, not two, and the skew between the P and N plates of one
group is zero. In power-down the entry puts the P bottom plates on VREFN and
therefore the N bottom plates on VREFP. This differs from the architecture's
power-down table, which puts every bottom plate on VREFN, and is harmless
because sw_top and the short close first. The ``dac_n`` outputs of sar_ctrl
are left unconnected.

2.4 Top-plate dip at the first trial
------------------------------------

At the first trial the groups do not switch at exactly the same instant, so a
top plate that settles near ground dips below it for about 2 ns. Before the
fan-out buffers of 2.5 the dip was -0.154 V in range A at code 0 (typical).
With them the lowest top plate of the whole DC set is -0.067 V at typical
and -0.102 V at slow_cold (``signoff sim signoff/sar_adc.toml dc_set``), above
the -0.3 V of the own row ``dc_set_top_plate``. The dip agrees within 1 mV
between gear at reltol 1e-4 and trapezoidal at 1e-3.

2.5 Top plate below -0.3 V at the first trial in range B
---------------------------------------------------------

The first DC-set run at typical met every code but printed a lowest top plate
of -0.32 V, at the first trial of the range B code-0 conversion. The probe of
the switch gates showed the lower eight groups, which leave tracking from
VCMB, turning on 0.3 ns after groups 8 and 9. The lines trk_lo and cm_lo reach
ten decoders each and trk_hi only two, all from the same buf_1 boundary cell,
so the lower groups saw a slower edge. With the MSB already on VREFN and the
lower quarter not yet on VREFP, top_n overshot below ground.

Fix: fan-out buffers inside the core on the driver supply, buf_8 on trk_lo
and cm_lo and buf_2 on trk_hi. The groups then turn on within 0.06 ns of each
other, and the same conversion's lowest top plate is -0.026 V.

3. Simulation time
==================

3.1 Whole-converter CPU rate
----------------------------

The whole-converter deck holds about 2000 PSP devices (936 in the twelve
bbm, 705 in the 47 ls_hv, the rest in the comparator, buffer, guard,
switches and the sg13g2 boundary cells) and 2050 cap_cmim units, which
ngspice expands to 12542 equations. PSP evaluation takes about 75 % of the
time, so the cost goes with device count times iterations.

The following table gives the CPU time of the first 1.7 us of the range A
DC set (reset, WAKE and the code-0 conversion) at typical.

.. list-table::
   :header-rows: 1

   * - Integration
     - Points
     - CPU (s per simulated us)
     - Lowest top plate (V)
   * - gear, reltol 1e-4, step limit 1 ns
     - 11078
     - 460
     - -0.1539
   * - gear, reltol 1e-3, step limit 1 ns
     - 5846
     - 220
     - -0.1549
   * - trapezoidal, reltol 1e-3, step limit 1 ns
     - 4652
     - 175
     - -0.1543
   * - trapezoidal, reltol 1e-3, step limit 5 ns
     - 3556
     - 154
     - -0.1543

These runs used the default Sparse 1.3 solver with the first harness (before
the fan-out buffers and with boundary cells on DATA). With KLU (3.2) and the
present harness the three runs of the DC set take 156 s per simulated us at
typical and 160 s at slow_cold, with seven to nine runs sharing the eight
cores.

The top plates of the trapezoidal run agree with gear at 1e-4 within 20 uV
at every trial of that conversion, which is below 0.01 LSB, and both give
code 0. The converter decks therefore run trapezoidal at reltol 1e-3 with a
5 ns step limit. Looser voltage and charge tolerances raised the number of
points and were dropped. The rate is still about four times the 40 s
target.

3.2 Slow corner forty times slower in the matrix factorisation
--------------------------------------------------------------

The DC set at slow_cold ran at about 800 s of CPU per simulated microsecond,
four times typical. ngspice's own rusage on the first 0.3 us showed 411 s of
500 s in matrix factorisation, against 7 s at typical for a similar number
of iterations. The default Sparse 1.3 solver re-pivots the 12276-equation
matrix when the cold leakage conductances make its pivots small. With KLU
(``klu`` in the options of every run) the same 0.3 us takes 41 s, of which
2.5 s is factorisation.

3.3 No operating point at fast_hot under KLU
--------------------------------------------

The first CI run stopped the DC set at fast_hot before the first time step.
KLU reported a singular matrix at the request node of a bbm and then at the
internal node of the rppd bias resistor of vcm_buffer, and gmin and source
stepping failed. The driver supply is off at time zero, so the bbm nodes have
no path but leakage, which at fast_hot leaves pivots that KLU rejects. A
1 Tohm shunt from every node to ground (``rshunt=1e12``) in the converter
decks gives them a path, and the same deck then starts and runs. The shunts
add at most 44 nA to the power-down rail sum (12300 nodes at up to 3.6 V).

The shunts are kept out of the sine record, which runs at typical only.
With them, the third of its four runs stopped with "timestep too small" at
2.23 us in CI, while the same run without them had completed. The offset
samples keep them, because without them the operating point of the third
mismatch sample failed in the same way as fast_hot.

3.4 CI budget
-------------

The rate of about 150 s of CPU per simulated microsecond is four times the
40 s that the architecture budgets. CI holds the sine record at typical
(four runs of 4.7 us and the 3.75 us synthesised-logic run) and the DC set at
three corners (three runs of 3.7 us to 4.7 us each), about 10500 CPU seconds
on eight cores. The benches that break the budget are offset (20 mismatch
samples, 55 us), gain (14 us over the corners), wakeup (14 us) and powerdown
(11 us), which together would add about 14000 CPU seconds. They run from
``make long`` and their rows stay on the pending list.

What was tried, in order: gear at reltol 1e-3 and trapezoidal integration
(2.6 times faster than gear at 1e-4, same codes and top plates), a 5 ns step
limit (12 %), looser voltage and charge tolerances (slower, dropped), DATA
read at the bridge (88 devices fewer), the KLU solver (twelve times faster at
slow_cold, 15 % at typical), records split over parallel runs, and a lower
priority for the converter runs so that the longest single run, the
synthesised logic at about 1000 s, is not stretched. The remaining cost is
PSP evaluation of about 1900 devices. A leaner bbm and ls_hv (1640 of the
devices) is the next step.

4. Benches
==========

4.1 The wakeup and powerdown decks read vdd in their control blocks
-------------------------------------------------------------------

Both decks measured a crossing at ``{vdd/2}`` inside ``.control``, where the
deck parameters are not defined, so the measure failed and signoff voided the
run although the conversions and rail currents were simulated. Moving the
measures into netlist ``.meas`` lines failed as well, because a netlist
``at=`` cannot name another measure, and the ``param`` measures were
evaluated a second time as failed. The decks now take the level in the
control block from the simulated VDDD (``0.5 * vecmax(v(vddd))``) and use
``find ... when``, which a short deck of known crossings read back exactly
(50 mV and 0.1005 us).
