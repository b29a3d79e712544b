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

Not recorded yet.
