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
   * - ``make supply_order``
     - ``sweeps/outside_ci.toml``
     - both supply orders with the inputs at 1.6 V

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
``make crossings`` (29 runs, 20 minutes on two cores). Every row was met.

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
     - 5.814
     - 4.302
     - 3.496
     - 4.383
   * - switch_drive, non-overlap (at least 1 ns)
     - 3.322
     - 2.574
     - 1.926
     - 2.324
   * - supply_guard, hold and off (1)
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1

The supply pairings of ``switch_drive`` and ``supply_guard`` follow.

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay (ns)
     - Non-overlap (ns)
     - Hold, off
     - Guard current from VDDH (nA)
   * - slow_cold, 1.08 V and 3.6 V
     - 4.279
     - 2.133
     - 1, 1
     - 23.8
   * - slow_cold, 1.32 V and 3.0 V
     - 3.524
     - 1.805
     - 1, 1
     - 0.145
   * - fast_hot, 1.08 V and 3.6 V
     - 4.035
     - 2.367
     - 1, 1
     - 45.7
   * - fast_hot, 1.32 V and 3.0 V
     - 3.728
     - 2.157
     - 1, 1
     - 6.54

``powerdown`` at fast_hot_vddd_low gave 0.0869 uA on the analog and
reference rails and VDDH (1 uA row) and a lowest top plate of -0.103 V, with
VDDA at 52.1 nA and VDDD at 129.5 nA. At fast_hot with VDDD equal to VDDA
only the VDDD current differs (140.1 nA), so the 50 mV split leaves no VDDA
gate half on.

``sw_in_ron`` has no row of its own. Its largest on-resistance of sw_in_16
at 1.6 V, against the 400 ohm of the drawn row ``sw_in_16_ron`` at the CI
corners, is missed at two crossings.

.. list-table::
   :header-rows: 1

   * - Corner
     - sw_in_16 at 1.6 V (ohm)
     - sw_in_1 over 16 at 1.6 V (ohm)
   * - slow_hot
     - 623 (missed)
     - 568 (missed)
   * - fast_hot_low
     - 424 (missed)
     - 383
   * - fast_hot_wcs
     - 274
     - 244
   * - slow_cold_bcs
     - 386
     - 354

The miss at 85 C with VDDH at 3.0 V is described in the design notes,
section 2.10, and is listed as ``crossing_sw_in_ron``.
