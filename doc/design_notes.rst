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
----------------------------------------------------------------------

The three-conversion run of the synthesised sar_ctrl fed VDDD through 1 ohm
with no capacitance, and stopped at 0.69 us (trapezoidal) or 0.09 us (gear)
with the time step collapsing on node ``vddd``. The supply node had only the
cell capacitances, so each clock edge was a step on a stiff node.

Fix: a 1 nF decoupling capacitor on VDDD, as the macro's supply pin has on
chip. The power is still taken from the source current averaged over the
three conversions, where the capacitor's net charge is zero.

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

At the first trial of a code-0 conversion the groups do not switch at the
same instant, and top_n dips to -0.154 V for about 2 ns before settling at
0.03 V (typical, first conversion of ``dc_set``). It stays above the -0.3 V
of the own row ``dc_set_top_plate``. The figure agrees within 1 mV between
gear at reltol 1e-4 and trapezoidal at 1e-3.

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

The top plates of the trapezoidal run agree with gear at 1e-4 within 20 uV
at every trial of that conversion, which is below 0.01 LSB, and both give
code 0. The converter decks therefore run trapezoidal at reltol 1e-3 with a
5 ns step limit. Looser voltage and charge tolerances raised the number of
points and were dropped. The rate is still about four times the 40 s
target.
