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

3. Overrange
============

``make overrange`` converts, in each range and at each corner, one input at
0 V and at VDDH with the other at 0.8 V, and the pin limits (one input at
1.6 V and the other at 0 V, both ways), each followed by an in-range
conversion of the code centre nearest 0.1 V. It prints the codes and the
largest voltage between any two terminals of every sg13_lv device, from a
flattened netlist, and judges the overload on the comparator and
vcm_buffer, the only thin-oxide blocks that an input reaches. The figures
below come from one run on commit 44ba78e, before the reset state of the
design notes, section 1.7, and before the converter runs started from
power-up. The bisection of the overload limit was started and not
finished, so the limit is not recorded, and the safe input in the README is
the pin limits, which these runs cover.

The following table gives range A. The in-range conversion after every case
read its ideal code (554) at every corner.

.. list-table::
   :header-rows: 1

   * - Case
     - Code, typical, slow_cold, fast_hot
     - Comparator and buffer, largest (V)
     - Whole deck, largest (V)
   * - VINP 0 V, VINN 0.8 V
     - 169, 170, 170
     - 1.425, 1.370, 1.490
     - 1.781, 1.643, 1.875
   * - VINP at VDDH, VINN 0.8 V
     - 1023, 511, 896
     - 2.832, 2.507, 3.158
     - 2.832, 2.507, 3.158
   * - VINP 1.6 V, VINN 0 V
     - 1023, 1023, 1023
     - 1.444, 1.371, 1.543
     - 1.780, 1.643, 1.872
   * - VINP 0 V, VINN 1.6 V
     - 0, 0, 0
     - 1.406, 1.370, 1.520
     - 1.780, 1.643, 1.872

The following table gives range B, where the in-range conversion read 544
at every corner.

.. list-table::
   :header-rows: 1

   * - Case
     - Code, typical, slow_cold, fast_hot
     - Comparator and buffer, largest (V)
     - Whole deck, largest (V)
   * - VINP 0 V, VINN 0.8 V
     - 255, 255, 255
     - 1.365, 1.313, 1.483
     - 1.780, 1.661, 1.894
   * - VINP at VDDH, VINN 0.8 V
     - 1023, 1023, 768
     - 2.294, 2.012, 2.568
     - 2.294, 2.012, 2.568
   * - VINP 1.6 V, VINN 0 V
     - 1023, 1023, 1023
     - 1.366, 1.270, 1.474
     - 1.781, 1.646, 1.894
   * - VINP 0 V, VINN 1.6 V
     - 0, 0, 0
     - 1.425, 1.296, 1.472
     - 1.781, 1.646, 1.894

Three findings stand out. An input at VDDH folds back into the range at
slow_cold and fast_hot (511 and 896 in range A, 768 in range B at fast_hot)
and puts 2.0 V to 3.2 V on the comparator's input devices, as DR-5 and
DR-20 expect; the input must stay below the overload limit, which is not
yet measured. At the pin limits the comparator and buffer stay within
1.55 V. In every case, whatever the input, thin-oxide devices of bbm reach
1.64 V to 1.89 V and those of phase_drive up to 1.83 V at fast_hot, above
the 1.6 V of the kit's model limits. Their nodes drive the input gates of
ls_hv, whose latch swings the full VDDH, so coupling through those gates is
the likely cause. It is not analysed yet and is listed as ``lv_overshoot``.

4. Supply order
===============

``make supply_order`` brings the supplies up in both orders with the inputs
at 1.6 V, at typical and fast_hot, and prints the current out of each
input, from VREFP into VREFN, and every switch gate while a supply is
missing. It has tcltests of its measurement procedures and has not been
run to completion, so no result is recorded, and the item is listed as
``supply_order_run``.
