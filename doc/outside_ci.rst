========================
sar_adc runs outside CI
========================

1. Runs
=======

CI judges every row at the three corners of the specification. The runs
below cover what those corners leave out: the crossings of the supply,
process and temperature ranges, inputs beyond the conversion range, and the
order in which the supplies come up. Each is a make target, and its
results are recorded here as they came, failures included. Every figure is
from the schematic, with the drawn switches and level shifter as their
capacitance-only extraction.

.. list-table::
   :header-rows: 1

   * - Target
     - Configuration
     - What it runs
   * - ``make crossings``
     - ``sweeps/crossings.toml``
     - the block benches at nine crossings, and ``powerdown`` with VDDD
       50 mV below VDDA
   * - ``make overrange``
     - ``sweeps/outside_ci.toml``
     - one input at 0 V, at VDDH and at the pin limits, in both ranges at
       every corner, and a bisection of the overload limit
   * - ``make overrange_levels``
     - ``sweeps/outside_ci.toml``
     - each input at one overload level a range (1.75 V and 2.1 V unless
       ``OVERRANGE_LEVELS`` says otherwise) at fast_hot
   * - ``make supply_order``
     - ``sweeps/outside_ci.toml``
     - both supply orders with the inputs at 1.6 V
   * - ``make package``
     - ``sweeps/outside_ci.toml``
     - the DC set with the package inductance at every corner
   * - ``make plots``
     - ``signoff/sar_adc.toml``
     - the ``model`` and ``vcm`` benches at every corner, for the plots of
       the datasheet

2. Crossings
============

The crossing corners follow. Each carries VDDH as a parameter, and
``vddd_delta`` moves VDDD away from VDDA in the converter harness.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDDA (V)
     - VDDH (V)
     - Temperature (C)
     - Passives
   * - slow_hot
     - ss
     - 1.08
     - 3.0
     - 85
     - wcs
   * - fast_hot_low
     - ff
     - 1.08
     - 3.0
     - 85
     - bcs
   * - fast_hot_wcs
     - ff
     - 1.32
     - 3.6
     - 85
     - wcs
   * - slow_cold_bcs
     - ss
     - 1.08
     - 3.0
     - -40
     - bcs
   * - slow_cold, VDDA low and VDDH high
     - ss
     - 1.08
     - 3.6
     - -40
     - wcs
   * - slow_cold, VDDA high and VDDH low
     - ss
     - 1.32
     - 3.0
     - -40
     - wcs
   * - fast_hot, VDDA low and VDDH high
     - ff
     - 1.08
     - 3.6
     - 85
     - bcs
   * - fast_hot, VDDA high and VDDH low
     - ff
     - 1.32
     - 3.0
     - 85
     - bcs
   * - fast_hot_vddd_low (VDDD 1.27 V)
     - ff
     - 1.32
     - 3.6
     - 85
     - bcs

The following table gives the figures that the rows judge, from one run of
``make crossings`` on commit 14bb1d7, after sw_in was widened (30 runs on
two cores). Every row was met. With the delay pmos at 1.6 um, an earlier
run gave a driver delay of 6.22 ns at slow_hot, which missed the row
(design notes, section 2.11).

.. list-table::
   :header-rows: 1

   * - Bench, figure (limit)
     - slow_hot
     - fast_hot_low
     - fast_hot_wcs
     - slow_cold_bcs
   * - comparator, decision (at most 15 ns)
     - 1.386
     - 0.850
     - 0.641
     - 1.385
   * - vcm, phase margin (at least 60 deg)
     - 75.7
     - 71.6
     - 73.7
     - 72.0
   * - vcm, settling (at most 0.5 us)
     - 0.317
     - 0.168
     - 0.153
     - 0.199
   * - switch_drive, delay (at most 6 ns)
     - 5.692
     - 3.861
     - 3.212
     - 4.273
   * - switch_drive, non-overlap (at least 1 ns)
     - 2.911
     - 1.844
     - 1.361
     - 2.136
   * - supply_guard, hold and off (1)
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1

After ls_hv was given the rated lengths and a held latch (design notes,
section 2.13), ``switch_drive`` at slow_hot gives a delay of 7.56 ns
against 6 ns and a non-overlap of 2.70 ns. The other crossings were not
rerun.

The supply pairings of ``switch_drive`` and ``supply_guard`` follow.

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay (ns)
     - Non-overlap (ns)
     - Hold, off
     - Guard current from VDDH (nA)
   * - slow_cold, 1.08 V and 3.6 V
     - 4.380
     - 2.150
     - 1, 1
     - 23.8
   * - slow_cold, 1.32 V and 3.0 V
     - 3.413
     - 1.463
     - 1, 1
     - 0.145
   * - fast_hot, 1.08 V and 3.6 V
     - 3.586
     - 1.639
     - 1, 1
     - 45.7
   * - fast_hot, 1.32 V and 3.0 V
     - 3.330
     - 1.452
     - 1, 1
     - 6.54

``powerdown`` at fast_hot_vddd_low gave 0.0921 uA on the analog and
reference rails and VDDH (1 uA row) and a lowest top plate of -0.101 V, with
VDDA at 52.1 nA and VDDD at 121.4 nA. In an earlier run at fast_hot with
VDDD equal to VDDA only the VDDD current differed (140.1 nA against
129.5 nA), so the 50 mV split leaves no VDDA gate half on.

``sw_in_ron`` has no row of its own. Its largest on-resistance of sw_in_16
at 1.6 V is held against the 400 ohm of the drawn row ``sw_in_16_ron`` at
the CI corners. Before the widening of design notes, section 2.10, it read
623 ohm at slow_hot and 424 ohm at fast_hot_low, both missed.

.. list-table::
   :header-rows: 1

   * - Corner
     - sw_in_16 at 1.6 V (ohm)
     - sw_in_1 over 16 at 1.6 V (ohm)
   * - slow_hot
     - 382
     - 338
   * - fast_hot_low
     - 260
     - 230
   * - fast_hot_wcs
     - 168
     - 146
   * - slow_cold_bcs
     - 236
     - 207

The ``model`` bench at slow_hot, where sw_in is weakest, gave an SNDR of
59.01 dB in range A and 59.00 dB in range B with a tracking term of
0.022 mV in range A, so the crossing costs the model nothing that the CI
corners do not show.

3. Overrange
============

``make overrange`` converts, in each range and at each corner, one input at
0 V and at VDDH with the other at 0.8 V, and the pin limits (one input at
1.6 V and the other at 0 V, both ways), each followed by an in-range
conversion of the code centre nearest 0.1 V (554 in range A, 544 in range
B). Every run starts from power-up, and the overload steps in at 0.40 us,
before the first tracking phase. A flattened netlist gives the 421 sg13_lv
devices, the run saves the nets they touch, and the largest voltage between
any two terminals of each is taken from 0.30 us on, after the power-up
transient. The overload is judged on the comparator and vcm_buffer, the
only thin-oxide blocks that an input reaches through the top plates and
VCMB. The figures below come from the run on commit a7cc187.

The following table gives the cases. The in-range conversion after every
case read its ideal code at every corner.

.. list-table::
   :header-rows: 1

   * - Range, case
     - Code, typical, slow_cold, fast_hot
     - Lowest top plate (V)
     - Comparator and buffer, largest (V)
   * - A, VINP 0 V
     - 169, 170, 170 (ideal 170)
     - 0.336, 0.303, 0.352
     - 1.428, 1.369, 1.495
   * - A, VINP at VDDH
     - 511, 511, 896 (ideal 1023)
     - -1.654, -1.442, -1.867
     - 2.853, 2.519, 3.186
   * - A, VINP 1.6 V, VINN 0 V
     - 1023, 1023, 1023
     - -0.246, -0.286, -0.225
     - 1.442, 1.371, 1.543
   * - A, VINP 0 V, VINN 1.6 V
     - 0, 0, 0
     - -0.198, -0.221, -0.193
     - 1.423, 1.369, 1.520
   * - B, VINP 0 V
     - 255, 255, 255 (ideal 256)
     - 0.342, 0.318, 0.340
     - 1.365, 1.313, 1.483
   * - B, VINP at VDDH
     - 1023, 1023, 768 (ideal 1023)
     - -1.101, -0.932, -1.263
     - 2.301, 2.012, 2.583
   * - B, pin limits
     - 1023 and 0 at every corner
     - 0.007 to -0.050
     - 1.427, 1.340, 1.475 at worst

Outside the comparator and buffer, no thin-oxide device passes 1.45 V in
any case: phase_drive reaches 1.297, 1.213 and 1.447 V and bbm 1.288, 1.203
and 1.441 V at typical, slow_cold and fast_hot, whatever the input. Before
the change of design notes, section 2.11, bbm's slow nodes put 1.64 V to
1.89 V and phase_drive 1.83 V on thin oxide at every conversion.

The overload limit was bisected at fast_hot, where the pin cases put the
most voltage on the comparator and buffer, in seven steps between 1.6 V and
VDDH with the other input at 0.8 V, the last 15.6 mV wide. A step passes
when those devices stay within 1.6 V and the next conversion is within
2 LSB. Every failing step failed on the comparator's input pair, never on
the next code.

.. list-table::
   :header-rows: 1

   * - Range
     - Overloaded input
     - Passes at (V)
     - Fails at (V)
   * - A
     - VINP
     - 1.6625
     - 1.6782
   * - A
     - VINN
     - 1.6782
     - 1.6938
   * - B
     - VINP
     - 1.9750
     - 1.9907
   * - B
     - VINN
     - 1.9750
     - 1.9907

These limits, of the comparator before the change of design notes, section
2.12, fall short of the 1.75 V and 2.1 V that the architecture expected.
``make overrange_levels`` converted 1.75 V in range A and 2.1 V in range B
on each input at fast_hot, with the other input at 0.8 V, on commit
0500637, the comparator of design notes, section 2.17, whose pair drains
are reset by nmos followers and equalized by a transmission gate. The
following table gives those four runs. Each passes: the input pair stays
within 1.6 V and the next code is right. The largest voltage on the
comparator is across the SR latch (``xsrnp1``, drain to source), not the
pair. The run of VINP in range A stopped once at 2.42 us with "timestep too
small" on VDDA and passed on its rerun with gear at reltol 1e-4. The
bisection and the cases at every corner were not rerun, so the limits in
the table above stand as those of the earlier comparator, and the present
limit is known only to lie above the levels below.

.. list-table::
   :header-rows: 1

   * - Case, fast_hot
     - Code
     - Next code
     - Lowest top plate (V)
     - Comparator, largest (V)
     - Input pair, largest (V)
   * - A, VINP at 1.75 V
     - 911
     - 554
     - -0.355
     - 1.499
     - 1.454
   * - A, VINN at 1.75 V
     - 111
     - 554
     - -0.329
     - 1.491
     - 1.448
   * - B, VINP at 2.1 V
     - 918
     - 544
     - -0.329
     - 1.490
     - 1.469
   * - B, VINN at 2.1 V
     - 106
     - 544
     - -0.364
     - 1.493
     - 1.468

The comparator of commit 477a3aa, with the drains reset through the latch
nmos, gave the same codes within one (912, 112, 917 and 106) and an input
pair within 1.453 V in range A and 1.473 V in range B.

An input at
VDDH pulls a top plate to -1.4 V to -1.9 V at the first trial, not the
-0.7 V that a clamp by the sw_top junction would give, and folds the code
back into the range at every corner in range A and at fast_hot in range B.
The charge loss starts inside the bisection range: at fast_hot, 1.85 V on
VINP in range A reads 925 against about 959, and 2.1 V in range B reads 918
against about 927.

4. Supply order
===============

``make supply_order`` ramps the late supply at 1.5 us, with the inputs at
1.6 V, RST_N low until both supplies are up, PD high and CLK running, at
typical and fast_hot. A supply counts as missing until the late rail starts
its ramp. The figures follow, typical and fast_hot, from the run on commit
a7cc187.

.. list-table::
   :header-rows: 1

   * - Figure
     - VDDH first
     - VDDA first
   * - Current into each input pin
     - 635.6 and 714.5 uA at 0 us, while VDDH ramps
     - 635.6 and 714.5 uA from 0 to 1.5 us
   * - VREFP into VREFN, upper bound
     - 257.6 and 274.4 uA, for about 2 ns as VDDA rises, while VREFN takes
       2.1 mA from the plates
     - 0 and 0.001 uA
   * - Switch gates while a supply is missing
     - tracking lines at most 0.18 V, reference gates and top_on at most
       0.11 V, pmos lines at VDDH
     - every gate at most 0.083 V

The input current is the input back-driving the unpowered VDDH rail through
the sw_in pmos junctions, which DR-6 expects, so no input may exceed 0.3 V
while VDDH is off. No VREFP switch turned on in either order.

The upper bound of the VREFP to VREFN current was traced at typical on
commit 95e340e (``signoff sim sweeps/outside_ci.toml supply_order --corner
typical``, which now prints the lowest bottom plates and the reference
charges, and a copy of its VDDH-first deck that saved the reference
currents, the group 9, 8 and 2 gates and plates and the top plates). The
current is no path between the references. As VDDA passes 0.88 V,
supply_guard releases the level shifters and the power-down state is set in
one step: the P array's VREFN switches close and VREFN takes 4.65 pC from
its plates, which had tracked the 1.6 V input, with a peak of 2.16 mA. The
N array's reference gates are swapped, so the same level shifters close its
VREFP switches, and VREFP first takes 0.29 pC from the N plates and then
returns 0.67 pC, with the 263.5 uA peak, once the falling top plates have
pulled those plates 32 mV below VREFP. Every VREFP gate of the P array
stayed within 23 mV of ground and every bottom plate above -0.073 V, so no
VREFP switch of the P array conducted while a VREFN switch of the same
plate did. The bound of the table takes the smaller of the two rails'
currents at each instant, and both are large at once only because both
arrays settle at the same edge. Nothing was changed. At typical the
inputs then took 668.6 uA each while VDDH was missing, in both orders.

The input current cannot be removed by a small change. The sw_in pmos is
needed for a flat on-resistance up to 1.6 V, and its drain and source
junctions forward-bias into its well whenever an input lies a diode drop
above VDDH. A well on any other node would need a switched well supply
that follows the higher of VDDH and the input. The rule that no input
exceeds 0.3 V while VDDH is off stays a binding rule of the datasheet,
with this current.

5. Logic fault on the transistors
=================================

The planted logic fault ``entry_no_first_step`` drops the first power-down
entry step, so the bottom plates move to the references while sw_top is
still open. CI catches it with the ``logic`` bench. It was also run once on
the transistors, as a patched copy of the project with the logic rebuilt,
with ``signoff sim signoff/sar_adc.toml powerdown --corner typical``. The
lowest top plate during entry fell to -0.506 V, in the trials and at count
15 alike, against -0.149 V without the fault and the -0.3 V of the row
``powerdown_top_plate``, and the power-down current read 0.1028 uA. That
run is not repeated in CI, because a fault entry on the ``powerdown`` bench
would rerun it at every corner.

6. Package inductance
=====================

CI runs the converter with the package's resistance and without its
inductance (design notes, section 1.15). The runs with the whole package,
2.5 nH and 0.65 ohm on each of VDDA, VDDD, VDDH and VSS, are given in the
following table. They were made with ``signoff sim signoff/sar_adc.toml
BENCH --corner CORNER`` on the circuits before the comparator and
level-shifter changes (commit 36e2834 for the DC set at typical, 2a3351a
for the rest), on a machine that ran about ten simulations on eight cores.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Figures
     - CPU (s per simulated us)
   * - ``dc_set``, typical
     - every code right, error 0, lowest top plate -0.068 V; bounce of
       VDDH, VDDA, VDDD and VSS 75.5, 30.0, 32.1 and 11.0 mV
     - 103.4
   * - ``dc_set``, slow_cold
     - every code right, lowest top plate -0.112 V; bounce 65.9, 17.1,
       21.7 and 9.4 mV
     - 113.7
   * - ``dc_set``, fast_hot
     - every code right, lowest top plate -0.043 V; bounce 84.8, 45.7,
       50.0 and 12.8 mV
     - 98.1
   * - ``powerdown``, typical, slow_cold, fast_hot
     - 0.0221, 0.0095 and 0.0919 uA; lowest top plate -0.148, -0.207 and
       -0.102 V
     - 49.2, 58.6, 48.6
   * - ``gain``, typical
     - ratio 0.749996
     - 98.9
   * - ``wakeup``, typical
     - 1.598 us, VCMB at the first sampling instant -0.047 mV
     - 97.7
   * - ``offset``, typical, 20 samples
     - -4.23 to 4.53 LSB, no rerun
     - 86.4 to 97.6
   * - ``sine``, typical
     - no SNDR: one of the four runs stopped (design notes, 1.14); the
       other three gave 21.2 to 21.3 uW on VDDA, 37.6 to 38.0 uW on VDDH and
       9.0 to 10.0 uW on VREFP
     - 118

On the merged circuits (commit c13fac9) the first DC-set run at slow_cold
stopped at 2.105 us, and the same deck without the inductance ran through
(design notes, section 1.15). ``make package`` was not run as a whole on
the present circuits.

