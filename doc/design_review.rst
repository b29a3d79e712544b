=====================================
sar_adc design review: findings table
=====================================

1. Findings of the plan review
==============================

The plan was reviewed before any design work by reviewers who had no part in
it. Each finding below was worked as a concrete case, and the architecture
carries its fix. The following table gives, for each finding, the failing
case, its severity, the fix and the test or run that covers it. Where the
covering part is not built yet, the table says so and names the part of the
work that will build it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - sar_ctrl runs as RTL in the converter decks, so the power row sees no
       logic supply and reads about 40 uW low.
     - serious
     - The ``sine`` bench adds the VDDD power of a three-conversion run of the
       synthesised sar_ctrl on kit transistor cells.
     - ``sine`` bench, ``vddd_uw`` printed beside ``power_uw`` (CI, typical).
   * - DR-2
     - .noise of the comparator at a latched or metastable operating point
       gives a meaningless input noise.
     - serious
     - .noise on a copy with the latch cut and the input pair at its
       mid-integration drain voltage, sigma from S_id, gm and the integration
       time.
     - ``model`` bench, every corner in CI: ``cmp_sigma_v`` beside the hand
       value ``cmp_sigma_hand_v`` (the run fails beyond a factor of 2), and
       own row ``comparator_noise_budget``; tcltests of the formula in
       tests/model_params.test.
   * - DR-3
     - Power-down after a full-scale code moves every bottom plate to VREFN
       with sw_top open, and a top plate falls to about -0.5 V.
     - serious
     - sar_ctrl closes sw_top and the short while VCMB is driven, moves the
       bottom plates, then opens sw_top and cuts the bias.
     - ``powerdown`` bench, ``top_min_v`` at every corner in CI (own row
       ``powerdown_top_plate``), entered in the trials and at count 15; the
       ``logic`` bench checks the entry order around the model (row
       ``logic_bench``), and the planted fault ``entry_no_first_step`` fails
       it.
   * - DR-4
     - With both dummies on VREFN, the centres of codes 256, 512, 768 and 1023
       fall exactly on decision thresholds.
     - moderate
     - P dummy to VREFN and N dummy to VREFP during the trials, and the DC set
       uses code centres.
     - ``dc_set`` bench (CI, every corner).
   * - DR-5
     - An input far beyond full scale drives a top plate into the sw_top
       junction and returns an in-range code.
     - serious
     - The port table separates conversion range and safe range, and the
       datasheet states the folding. An overrange detector follows later.
     - ``overrange`` run outside CI (``make overrange``), recorded in
       "sar_adc runs outside CI".
   * - DR-6
     - With VDDH off and VDDA on, the VREFN switches and the sw_in pmos
       connect an input to VREFN.
     - serious
     - Every switch gate is driven from VDDH through ls_hv, and supply_guard
       holds every ls_hv off while VDDA is absent.
     - ``supply_guard`` bench (CI, every corner) and the ``supply_order``
       run with inputs at 1.6 V (``make supply_order``), recorded in
       "sar_adc runs outside CI".
   * - DR-7
     - VDDD at 1.08 V against VDDA at 1.32 V leaves VDDA gates half on in
       power-down.
     - serious
     - VDDA and VDDD are one rail on two pins, and the driver supply is
       switched off in power-down.
     - ``powerdown`` at ff, 85 C, VDDA 1.32 V and VDDD 1.27 V
       (``make crossings``): 0.087 uA, recorded in "sar_adc runs outside
       CI".
   * - DR-8
     - Range A inputs at 0 V and 1.6 V put the top plates at -0.2 V and 1.4 V.
     - moderate
     - Range A converts 0.2 V to 1.4 V per side, and the comparator and
       sw_top tolerate -0.2 V to 1.4 V on the top plates.
     - ``dc_set`` prints the lowest top plate (own row ``dc_set_top_plate``),
       and the ``overrange`` run converts the pin limits in both ranges.
   * - DR-9
     - At slow_cold the sw_in Ron spread triples, and tracking distortion
       breaks the noise budget.
     - serious
     - sw_in is sized for flat Ron over 0 V to 1.6 V at slow_cold with VDDH
       at 3.0 V.
     - ``sw_in_ron`` bench at the three corners (CI) and the table in
       "Input switch on-resistance", section 1. The ``model`` bench takes
       sw_in_16's resistance against input from a block sweep at each corner
       and prints ``tracking_a_mv`` and ``tracking_b_mv`` (CI).
   * - DR-10
     - The whole-converter decks are too slow for CI at the planned device
       count.
     - serious
     - Three switch sizes, a 16-sample transistor sine and a measured CPU
       rate that sets record lengths.
     - Every whole-converter bench prints its CPU per simulated
       microsecond, and ``.ci/run`` prints its wall time. See DR-22.
   * - DR-11
     - Settling, drivers and non-overlap do not fit the 28 ns CLK-high phase.
     - moderate
     - 1 ns logic, 6 ns drivers with non-overlap, 12 ns settling and 9 ns
       margin.
     - ``switch_drive`` bench (own rows ``switch_delay`` and
       ``switch_nonoverlap``, every corner) and ``dc_set`` at slow_cold (CI).
   * - DR-12
     - VDDA leakage of the drivers alone can reach the 1 uA limit in
       power-down.
     - serious
     - The driver supply of bbm and of the ls_hv inputs is switched off, and
       the ls_hv latches hold from VDDH.
     - ``powerdown`` bench at every corner in CI, each rail beside the
       total, and ``supply_guard`` hold check (CI).

2. Findings of the second review
================================

A second reading of the plan and the specification gave five more cases.
Each was checked by the shortest run that shows it, or is listed where its
part is not built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R2-1
     - The first conversion after wake-up could sample with VCMB far from
       0.8 V if the bottom plates were first lifted to the input in cycle 0.
     - serious
     - sar_ctrl tracks during all of WAKE (sw_top closed, bottom plates on
       the inputs), so the charge is delivered before the first sample.
     - ``wakeup`` bench prints ``vcmb_first_mv`` against the settled value
       (own row ``wakeup_vcmb``, CI, every corner).
   * - R2-2
     - An overload of VINP at 3.3 V and VINN at 0 V lifts the shorted top
       plates during tracking and puts about 2 V on the comparator gates in
       trial 1.
     - serious
     - No clamp (DR-21). The safe input is the overload limit that the
       ``overrange`` run bisects, stated in the README's port table.
     - ``overrange`` run outside CI (DR-20).
   * - R2-3
     - Skew between capacitor groups at a DAC update can pull a top plate
       towards -0.6 V and lose charge through sw_top.
     - serious
     - The P and N arrays of a group share one bbm and ls_hv set, and the
       DC set fails when a top plate goes below -0.3 V.
     - Own row ``dc_set_top_plate`` (CI, every corner).
   * - R2-4
     - The model's SNDR would leave out DAC mismatch, kT/C and VCMB and
       reference noise, and pass at 56.0 dB while the converter gives
       55.4 dB.
     - serious
     - The model will draw capacitor weights at the budgeted 3 sigma with a
       fixed seed, add kT/C, VCMB and reference noise, and print each term
       beside its budget.
     - ``model`` bench (CI, every corner): units drawn at three times the
       unit sigma with seed 1, each term printed beside its budget entry, and
       the SNDR rows ``sndr_range_a`` and ``sndr_range_b``.
   * - R2-5
     - A host that stops CLK when it raises PD leaves the entry sequence
       stalled with the bias on.
     - serious
     - CLK must run for 8 rising edges after PD rises (9 when PD is not
       timed to CLK) and again for release.
     - ``powerdown`` bench stops CLK after exactly that many edges (CI,
       every corner).

3. Findings of the review of the first cut
==========================================

The first cut was read as a designer reads it at a review, and the change
to the switch drivers was reviewed by a reviewer with only the requirements
and the plan. The following table gives each finding with its fix and the
test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-13
     - The powerdown bench raised PD after tracking had started, so the
       entry never ran with sw_top open.
     - serious
     - Two PD timings on a near-full-scale conversion: the first entry
       step inside the trials, and at count 15.
     - ``powerdown`` bench, own row ``powerdown_top_plate`` at every
       corner (CI). A copy with the first entry step deleted is not run
       yet; it comes with the logic fault.
   * - DR-14
     - A 16-code sine figure measures quantiser luck.
     - serious
     - SNDR from the fitted signal power over LSB squared over 12 plus the
       mean square of the code error against the ideal codes of the
       sampled input, after the converter's gain and offset (design notes,
       4.3).
     - ``sine`` bench (CI, typical), since replaced by the continuous
       codes of DR-27 and their tcltests.
   * - DR-15
     - The gain ratio lands on the integer-code ratio.
     - moderate
     - Inputs off the code grid, the LSB step from a trial edge of the same
       conversion, and the netlist's ratio printed beside it. The netlist
       holds 1024 units a side, so its charge balance gives 0.75000, not
       0.74927 (design notes, 4.2).
     - ``gain`` bench at every corner (CI), tcltests ``units-netlist``,
       ``gain-netlist`` and ``gain-charge-balance``.
   * - DR-16
     - No wire loads on the gate nets and phase lines.
     - serious
     - One estimate per net class with its basis, typed out with the core
       by ``scripts/gen_core.tcl``, and the same estimates in the block
       benches.
     - ``dc_set_top_plate``, ``switch_delay`` and ``switch_nonoverlap`` at
       every corner (CI).
   * - DR-17
     - switch_drive loaded each shifter with one array of two.
     - moderate
     - The bench loads the shifters and phase lines with both arrays'
       switches and the route estimates.
     - ``switch_nonoverlap`` and ``switch_delay`` at every corner (CI).
   * - DR-18
     - The supply_guard pull-up stack and the vcm_buffer rppd were outside
       the kit's model and PCell range.
     - moderate
     - A drawable pull-up of one diode and five gated hv pmos, and two
       700 um rppd segments (design notes, 2.2 and 2.8).
     - ``supply_guard`` and ``vcm`` at every corner (CI); ``powerdown``
       at every corner (CI).
   * - DR-19
     - The ratioed level shifter was never run with VDDA and VDDH apart.
     - moderate
     - Both pairings added to the crossings.
     - ``make crossings``: ``switch_drive`` and ``supply_guard`` at both
       pairings, slow and fast, all rows met.
   * - DR-20
     - An overload on one input overstresses the comparator input.
     - serious
     - The comparator's pair drains reset a threshold below VDDA instead of
       to VDDA (design notes, section 2.12), and the safe input of 1.75 V in
       range A and 2.1 V in range B is stated in the datasheet.
     - ``make overrange_levels`` at fast_hot, recorded in "sar_adc runs
       outside CI"; the bisection of ``make overrange`` was not rerun after
       the change.
   * - DR-21
     - A VCMB clamp has a 0.25 V window and conducts in power-down.
     - moderate
     - No clamp. DR-20 sets the safe input instead.
     - Nothing to build.
   * - DR-22
     - 40 s per simulated us does not follow from 900 devices.
     - serious
     - 862 MOS devices in the converter deck, the drawn cells simulated
       with their parallel fingers merged (861 transistors in the simulated
       deck), stiff supplies in the harness and no shunts.
     - The CPU per simulated us of each converter bench and CI's wall
       time, recorded in the README.
   * - DR-23
     - A fixed-seed run that stops fails CI on every landing.
     - moderate
     - The causes found (design notes, 1.3, 1.6, 1.7 and 3.3), and a run
       that still stops, with gear at reltol 1e-3, is rerun with gear at
       reltol 5e-4 and then 1e-4, which the bench prints as ``reruns``
       (design notes, 1.17 and 3.4).
     - The offset rows with all 20 samples (CI).

4. Findings of the review of the signed-off design
==================================================

The design that first ended SIGNOFF PASS was read by two reviewers, one for
the circuits and benches and one for the logic, its benches, the flow and
the model. The following table gives each finding with its fix and the test
or run that covers it. Where the part that covers a finding is not built
yet, the table says so and names the section of the plan that builds it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-24
     - ls_hv's latch nodes are kicked past both rails by its input edges, so
       sg13_hv devices see up to VDDH plus 0.26 V, and the rating was read
       from the hv model-card warnings.
     - serious
     - ls_hv and the VDDH inverters of phase_drive at 0.6 um and 0.5 um with
       the latch held by wider nmos (design notes, 2.13); the stress filed
       by leaf block over every terminal pair; the old window withdrawn
       (2.9). The row stays open after three recorded attempts: the sw_in
       channel charge takes the floating bottom plates about 0.22 V below
       ground as sw_in opens (2.14), and the ls_hv inputs fall to -0.21 V
       in power-down (2.15).
     - Own row ``hv_stress`` in the ``switch_drive`` run, every corner, on
       the extracted cells (CI, listed in ``signoff/pending``), with the
       delay and non-overlap rows in the same run; tcltests of the
       generator in ``stress.test``.
   * - DR-25
     - The comparator's pair drains reset through the latch nmos, a tail
       whose end follows the last decision.
     - serious
     - Two nmos followers from VDDA on the inverted clock and a transmission
       gate that shorts the drains through the reset (design notes, 2.17);
       the latch devices in the offset sigma, and the latch kept as cascodes
       in a second noise estimate (2.21).
     - Own row ``comparator_memory`` (CI, every corner), the ``comparator``
       rows, ``make overrange_levels`` at fast_hot ("sar_adc runs outside
       CI", section 3), and tcltests in ``threshold.test`` and
       ``model_params.test``.
   * - DR-26
     - switch_drive feeds VCMB from a resistor with sw_top tied on, every
       supply is ideal, VSS is the ideal node and the pins carry no
       capacitance.
     - moderate
     - switch_drive drives VCMB from vcm_buffer with sw_top driven; every
       supply and VSS reach the macro through a stated package and route
       impedance, with the macro's decoupling block (design notes, 1.10 and
       1.11); 1 pF on each input pin. CI runs the package's resistance
       without its inductance, which doubled the CPU time and stopped a
       run (1.15); the new stops at the comparator's decision are Newton
       failures whose device ngspice does not name (1.16 and 1.17), and
       the runs integrate with gear, which stops less often and reads the
       half-LSB decisions at fast_hot that the trapezoidal rule misread.
     - The converter and block benches as rerun (CI), own rows on the DC
       set's supply bounce, and ``make package`` for the DC set with the
       inductance, outside CI.
   * - DR-27
     - The 16-sample sine figure counts integer code errors against ideal
       codes of the sampled charge, so errors below an LSB and tracking
       errors are invisible and one wrong code costs 4 to 5 dB.
     - serious
     - Continuous codes (code less a half plus the residue of the final
       code over the LSB step) against the pin input at the sampling
       instants, gain and phase fitted; each residue is held to the window
       that the record's median sets, so a wrong decision keeps its error
       (design notes, 4.5).
     - ``sine`` (CI, typical), and the tcltests ``input-fit-*`` (ideal
       record, a delay and gain error, a second harmonic of 1 LSB, an error
       of 0.3 LSB, a doubled error, wrong lengths, a garbled value) and
       ``window-*`` (a correct record, a code decided one high and one
       low).
   * - DR-28
     - The model agreement compares integer codes at code centres, which
       both read exactly.
     - moderate
     - Continuous codes of the transistors and of the model at the same
       points, printed to 0.01 LSB. The comparison found the model sampling
       range B on 769 units (design notes, 6.9), now mended.
     - ``dc_set``'s ``model_diff_lsb`` (CI, every corner), and the
       tcltests ``fractional``, ``record-fractions`` and
       ``record-no-residue``.
   * - DR-29
     - The logic bench's tolerance lets a wrong last bit and a shifted
       enable pass.
     - serious
     - Not built yet: the exact-code bench with a table of every output in
       every cycle, and the three slips as faults (plan, section 6).
     - Not built yet.
   * - DR-30
     - The reset test samples in a race and runs CLK through reset.
     - serious
     - Not built yet: CLK held during reset and the outputs watched
       continuously (plan, section 6).
     - Not built yet.
   * - DR-31
     - The comparator-clock gate is unchecked and the output slack counts
       from the mean clock arrival.
     - serious
     - Not built yet: a named gating cell, outputs timed from the CLK pin,
       an RC corner per Liberty corner (plan, section 6).
     - Not built yet.
   * - DR-32
     - An input at VDDH overstresses the comparator and reads mid-scale.
     - serious
     - Not built yet: the overrange detector (plan, sections 2 and 4). The
       datasheet states the safe input and that no detector flags an
       overload.
     - Not built yet.
   * - DR-33
     - Supply order: a reference current not traced, and inputs injecting
       into an unpowered VDDH well.
     - moderate
     - Traced: no path between the references, the two arrays settling
       into the power-down state at one edge. The input rule while VDDH is
       off is a binding rule of the datasheet with its current (0.67 mA at
       1.6 V, typical); no small change keeps the inputs off the well.
     - ``make supply_order`` at typical, with the trace deck, recorded in
       "sar_adc runs outside CI", section 4.

5. Findings of the review of the plan for the modes
===================================================

The plan for the two modes beyond the specification was read by one
reviewer with only the requirements and the plan. The following table
gives each finding with its fix, or the reason for none, and the test or
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-34
     - A high trip on each input misses the low side and the common mode.
     - serious
     - Not built yet: high, low and common-mode trips in ovr_detect (plan,
       sections 2 and 4).
     - Not built yet.
   * - DR-35
     - The detector's decision instant is not the end of the sample.
     - serious
     - Not built yet: the decision as sw_in opens, and the step case of the
       overrange run (plan, section 4).
     - Not built yet.
   * - DR-36
     - The sg13_hv rating taken as VDDH plus 0.1 V is disputed.
     - answered, no change
     - The switch domain is the thick-oxide device's operating supply, and
       the full-swing devices take the rated lengths (DR-24).
     - Own row ``hv_stress`` (CI, every corner, listed in
       ``signoff/pending``).
   * - DR-37
     - A whole-LSB digital correction cannot bring the offset within
       0.5 LSB.
     - serious
     - Not built yet: the comparator trim moved by each calibration
       conversion (plan, sections 2 and 4).
     - Not built yet.
   * - DR-38
     - The modes' transistor rows break the CI budget and the device count.
     - serious
     - Not built yet for the modes. ``.ci/run`` now prints the CPU time of
       the whole run beside its wall time (plan, section 5).
     - CI's CPU and wall time; each converter bench's CPU per simulated us.

