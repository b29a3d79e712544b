==================
sar_adc datasheet
==================

1. Design
=========

``sar_adc`` is a 10-bit, 1 MS/s differential SAR ADC hard macro in IHP
SG13G2 for the diagnostic monitor of an optical-link transceiver. It takes
laser-bias and received-power sense signals from the 3.3 V domain without
resistive dividers. The input is sampled on the bottom plates of a
binary-weighted cap_cmim DAC through sg13_hv switches, so every node that
sees the input is rated for the switch domain, while the comparator and the
logic run from the 1.2 V core supply.

Input sampling scaling gives two ranges from one DAC. Range A samples on
every capacitor and converts plus or minus 1.2 V differential. Range B
samples on the two largest groups (768 of the 1024 units of each array),
holds the rest at VCMB, and converts plus or minus 1.6 V. The input common
mode is VCM, 0.8 V, so each input spans 0.2 V to 1.4 V in range A and 0 V
to 1.6 V in range B.

::

              1 kOhm                      top_p
   VINP ──────/\/\── sw_in ──┬─ cdac_p ───┬──── sw_top ─── VCMB ◄── vcm_buffer ◄── VCM
                             │            │       │
             VREFP, VREFN ── sw_ref       │     short               comparator ──► cmp
             VCMB ────────── sw_cm        │       │                 (StrongARM,    │
                                          │       │                  SR latch)     │
   VINN ──── (mirror of the P side) ── cdac_n ───┴──── top_n ─────────┘             ▼
                                                                               sar_ctrl ◄── CLK RST_N PD RANGE
     reference gates ◄── ls_hv (to VDDH) ◄── bbm (one per group) ◄── codes ──┤        │
     tracking gates  ◄── phase_drive (ls_hv and VDDH buffers) ◄── phases ────┘        ▼
                             ▲                                                 DATA[9:0] DRDY
                        supply_guard ──── driver supply

The blocks are listed in the following table. Each is a hand-written SPICE
subcircuit under ``spice/``, except sar_ctrl, which is SystemVerilog
synthesised to sg13g2_stdcell.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Block
     - Function
   * - cdac
     - two arrays of 1024 units of 1.5 x 1.5 um cap_cmim: 512, 256 down to 1
       and one dummy a side
   * - sw_in, sw_cm
     - input and range-select switches of the bottom plates, sg13_hv, drawn
       in three sizes (1, 4 and 16 units)
   * - sw_ref
     - bottom-plate switches to VREFP and VREFN, sg13_hv nmos
   * - sw_top
     - top-plate switches to VCMB and the P to N short, drawn
   * - ls_hv
     - cross-coupled 1.2 V to VDDH level shifter, drawn
   * - bbm, phase_drive
     - non-overlapping reference requests of each group, and the tracking
       phases of the whole array
   * - comparator
     - StrongARM latch with an nmos input pair and a NAND SR latch
   * - vcm_buffer
     - five-transistor OTA in unity gain that drives VCMB
   * - supply_guard
     - holds every switch off while VDDA is absent, and switches the driver
       supply off in power-down
   * - decap
     - decoupling of VDDH (88 pF), VDDA (44 pF) and VDDD (44 pF), sg13_hv
       nmos with a damping rsil strip each
   * - sar_ctrl
     - sequencing, SAR register, range select, wake-up count and power-down
       entry

The macro's area is estimated in the following table. Only the switches
and the level shifter are drawn, so every figure is an estimate. The first
three are those of "SAR ADC macro: architecture and budgets", section 5,
and the decoupling's counts its four devices with their diffusion strips
and spacing.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Part
     - Area (mm2)
   * - DAC, both arrays
     - 0.02
   * - switches, drivers and level shifters
     - 0.03
   * - sar_ctrl
     - 0.01
   * - decoupling
     - 0.05
   * - macro
     - 0.11

The drawn cells are shown below (``make plots``, from the Magic scripts
under ``layout/``).

.. image:: drawn_cells.png

2. Pins
=======

The macro's pins are given in the following table. Digital inputs and
outputs are 1.2 V levels.

.. list-table::
   :header-rows: 1
   :widths: 16 8 76

   * - Pin
     - Dir
     - Description
   * - VINP, VINN
     - in
     - differential input from a 1 kOhm source per side, common mode 0.8 V
   * - VREFP, VREFN
     - in
     - references, 1.2 V and 0 V
   * - VCM
     - in
     - common-mode reference, 0.8 V, high impedance
   * - VDDA, VDDD
     - supply
     - core supply, 1.08 V to 1.32 V, one rail on two pins, within 50 mV of
       each other
   * - VDDH
     - supply
     - switch domain, 3.0 V to 3.6 V
   * - VSS
     - supply
     - one ground for every domain
   * - CLK
     - in
     - conversion clock, 16 MHz, 16 cycles a conversion, duty cycle 45 % to
       55 %
   * - RST_N
     - in
     - asynchronous reset, active low
   * - PD
     - in
     - power-down, active high, synchronised inside
   * - RANGE
     - in
     - 0 selects range A, 1 selects range B
   * - DATA[9:0]
     - out
     - offset-binary result, held until the next DRDY
   * - DRDY
     - out
     - high for one CLK cycle when DATA is new

3. Operation
============

3.1 Conversion
--------------

A conversion takes 16 CLK cycles, 1 us at 16 MHz, and conversions follow
each other while PD is low. The cycles of a conversion are given in the
following table, counted from the rising edge that starts cycle 0.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Cycle
     - Action
   * - 0
     - RANGE is taken at the rising edge, and the DAC is set to the first
       trial code. The input switches close at the falling edge.
   * - 0 to 3
     - tracking: sw_top holds the top plates at VCMB, and the bottom plates
       follow the input (range A), or the input on the two largest groups
       and VCMB on the rest (range B)
   * - 4, rising edge
     - sw_top opens, which is the sampling instant
   * - 4, falling edge
     - the input and range-select switches open, and the reference switches
       take over
   * - 5 to 14
     - the ten bit trials: at each rising edge the DAC takes the last
       decision and sets the next trial bit, it settles while CLK is high,
       and the comparator decides while CLK is low
   * - 15
     - DATA takes the result and DRDY is high for the cycle

DRDY therefore rises 11 rising edges after the sampling instant, once every
16 edges. DATA changes only on the edge where DRDY rises. The edge counts of
this section are those of sar_ctrl's RTL, which the ``logic`` bench checks
around the model in the CI run of section 4.2.

3.2 Power-down and wake-up
--------------------------

PD is synchronised by two flip-flops, so the entry starts on the third
rising edge after PD rises. The entry steps are given in the following
table. CLK must run for 9 rising edges after PD rises: drv_off comes on
the 8th, and the 9th covers PD changing inside the setup window of the
first.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Edge after PD
     - Step
   * - 3
     - sw_top and the top-plate short close, with VCMB still driven
   * - 4
     - the DAC is cleared, so the bottom plates move to the references
       under top plates held at VCMB
   * - 6
     - sw_top opens
   * - 7
     - the vcm_buffer bias turns off, and the comparator clock stops
   * - 8
     - the driver supply of bbm and of the ls_hv inputs turns off, and the
       ls_hv latches hold every switch state from VDDH

Without this order, bottom plates that fall under floating top plates would
pull a top plate far below ground. When PD falls, the logic tracks for the
WAKE count of 8 cycles with the VCM buffer boosted, then starts converting.
The first sampling instant is on the 15th rising edge after PD falls, and
the first DRDY on the 26th (two synchroniser edges, WAKE, and 16 edges of
the first conversion).

3.3 Reset
---------

RST_N low puts every output in its reset state at once: sw_top closed, the
DAC cleared, the bias off and the driver supply on. A conversion in
progress is lost. The sequencer then stands in the power-down entry, and
after RST_N rises it wakes as from power-down once PD is seen low, or
finishes the entry if PD is high.

4. Electrical characteristics
=============================

4.1 Conditions
--------------

Every row is judged at the corners in the following table, which are those
of the specification. The passives follow the process corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - VDDA, VDDD
     - VDDH
     - Temperature
     - Passives
   * - typical
     - tt
     - 1.2 V
     - 3.3 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.08 V
     - 3.0 V
     - -40 C
     - worst case
   * - fast_hot
     - ff
     - 1.32 V
     - 3.6 V
     - 85 C
     - best case

4.2 Sources of the figures
--------------------------

The rows of sections 4.3 to 4.5 come from ``.ci/run`` on a clean clone of
commit e915c0d, which exited 0 after 1673 s on eight cores, with SIGNOFF
PASS on the drawn configuration and SIGNOFF OPEN on the macro's, whose only
failing row (``hv_stress``) stands in ``signoff/pending``. The transistor
runs take each supply and VSS through the package's resistance. The model's
noise terms and linearity in section 4.4 and the plots come from the run
of commit ab8022e and from
``make plots`` on commit 286e93c, on the circuits before the comparator,
level-shifter and supply changes; the model's SNDR rows themselves moved by at
most 0.14 dB (range B at typical). Each figure's source is given beside it as one of the
following.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Source
     - Meaning
   * - transistors
     - the whole converter or a block in ngspice, on the schematic with
       estimated wire loads and with the drawn switches and level shifter as
       their capacitance-only extraction, parallel fingers merged
   * - extracted
     - a drawn cell alone, capacitance-only extraction of its layout
   * - model
     - the real-number model of ``model/sar_analog.sv`` driven by sar_ctrl's
       RTL in Icarus, with its parameters from block simulations of the
       transistors at the same corner
   * - RTL
     - sar_ctrl's SystemVerilog in Icarus
   * - routed
     - sar_ctrl after the stock OpenROAD flow, timed with OpenSTA on the
       slow and fast Liberty corners and the routed parasitics

Two figures changed meaning in this revision, and the following table
gives each with its size on the same circuits (``signoff sim
signoff/sar_adc.toml BENCH --corner typical``, before the comparator,
level-shifter and package changes).

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Figure
     - Now
     - Change
   * - SNDR of the 16-sample sine
     - continuous codes (code less a half plus the residue of the final
       code over the LSB step, each residue held to the record's one-LSB
       window) against the pin input at the sampling instants, gain and
       phase fitted
     - 60.93 dB against 61.47 dB from the integer codes, commit 85df02f
   * - model against transistors on the DC set
     - continuous codes of both at the same points, to 0.01 LSB
     - 0.68 LSB before the model's range B dummy was mended, 0.01 LSB
       after, where the integer codes read 0 (commits 85df02f and 95e340e)

The offset rows keep the code less 511.5, because the residue cancels the
comparator's offset. The ``offset`` bench prints the continuous offset of
the sampling and the array beside it, 0.05 to 0.13 LSB over two samples at
typical where the codes read 0.5 and 1.5 LSB (commit 95e340e).

4.3 Converter
-------------

The converter's rows are given in the following table. The offset rows
take 20 fixed-seed mismatch samples at typical, and the power row a
near-Nyquist record in range A with the synthesised sar_ctrl supplying the
VDDD figure.

.. list-table::
   :header-rows: 1
   :widths: 40 14 10 10 10 16

   * - Parameter
     - Limit
     - typical
     - slow_cold
     - fast_hot
     - Source, bench
   * - SNDR, 16-sample sine at 7/16 of 1 MS/s, range A (dB)
     - at least 56
     - 61.45
     -
     -
     - transistors, ``sine``
   * - Power at 1 MS/s (uW)
     - at most 250
     - 112.5
     -
     -
     - transistors, ``sine``
   * - of which VDDA, VDDH, VREFP, VDDD (uW)
     -
     - 21.23, 52.24, 9.60, 29.47
     -
     -
     -
   * - DC set within ideal, both ranges, range ends and major carries (LSB)
     - at most 2
     - 0
     - 0
     - 0
     - transistors, ``dc_set``
   * - Gain ratio, range B to range A (0.75 from the netlist)
     - 0.74625 to 0.75375
     - 0.750003
     - 0.750001
     - 0.750013
     - transistors, ``gain``
   * - Untrimmed offset, range A and range B, mean minus and plus 3 sigma (LSB)
     - within 10
     - -4.44 to 4.74
     -
     -
     - transistors, ``offset``
   * - Power-down release to a first code within 1 LSB of the settled one (us)
     - at most 2 (stretch 1)
     - 1.598
     - 1.598
     - 1.598
     - transistors, ``wakeup``
   * - Power-down current, analog, reference and VDDH rails (uA)
     - at most 1
     - 0.0222
     - 0.0097
     - 0.0886
     - transistors, ``powerdown``
   * - VCM buffer phase margin with its DAC load, worst of two loads (deg)
     - at least 60
     - 72.7
     - 75.0
     - 70.5
     - transistors, ``vcm``
   * - Model against transistors on the DC set (LSB)
     - at most 1
     - 0.02
     - 0.01
     - 0.10
     - model and transistors, ``dc_set``

4.4 Model
---------

The model converts 4096-sample coherent records of a -0.5 dBFS sine at
1789/4096 of the sample rate in both ranges. Its DAC units are drawn with
seed 1 at three times the kit's unit sigma of 0.67 %, so that the array
stands for a 3-sigma die, and the comparator offset at one sigma of the
kit's mismatch parameters. The comparator noise is an estimate from .noise
on a copy of the comparator with the latch cut and the input pair at its
mid-integration drain voltage, checked against a hand value from 4kT gamma
gm with gamma 2/3. VCMB and reference noise are parameters of 0.2 mV rms,
not simulated. The model's rows are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 14 10 10 10 16

   * - Parameter
     - Limit
     - typical
     - slow_cold
     - fast_hot
     - Source, bench
   * - SNDR near Nyquist, range A (dB)
     - at least 56 (stretch 59)
     - 58.95
     - 59.16
     - 58.91
     - model, ``model``
   * - SNDR near Nyquist, range B (dB)
     - at least 56 (stretch 59)
     - 58.95
     - 59.14
     - 58.81
     - model, ``model``
   * - Comparator noise referred to the input, range A (mV rms)
     - at most 0.60
     - 0.236
     - 0.174
     - 0.303
     - model, ``model``
   * - Comparator noise at its input, .noise estimate and hand value (uV rms)
     -
     - 231, 205
     - 169, 152
     - 293, 259
     - transistors, ``model``
   * - DNL and INL, range A, worst code (LSB)
     -
     - 0.49, 0.57
     - 0.49, 0.57
     - 0.49, 0.57
     - model, ``model``

The contributions to the noise in range A, referred to the input, are
given in the following table beside their entries of the design plan's
noise budget, which has columns for fast_hot and slow_cold only. Typical is
held to the fast_hot column. Range B reads about 4/3 of each entry.

.. list-table::
   :header-rows: 1

   * - Contribution (mV rms)
     - typical
     - slow_cold
     - fast_hot
     - budget, slow_cold
     - budget, fast_hot
   * - quantisation
     - 0.677
     - 0.677
     - 0.677
     - 0.68
     - 0.68
   * - comparator
     - 0.241
     - 0.177
     - 0.307
     - 0.50
     - 0.60
   * - sampling kT/C
     - 0.047
     - 0.040
     - 0.054
     - 0.04
     - 0.05
   * - DAC mismatch, 3-sigma array
     - 0.514
     - 0.519
     - 0.516
     - 0.45
     - 0.45
   * - tracking distortion
     - 0.007
     - 0.013
     - 0.003
     - 0.50
     - 0.25
   * - DAC settling, MSB residue at the decision
     - 0.000
     - 0.000
     - 0.000
     - 0.20
     - 0.15
   * - reference noise
     - 0.134
     - 0.134
     - 0.134
     - 0.20
     - 0.20

The DAC mismatch term is over its entry by about 15 %, and the kT/C term by
8 % at fast_hot, while the comparator and tracking terms have wide margins.
The mismatch term is the error power that the drawn array adds to a
noiseless record, so it holds for this seed alone. The SNDR without noise
or mismatch is 61.43 to 61.48 dB at the three corners, which is the
quantisation and tracking of the model. VCMB noise reaches both top plates
alike and cancels in the model. The DAC settles to 0.1 LSB 3.07, 3.24 and
2.90 ns after its switch gates move at typical, slow_cold and fast_hot,
within the 12 ns of the trial timing budget, and the switch drive takes
3.55, 4.61 and 3.00 ns from the bit edge.

The spectra of the range A and range B records at fast_hot, the corner of
the lowest SNDR, follow (``make plots`` on commit 286e93c, whose circuits
are those of ab8022e, model). The largest spurs in
range A, the third and ninth harmonics at -70.9 and -72.0 dB, come from the
drawn DAC mismatch, since the record without mismatch has none above
-82 dB.

.. image:: model_spectrum.png

DNL and INL from a ramp over range A with 8 hits a code follow (``make
plots`` on commit 286e93c, model at fast_hot, with the mismatch of the SNDR records and no
noise). No code is missing.

.. image:: model_linearity.png

4.5 Blocks
----------

The rows on single blocks and on the transistor runs' internal nodes are
given in the following table. The switch on-resistance rows are those of
the drawn configuration, at 1.6 V on the bottom plate with VDDH on the
gates.

.. list-table::
   :header-rows: 1
   :widths: 40 14 10 10 10 16

   * - Parameter
     - Limit
     - typical
     - slow_cold
     - fast_hot
     - Source, bench
   * - Lowest top plate in the DC set (V)
     - at least -0.3
     - -0.078
     - -0.115
     - -0.058
     - transistors, ``dc_set``
   * - Lowest top plate in the power-down entry (V)
     - at least -0.3
     - -0.145
     - -0.206
     - -0.098
     - transistors, ``powerdown``
   * - VCMB at the first sample after wake-up against the settled value (mV)
     - within 5
     - -0.044
     - -0.367
     - 0.068
     - transistors, ``wakeup``
   * - VCMB within 5 mV after power-down release (us)
     - at most 0.5
     - 0.170
     - 0.280
     - 0.109
     - transistors, ``vcm``
   * - Comparator decision and SR latch at 0.25 LSB (ns)
     - at most 15
     - 0.77
     - 1.33
     - 0.62
     - transistors, ``comparator``
   * - Comparator output follows the sign of 0.25 LSB
     - met
     - met
     - met
     - met
     - transistors, ``comparator``
   * - bbm and ls_hv delay to the switch gates, non-overlap included (ns)
     - at most 6
     - 4.26
     - 5.84
     - 3.62
     - transistors, ``switch_drive``
   * - Non-overlap at the switch gates (ns)
     - at least 1
     - 1.56
     - 2.24
     - 1.19
     - transistors, ``switch_drive``
   * - ls_hv latches hold without the driver supply, switches off without VDDA
     - met
     - met
     - met
     - met
     - transistors, ``supply_guard``
   * - sw_in_16, sw_in_4, sw_in_1 on-resistance (ohm)
     - 400, 1600, 6400
     - 187, 735, 2606
     - 236, 921, 3310
     - 168, 661, 2331
     - extracted
   * - sw_cm_16, sw_cm_4, sw_cm_1 on-resistance (ohm)
     - 6000, 24000, 96000
     - 303, 1213, 4848
     - 275, 1101, 4499
     - 314, 1257, 4953
     - extracted
   * - sw_top on-resistance (ohm)
     - 1600
     - 960
     - 869
     - 998
     - extracted
   * - ls_hv delay (ns)
     - 4
     - 1.90
     - 2.60
     - 1.70
     - extracted
   * - Comparator threshold after eight equal against eight opposite
       decisions (mV)
     - at most 0.23
     - 0.058
     - 0.038
     - 0.114
     - transistors, ``comparator_memory``
   * - Largest voltage across an sg13_hv device above VDDH (V), open
     - at most 0.1
     - 0.185
     - 0.210
     - 0.218
     - transistors, extracted cells, ``switch_drive``
   * - Swing of VDDH, VDDA and VDDD against VSS in the DC set, package
       resistance (mV)
     - at most 100, 60, 60
     - 8.0, 3.6, 3.6
     - 7.0, 3.1, 3.1
     - 9.0, 4.1, 4.1
     - transistors, ``dc_set``

The on-resistance of one sw_in_16 against its input follows, from the
model bench's sweep of the extracted cell at each corner (``make plots`` on
commit 286e93c).

.. image:: ron_sw_in.png

The VCM buffer's loop gain with the heavy DAC load follows, from the
``vcm`` bench at each corner (``make plots`` on commit 286e93c,
transistors).

.. image:: vcm_loop.png

4.6 Logic
---------

The logic's rows are given in the following table. They have no analog
corner. The flow times the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty corners itself with a 5 % derate, and the worst of the two is
given.

.. list-table::
   :header-rows: 1
   :widths: 50 16 14 20

   * - Parameter
     - Limit
     - Value
     - Source, bench
   * - Failures of the self-checking bench around the model, of 680 checks
     - 0
     - 0
     - RTL and model, ``logic``
   * - Outputs unknown after reset
     - 0
     - 0
     - RTL, ``reset``
   * - Worst setup slack (ns)
     - at least 0
     - 0.322
     - routed, ``flow``
   * - Worst hold slack (ns)
     - at least 0
     - 0.099
     - routed, ``flow``
   * - Detailed-routing violations
     - 0
     - 0
     - routed, ``flow``

The worst setup path is a DAC output against the 1 ns that the trial
timing budget gives sar_ctrl's clock to output, counted from the mean clock
arrival at the registers (design notes, section 6.8).

5. Integration
==============

5.1 Rules for the host
----------------------

The host must keep to the rules in the following table.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Rule
     - Reason
   * - CLK runs for 9 rising edges after PD rises, and runs again before PD
       falls
     - sar_ctrl synchronises PD and clocks the power-down entry, which ends
       with the driver supply off on the 8th edge
   * - RANGE is set at least one CLK cycle before the conversion that uses
       it
     - RANGE is taken at the first edge of each conversion
   * - VINP and VINN stay within the safe input of section 5.2
     - beyond it a top plate may drive the comparator's thin oxide past
       1.6 V
   * - no input exceeds 0.3 V while VDDH is off
     - the input sources are on the VDDH domain, and the sw_in pmos
       junctions forward-bias into the unpowered rail: an input at 1.6 V
       drives 0.67 mA into VDDH at typical and 0.71 mA at fast_hot
       (``make supply_order``, "sar_adc runs outside CI", section 4)
   * - VDDA and VDDD come from one rail
     - the power-down current and the levels between the logic and the
       drivers assume the two within 50 mV
   * - each input is driven through about 1 kOhm
     - tracking, kT/C and the input current in overload are worked with that
       source
   * - each of VDDA, VDDD, VDDH and VSS reaches the macro through at most
       2.5 nH and 0.65 Ohm of package and routing, and VREFP and VREFN are
       decoupled by 100 pF to VSS at the macro
     - the decoupling was sized, and the converter figures were run once,
       with that package ("sar_adc design notes", sections 1.10 to 1.15);
       CI runs the package's resistance, and ``make package`` the DC set
       with its inductance. The bounce grows with the inductance

5.2 Safe input
--------------

The safe input is given in the following table. An input up to it puts no
more than 1.6 V across any device of the comparator or vcm_buffer, and the
next conversion is right. It is shown by ``make overrange_levels``, which
converted 1.75 V in range A and 2.1 V in range B on each input at fast_hot,
the corner where the pin limits stress the comparator most, with the other
input at 0.8 V, on the schematic with the drawn cells extracted ("sar_adc
runs outside CI", section 3). The limit was not bisected after the
comparator change of design notes, section 2.12, so the table gives the
levels that were run. An input above 1.6 V pushes its top plate below
ground at the first trial, where it loses charge, so the code of that
conversion reads low. There is no overrange detector to flag it.

.. list-table::
   :header-rows: 1

   * - Input
     - Range A
     - Range B
   * - Converted
     - 0.2 V to 1.4 V per side
     - 0 V to 1.6 V per side
   * - Safe
     - 0 V to 1.75 V per side
     - 0 V to 2.1 V per side
   * - Code with one input at the safe level and the other at 0.8 V
     - 912 against 917, fast_hot
     - 917 against 927, fast_hot

6. Verification
===============

6.1 Checks
----------

CI builds the logic and the drawn cells from source, then runs ``signoff
run`` on both configurations. ``signoff/sar_adc.toml`` judges every row of
section 4 at the corners it names, and ``signoff/sar_adc_drawn.toml`` holds
the drawn cells to the kit's DRC and LVS and their rows after extraction.
The planted faults in the following table were each caught in the run of
section 4.2.

.. list-table::
   :header-rows: 1
   :widths: 26 48 26

   * - Fault
     - Slip
     - Caught by
   * - ``vcm_no_margin``
     - the VCM buffer's mirror diode drawn ten times too long
     - ``vcm_phase_margin``
   * - ``comparator_pair_small``
     - the comparator input pair drawn with the tail device's line
     - ``comparator_noise_budget``, through the model's comparator noise
   * - ``entry_no_first_step``
     - the first power-down entry step dropped from sar_ctrl
     - ``logic_bench``
   * - ``sw_cm_no_tie``
     - a substrate tie left out of the drawn sw_cm_16
     - the kit's DRC of sw_cm_16

The runs outside CI (crossings, overrange, supply order, plots) are
recorded in "sar_adc runs outside CI". The design review is in "sar_adc
design review: findings table", and every design failure with its fix in
"sar_adc design notes".

6.2 Open items
--------------

The following row is open after three recorded attempts and stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Row
     - State
   * - ``hv_stress``
     - the largest voltage between two terminals of any sg13_hv device is
       0.185, 0.210 and 0.218 V above VDDH at typical, slow_cold and
       fast_hot against 0.1 V. With VINN at 0 V the sw_in channel charge
       takes the floating bottom plates below ground when sw_in opens, and
       the ls_hv input gates fall below ground in power-down (design notes,
       sections 2.9, 2.14 and 2.15)

The switch driver misses its 6 ns delay at the crossing of ss devices,
85 C, 1.08 V and VDDH at 3.0 V, outside CI: 7.56 ns since ls_hv took the
rated lengths and a held latch (design notes, section 2.16). It stands in
``signoff/pending`` as ``crossing_switch_delay_slow_hot``.

The stretch rows are missed: the wake-up takes 1.598 us against 1 us, and
the model SNDR falls below 59 dB in both ranges at typical (58.95 dB) and
at fast_hot (58.91 and 58.81 dB), in the run of section 4.2.

The project's CI, whose simulations are not a property of the macro, took
12514 to 13863 CPU s against its aim of 11000 CPU s; that stands in
``signoff/pending`` as ``ci_cpu_budget``.
