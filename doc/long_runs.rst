=============================
sar_adc long converter runs
=============================

1. Runs outside CI
==================

The gain, offset, wakeup and powerdown benches simulate the whole converter
for 2.75 us to 4.8 us a run, at every corner they name, and offset does so
for 20 mismatch samples. At about 150 s of CPU per simulated microsecond
they would double the CPU time of CI, so they run from ``make long``, which
calls ``signoff sim sweeps/sar_adc_long.toml gain wakeup powerdown offset``.
Their rows stand in the pending list of the sign-off configuration. The
figures below come from the schematic and were read from the logs of one
such run. Failures are recorded as they came.

2. Results
==========

The following table gives the figures of the ``make long`` run made on the
configuration of this commit, read from each run folder.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - typical
     - slow_cold
     - fast_hot
   * - Gain ratio, range B to range A
     - 0.74625 to 0.75375
     - 0.750008
     - 0.750013
     - 0.750046
   * - Power-down current, rail sum (uA)
     - at most 1
     - 0.043
     - 0.037
     - 0.501
   * - of which VDDA, VDDH, VREFP, VCM (nA)
     -
     - 6.6, 36.1, 1.1, -0.5
     - 1.5, 35.8, 0.5, -0.4
     - 443.9, 56.7, 1.2, -0.5
   * - Lowest top plate during power-down entry (V)
     -
     - 0.136
     - 0.101
     - 0.162
   * - drv_en off after PD rises at 1.72 us (us)
     -
     - 2.198
     - 2.198
     - 2.198
   * - Wake-up to a code within 1 LSB of the settled one (us)
     - at most 2
     - 1.573
     - 1.573
     - 1.573
   * - VCMB at the first sample against the third (mV)
     - within 5
     - -0.20
     - -0.44
     - -0.04

Gain, wakeup, the power-down current and the VCMB check met their rows at
every corner. The wakeup stretch row (1 us) is missed at 1.573 us and gates
nothing. The gain and offset figures come from the full ``make long`` run.
The wakeup and power-down figures come from a rerun of those two benches
(``signoff sim sweeps/sar_adc_long.toml wakeup powerdown``) after their
measures were repaired (design notes, section 4.1). At fast_hot VDDA carries
444 nA against a budget line of 150 nA. The VDDH figures of about 36 nA are
mostly the node shunts of the options (at most 44 nA), so the real VDDH
leakage is not resolved by these runs.

The following table gives the offset of each mismatch sample at typical.
Range A and range B gave the same code in every sample, so one column
serves both. The residue is top_n less top_p after the final trial.

.. list-table::
   :header-rows: 1

   * - Sample
     - Code
     - Offset (LSB)
     - Residue (mV)
   * - 1
     - 510
     - -1.5
     - 4.11
   * - 2
     - 510
     - -1.5
     - 4.44
   * - 3
     - 513
     - 1.5
     - -2.27
   * - 4
     - 513
     - 1.5
     - -2.07
   * - 5
     - 510
     - -1.5
     - 4.22
   * - 6
     - 510
     - -1.5
     - 4.42
   * - 7
     - 512
     - 0.5
     - 0.24
   * - 8
     - 511
     - -0.5
     - 1.99
   * - 9
     - 511
     - -0.5
     - 2.13
   * - 10
     - 509
     - -2.5
     - 6.53
   * - 11
     - 513
     - 1.5
     - -1.91
   * - 12
     - 511
     - -0.5
     - 2.27
   * - 13
     - 513
     - 1.5
     - -2.00
   * - 14
     - 511
     - -0.5
     - 2.23
   * - 15
     - 512
     - 0.5
     - 0.01
   * - 16
     - 509
     - -2.5
     - 6.50
   * - 17
     - 511
     - -0.5
     - 2.13
   * - 18
     - failed
     -
     -
   * - 19
     - 511
     - -0.5
     - 2.29
   * - 20
     - 510
     - -1.5
     - 4.36

Sample 18 stopped with "timestep too small" at 1.29 us, so signoff counts the
row as not measured. Over the other 19 samples the mean is -0.45 LSB and the
standard deviation 1.31 LSB, so mean minus and plus 3 sigma are -4.38 LSB
and 3.49 LSB, within the 10 LSB limit. This statistic was computed from the
printed offsets, not by signoff.
