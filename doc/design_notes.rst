=========================
sar_adc design notes
=========================

Each entry is a failure met while building the converter, with its cause and
the fix. Figures name the run that made them. They come from the schematic,
with the drawn switches and level shifter as their capacitance-only
extraction where the entry says so.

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
at 1e-4. Gear at reltol 1e-4 ran through, at about 1200 s of CPU.

Cause: the 1 ohm in series with the VDDD source. Four runs of the first
1.2 us at trapezoidal 1e-3 separated the supply parts. With 1 ohm and the
1 nF decoupling it stopped at 0.56 us, with 1 ohm alone at 1.19 us, with
1 mohm alone and with 1 mohm and 1 nF it ran through. The mechanism inside
the cell and device models was not found.

Fix: VDDD is fed as the stiff on-chip grid, 1 mohm with 1 nF of decoupling,
at trapezoidal 1e-3. The run takes 508 s to 526 s of CPU for 3.75 us. Its
codes were wrong until the clock root of 1.9. The converter harness had the
same fault on VDDA (1.6).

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

1.6 Converter runs stopped with "timestep too small" on VDDA
------------------------------------------------------------

Two of the four runs of the sine record at typical stopped at 2.42 us with
the time step collapsing on ``vdda``, fed through 0.5 ohm with 1 nF, and
their reruns with gear at reltol 1e-4 took 137.9 s of CPU per simulated us.
The same deck with 1 mohm in place of the 0.5 ohm ran through at
trapezoidal 1e-3. As in 1.3, the series resistance of a supply is what
stops the run, so every supply of the harness is now 1 mohm with 1 nF. The
references keep their 5 ohm and 100 pF, and VCM its 10 kohm.

1.7 Operating point at time zero
--------------------------------

The first cut found its operating point only with a 1 Tohm shunt on every
node (3.3 below). With the shunts out, every converter run at typical fell
through gmin and source stepping to ngspice's transient operating point.
The bridge out of the co-simulated sar_ctrl holds every output low at time
zero, so sw_top was open with both top plates floating, and the driver
supply was off with every bbm and phase_drive node between two off devices.
A run with the driver supply forced on still failed, and one with sw_top
forced closed as well completed source stepping.

sar_ctrl now gives ``sample_n`` and ``drv_off``, active low, and the
harness inverts them in its boundary cells, so a low output is the reset
state. In that state the sequencer stands at E3 of the power-down entry,
with sw_top closed and the driver supply on, so ``sample`` now resets high
(it was low in the first cut, which did not match E3). The operating point
of every converter deck then completes by source stepping, with no shunt.

1.8 Operating point at slow_cold and under mismatch
---------------------------------------------------

With the reset state of 1.7, the first full CI rehearsal found the operating
point at typical and fast_hot by dynamic gmin stepping, but at slow_cold KLU
reported a singular matrix at ``gp_d`` and at internal source nodes of the
extracted ls_hv devices, gmin and source stepping failed, and ngspice's
transient operating point ran for more than ten minutes of CPU without an
answer. The same deck with the Sparse solver found its operating point at
once, so the nodes have DC paths and the fault is KLU's pivoting at cold,
where the off devices' conductances are tiny. Offset sample 9 failed the
same way at typical, at the internal node of a bias resistor segment.

Every converter run now starts from 0 V on every node with the supplies on
(``uic``), as at power-up, and needs no operating point. The reset and wake
that precede the first conversion leave 0.7 us for the analog to settle. The
DC set at slow_cold then ran its first conversion at 53 s of CPU per
simulated us with the right code, and the gain bench met its row at all
three corners.

Offset sample 18 stopped with "timestep too small" at 1.292 us under
trapezoidal integration, as it did in the first cut at 1.29 us. In the
second rehearsal sample 17 stopped at 1.417 us on ``vdda`` and one DC-set
run at fast_hot at 1.542 us. All three times are CLK falling edges, where
the comparator starts to evaluate. The top plates of sample 18 differ by
71 mV at that trial, so the comparator is not near balance, and ngspice
records no cause. Taking the decoupling capacitors off the supplies did not
help. With ``xmu=0.4``, which damps the trapezoidal rule, sample 18 and the
DC-set run went through, but the third rehearsal then read the centres of
codes 256, 512 and 768 one code low in both ranges at fast_hot, where the
undamped rule and gear read them right, and sample 3 stopped at 1.542 us
instead. The damping was dropped. A run that stops is rerun with gear at
reltol 1e-4, at 115 s to 266 s of CPU per simulated us, and its bench
prints ``reruns = 1``.

1.9 The synthesised logic converted the wrong codes
---------------------------------------------------

The VDDD power of the sine bench was taken from a run of the synthesised
sar_ctrl that converted 0, 960 and 960 where its comparator pattern spells
700, 341 and 1000 (rehearsal of commit 2d7adaa), and nothing read the codes.
The same netlist simulated as gates in Icarus gave the right codes, so the
fault was in the transistor-level timing. The 50 flip-flops hung on the one
buf_1 that drives CLK from the bench, and CLK rose in 1.3 ns.

A buf_16 between the bench's buf_1 and the flip-flops gave a 0.14 ns edge
and the right first code in a 1.75 us copy of the logic deck. Synthesis now puts a buf_8
clock root after the CLK port (``clkbufmap`` in ``logic/synth.tcl``), as the
flow's clock tree would. A copy of the sine bench's logic deck on that
netlist at typical converts 700, 341 and 1000 and gives 29.5 uW on VDDD,
against 27.2 uW from the broken run. The sine bench now fails when the logic
run gives other codes. With a 5 ns step limit instead of 1 ns the same deck
lost the second and third codes, so the 1 ns limit stays.

1.10 Supplies, ground and input pins through the package
--------------------------------------------------------

The converter benches ran on ideal rails (1 mohm with 1 nF) and on node 0
as VSS, so no supply or ground bounce was ever simulated. In the harness
each of VDDA, VDDD, VDDH and VSS now reaches the macro through the series
inductance and resistance of its bond wire, package lead and top-level
route, and the bench's sources stay on node 0, which stands for the board.
VSS is a node of its own, so sar_core, the decoupling, the boundary cells
and the input pin capacitance all return through the ground path. The
values of each path are given in the following table. They are reasoned
for a wire-bonded plastic package with the macro within about 1 mm of its
pads, and no package was measured. The benches of CI keep the resistance
and drop the inductance (1.15).

.. list-table::
   :header-rows: 1

   * - Part
     - Inductance (nH)
     - Resistance (mohm)
     - Basis
   * - bond wire
     - 1.5
     - 70
     - 25 um gold, about 1.5 mm, at about 1 nH per mm
   * - package lead and pad
     - 0.5
     - 30
     - short lead of a leadframe package
   * - top-level route
     - 0.5
     - 550
     - 1 mm of TopMetal2, 20 um wide, beside its return strap, at the
       11 mohm per square of the kit's Magic extraction
   * - each of VDDA, VDDD, VDDH and VSS
     - 2.5
     - 650
     -

The references keep their source impedances (5 ohm with 100 pF, and
10 kohm with 10 pF on VCM), but the 100 pF of VREFP and VREFN now returns
to VSS (1.12). Each input pin carries 1 pF of pad, ESD and lead
capacitance to VSS beside its 1 kohm source. Every run starts with the
rails and the decoupling charged (``.ic`` under ``uic``), because an inrush
from 0 V through the package rings past the rails. The supply-order runs
start from an operating point, and the ramped harness drops those initial
conditions.

1.11 Decoupling sized on the bounce
-----------------------------------

The macro's own decoupling is one block (``spice/decap.spice``) placed in
sar_core. It is built of sg13_hv nmos in inversion, 100 fingers of
10 x 10 um each (about 44 pF), because the thin-oxide nmos leaks 40 nA per
100 um2 through its gate at typical and 380 nA at fast_hot, which the 1 uA
power-down limit cannot take, and cap_cmim has a third of the density.
Each rail's capacitor returns to VSS through an rsil strip of 3.7 ohm
(VDDH) or 5.1 ohm (VDDA, VDDD) that damps the 5 nH loop of the rail and
ground pins.

Bounce is printed by ``dc_set`` for every run: the swing of each rail
against the macro's VSS about its mean over the conversions, and the swing
of VSS against the board. The sizes came from copies of the first DC-set
deck of commit 36e2834 at typical, cut to 1.7 us (reset, WAKE and the
code-0 conversion), in the following table.

.. list-table::
   :header-rows: 1

   * - Decoupling on VDDH, VDDA, VDDD (pF)
     - VDDH (mV)
     - VDDA (mV)
     - VDDD (mV)
     - VSS (mV)
   * - none
     - 172.7
     - 40.5
     - 53.8
     - 19.6
   * - 88, 44, 44 (kept)
     - 74.8
     - 15.8
     - 14.2
     - 10.7
   * - 264, 132, 132
     - 47.0
     - 11.1
     - 7.1
     - 6.6

The VDDH bounce is the gate charge of the switch drivers on each phase
edge, so it falls with the capacitance, while a smaller ESR moved it by
only 3 mV. Three times the capacitance would add about 0.1 mm2 for a third
less bounce. The four devices take about 0.05 mm2 ("sar_adc datasheet",
section 1).

The bounce over the whole DC set with the kept sizes is given in the
following table (``signoff sim signoff/sar_adc.toml dc_set --corner
CORNER``, commit 36e2834 at typical and 2a3351a at the others), with every
code right at every corner. Own rows hold VDDH within 100 mV, the edge
allowance of the sg13_hv rating, and VDDA and VDDD within 60 mV, 5 % of
their rail.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDDH (mV)
     - VDDA (mV)
     - VDDD (mV)
     - VSS (mV)
   * - typical
     - 75.5
     - 30.0
     - 32.1
     - 11.0
   * - slow_cold
     - 65.9
     - 17.1
     - 21.7
     - 9.4
   * - fast_hot
     - 84.8
     - 45.7
     - 50.0
     - 12.8

1.12 The package inductance doubled the time points
---------------------------------------------------

The first DC-set run with the package reached 1.17 us in 150 s of CPU,
129 s per simulated us, where the stiff rails had run at 60 s on the same
machine. The package resistance alone did not slow the run, so the cause
is the inductance. ngspice holds the flux of an inductance to the charge
tolerance like any capacitor, which for 2.5 nH is a few uA of current, so
every current edge through a pin is resolved in many small steps.

A probe of the first 1 us showed VSS ringing at about 7 GHz after every
clock edge. The reference capacitors on node 0 had tied the 150 fF of
each reference route to the board ground, and that capacitance rang
against the package inductance with nearly no damping. With the reference
capacitors returned to VSS the ringing went away. The following table
gives the same 1.7 us runs as 1.11 for each harness that was tried, all
at typical and on a shared machine.

.. list-table::
   :header-rows: 1

   * - Harness
     - Newton iterations
     - Accepted points
     - VDDH bounce (mV)
   * - stiff rails, VSS on node 0
     - 14749
     - 3262
     -
   * - package resistance only
     - 14898
     - 3260
     - 8.7
   * - package, reference capacitors on node 0
     - 32822
     - 8124
     - 84.5
   * - package, reference capacitors on VSS (kept)
     - 23268
     - 5667
     - 74.8
   * - same, inductance on VSS only
     - 17097
     - 3903
     - 18.8
   * - same, inductance on VDDA and VDDH only
     - 18389
     - 4144
     - 72.7
   * - same, VDDD stiff
     - 21070
     - 4918
     - 73.7
   * - same, 1.5 nH a pin
     - 24392
     - 5861
     - 58.0
   * - same, 50 ohm across each inductance
     - 22204
     - 5316
     - 65.2
   * - same, 10 ohm across each inductance
     - 19614
     - 4656
     - 45.1

The extra points are spread over all four pins and come from resolving the
bounce itself. A damping resistor across each inductance saves points only
where it also removes a third of the bounce, so it is not a model of the
package and was not kept. The kept harness takes about 1.6 times the
iterations of the stiff rails.

The converter benches were then run one at a time with ``signoff sim
signoff/sar_adc.toml BENCH --corner CORNER`` on commit 2a3351a (the DC set
at typical on 36e2834, which differs only in the power-down bench), on a
machine that ran about ten simulations on eight cores. Their CPU rates are
given in the following table beside those of the README. The
synthesised-logic run, which has no package, took 624 s against 485 s, so
the load alone accounts for a factor of about 1.3 and the package for 1.3
to 1.8.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - CPU with the package (s per simulated us)
     - README (s per simulated us)
   * - ``dc_set``, typical
     - 103.4
     - 55.7
   * - ``powerdown``, typical
     - 49.2
     - 24.2
   * - ``gain``, typical
     - 98.9
     - 54.2
   * - ``wakeup``, typical
     - 97.7
     - 46.3
   * - ``sine``, typical, three runs that completed
     - 118 (logic run 624 s)
     - 56.8 (logic run 485 s)
   * - ``offset``, typical, 20 samples
     - 86.4 to 97.6
     - 42.1 to 51.0
   * - ``dc_set``, slow_cold
     - 113.7
     - 58.6
   * - ``powerdown``, slow_cold
     - 58.6
     - 25.3
   * - ``dc_set``, fast_hot
     - 98.1
     - 56.4
   * - ``powerdown``, fast_hot
     - 48.6
     - 23.4

Scaled to the CI run of the README, the converter benches would take
1.3 to 1.8 times their 8900 s of CPU, 11600 s to 16000 s, which breaks
the 11000 s of the whole of CI. The package as modelled here therefore does
not fit the CI budget.

Four more supply networks were compared on copies of the same 1.7 us DC-set
deck at typical (commit c8611b0's harness, run three at a time on a quieter
machine), with the results in the following table. Behind a 2 nF chip-level
decoupling the package's bond wire and lead no longer reach the macro, but
the 0.5 nH of the top-level route alone costs as many time points as the
whole package, and the route's resistance alone reads a quarter of its
bounce. The inductance of the path into the macro therefore sets both the
bounce and the CPU time, and the harness keeps the package as stated.

.. list-table::
   :header-rows: 1

   * - Harness
     - Newton iterations
     - Accepted points
     - VDDH bounce (mV)
   * - package as kept
     - 23268
     - 5667
     - 74.8
   * - package into 2 nF of chip decoupling, then the route
     - 28891
     - 7057
     - 34.7
   * - as the last, the route without its inductance
     - 19407
     - 4732
     - 9.2
   * - the route alone, 0.5 nH and 0.55 ohm
     - 24883
     - 5845
     - 30.2
   * - the route's resistance alone
     - 14646
     - 3279
     - 7.4
   * - package as kept, ESR of 15 ohm
     - 23883
     - 5833
     - 84.6
   * - package as kept, gear at reltol 1e-3
     - 30871
     - 7746
     - 74.5

1.13 The power-down drift measure ran past the end of the record
-----------------------------------------------------------------

The power-down bench reads each rail against VSS at both ends of its
averaging window, so that a drift would show the decoupling's charge in
the rail currents. The first run read the end value at the stop time of
the run, where ``meas find`` reports that the point is out of interval.
The converter runs take any ``Error`` in a log for a stopped run, so it
was rerun with gear and would have failed the bench. The end value is now
read 10 ns before the stop. At every corner the drift of VDDA and VDDH over
the window is below the printed 1 nV, and 1 uV on 88 pF over 0.5 us would be
0.18 nA, so the rail currents are those into the pins.

1.14 A sine run stopped at the start of a comparator decision
-------------------------------------------------------------

The sine run of samples 8 to 11 at typical stopped with "timestep too
small" at 3.292 us, 1 ns after the falling CLK edge at which the
comparator starts to evaluate, and ngspice recorded no cause. The stops of
1.8 with the stiff rails fell on the same edges. Its rerun with gear at
reltol 1e-4 advanced 0.3 us in 2 minutes of CPU, about 30 minutes for
the whole run, and it was not completed, so the sine bench at typical has
no SNDR figure. The three other runs gave 21.2 to 21.3 uW on VDDA, 37.6
to 38.0 uW on VDDH and 9.0 to 10.0 uW on VREFP, against 21.27, 38.05 and
9.71 uW in the README, and the synthesised-logic run 29.47 uW on VDDD as
before. The cause of the stop was not found. The 20 offset samples, DC
sets, gain, wake-up and power-down runs all ran through without a stop at
the corners that were run.

1.15 The DC set stopped at slow_cold with the package inductance
----------------------------------------------------------------

After the comparator and level-shifter changes were merged with the
package, the first clean-clone CI run (commit c13fac9, where the three
merges first met) stopped the first DC-set run at slow_cold with "timestep
too small" at 2.105 us, 1.5 ns after a falling CLK edge, where the
comparator starts to evaluate. A copy of that deck stopped at the same
instant again, and the same deck with each package inductance replaced by
a short ran through the whole 3.7 us with every code right. The gear rerun
that the bench would then make runs at about a tenth of the speed with the
package (1.14), and together with the 1.6 to 1.8 times the CPU time of
every packaged run (1.12) the converter benches would take CI to about
15000 CPU s and well past 30 minutes on eight cores. The cause of the stop
was not found.

The benches of CI therefore run the package's resistance of 0.65 ohm a pin,
VSS included, with the macro's decoupling and the pin capacitance, and
without its inductance. ``make package`` runs the DC set with the whole
package at every corner, outside CI. With the inductance every figure of
the converter benches held its row at typical, and the DC set and
power-down at every corner, on the circuits before the merge (1.12 and
"sar_adc runs outside CI"), so the resistive harness moves no row. The
bounce rows of the DC set read the resistive bounce in CI, a tenth of
that with the inductance.

1.16 Stops at the comparator's decision with resistive rails
------------------------------------------------------------

In the clean-clone CI run of commit 48f78dd, whose harness has the
package's resistance without its inductance, three converter runs stopped
with "timestep too small" and a time step of 6e-21 s, each within the
comparator's decision time after a falling CLK edge: the first gain run at
fast_hot at 1.417 us, the first DC-set run at fast_hot at 3.479 us and
the first sine run at typical at 2.605 us. Each was rerun with gear at
reltol 1e-4 and completed. Copies of the gain deck, cut at 1.45 us, located
the cause. The stop repeated as it was, with the decoupling's rsil strips
replaced by ideal resistors, with the strips four times wider, and with
VDDD stiff. It went away with VDDA stiff, with VSS stiff, and with every
rail stiff. It therefore needs resistance in both the VDDA and the VSS path
of the comparator at the instant its latch resolves, and the rsil model's
current-density warning in the same run is no cause. The mechanism inside
the comparator was not found, and the converter benches keep a gear rerun
for it (1.17).

The same run read 255 for the centre of code 256 of range B at fast_hot,
where the continuous code of that conversion is 256.00 and the model reads
256.00, so one decision went the wrong way by about half an LSB, 1.1 mV at
the top plates, against the comparator's memory of 0.114 mV there. The
error stays within the 2 LSB of the DC-set row. Its cause was not traced;
the supply and ground bounce under the comparator at its decision is the
first suspect, because the DC set with stiff rails read every code right
at every corner.

1.17 The stops at the decision, and gear from the start
-------------------------------------------------------

The first gain run at fast_hot stops at 1.41689 us, 0.53 ns after a
falling CLK edge, with a time step of 6.25e-21 s. That step is the
minimum step of the run (5e-20 s for the 5 ns step limit) divided by 8,
which ngspice sets only after a time point whose Newton iteration failed
twice, the second time at the minimum step, so the stop is a Newton
failure and not a truncation-error collapse. At that step every capacitor
holds its node, and ngspice names no node and no device ("cause
unrecorded"). Copies of the deck, cut at 1.43 us or 1.45 us, were run
(``ngspice -b`` on copies of the ``signoff sim`` run folder, gain at
fast_hot) as follows.

.. list-table::
   :header-rows: 1

   * - Copy
     - Result
   * - as run, trapezoidal at reltol 1e-3
     - stops at 1.41689 us
   * - 100 iterations a time point instead of 10; gmin 1e-15
     - stops at the same instant
   * - package inductances taken out rather than set to 0 H
     - stops at the same instant
   * - 1e15 ohm from every node to ground
     - stops at the same instant
   * - 1 aF on every node inside the comparator; 1 aF on each rail
     - stops at the same instant
   * - the DAC's unit capacitors lumped (3.5), which is the same circuit
     - stops at the same instant
   * - trapezoidal with damping (xmu 0.3 to 0.49); gear at reltol 1e-3
     - runs through
   * - the comparator's VDDA, its VSS or both on a stiff source
     - runs through
   * - the equalizer or the reset followers of the comparator left out
     - runs through
   * - 1 aF on every node (cshunt), or on every node of the cells or of
       the kit's logic cells alone
     - runs through

The changes that leave the circuit's trajectory exactly as it was keep
the stop at the same instant, and every change that moves the trajectory
by a part in a thousand takes it away there. The damped runs show where
it goes: the whole gain run at fast_hot with xmu 0.4 stopped at 1.6045 us,
at the next decision of that conversion, and two of the three DC-set runs
at fast_hot stopped, where one had before. The lumped DAC, which is exact
without mismatch, stopped the second gain run at typical at 1.47969 us,
which had run through before. The stop is therefore a rare Newton failure
at the instant the latch resolves, which a small change of the path moves
from one decision to another; the device whose iteration fails was not
found, since ngspice records none. With the DAC lumped, the first gain run
at fast_hot reached its stop in 52 s of CPU where it had taken 74 s.

On the gain bench at typical, the same circuit with gear at reltol 1e-3
gave every residue within 6 uV (0.003 LSB) and every continuous code
within 0.01 LSB of the trapezoidal run, and the ratio 0.750004 against
0.750009, at 69.7 s of CPU per simulated us against 57.1 s (``signoff sim
signoff/sar_adc.toml gain``, both on a machine that ran other
simulations). Gear at reltol 1e-4 takes about four times the trapezoidal
CPU.

The DC set at fast_hot with the lumped DAC (3.5) read 255 for the centre of
code 256 in both ranges with the trapezoidal rule, and 256 in both with
gear at reltol 1e-3 on the same circuit, neither run stopping, where the
model reads 256.00 (``signoff sim signoff/sar_adc.toml dc_set --corner
fast_hot``). The half-LSB decision error of 1.16 is therefore the
trapezoidal rule's at the comparator's regeneration and not the circuit's,
as the damped rule's codes of 1.8 were. Gear at reltol 1e-3 took 65 s of
CPU per simulated us on that DC set against 44.4 s.

With the trapezoidal rule first and gear at reltol 1e-3 as its rerun, four
of the eleven runs of this section stopped (one of each gain bench, two of
the four sine runs at typical, one at 4.3 us of 4.7), and each lost the
CPU it had spent before its stop. The five runs with gear at reltol 1e-3
first did not stop. The converter runs therefore use gear at reltol 1e-3
from the start, at 1.2 to 1.5 times the CPU of an undisturbed trapezoidal
run, which reads the half-LSB decisions right and loses fewer attempts: in
the clean-clone CI runs of commit ae818b4 (49 runs) and commit e915c0d (46
runs) two runs stopped each time, both at slow_cold and at the same
instants (3.4). A run that stops is rerun with gear at reltol 5e-4, and if
that stops too at 1e-4 (3.4).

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

The five-transistor OTA had a systematic offset of 8 mV to 11 mV at the
corners, so VCMB never came within 5 mV of VCM at slow_cold and the own row
``vcm_settle`` read 1.0 us there against 0.5 us.

Cause: the drains of the input pair sit at different voltages, the mirror
node against VCMB, and the pair's drain conductance turns that into offset.
A longer pair does not help much, because the intrinsic gain of the lv nmos
only rises from 20 at 1 um to 41 at 8 um.

Four attempts, each run with ``signoff sim signoff/sar_adc.toml vcm`` at the
three corners, led to the present design.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Offset, typical, slow_cold, fast_hot (mV)
     - Settling at slow_cold (us)
     - Light-load phase margin, worst (deg)
   * - first cut
     - -0.12, -7.89, 10.00
     - 1.000
     - 84.4
   * - stacked pair of equal devices
     - -0.06, -4.34, 5.65
     - 0.999
     - 81.2
   * - upper devices eight times wider
     - 0.75, -1.46, 3.78
     - 0.501
     - 71.5
   * - 1:2 pair and mirror, 1 pF
     - 0.65, -1.65, 3.79
     - 0.291
     - 62.5
   * - 1:2 pair and mirror, 2 pF (present)
     - 0.36, -1.34, 2.70
     - 0.280
     - 70.4

With equal stacks the lower devices ran at 30 mV to 40 mV of drain voltage,
in triode, and the upper devices' drain conductance leaked through. The
wider upper devices give them 50 mV to 120 mV. Settling was then limited by
slewing about 10 pF with 20 uA at slow_cold, so the pair and mirror became
1:2, which doubles the output current at wake. That lowered the mirror pole,
and a 2 pF output capacitor restores the light-load phase margin. The buffer
has 12 MOS devices.

2.3 Shared P and N drivers
--------------------------

Each capacitor group has one bbm and one pair of ls_hv for both arrays. The
N array takes the complement by having its sw_ref gates swapped, so a group
needs one code bit, not two, and the skew between the P and N plates of one
group is zero. The two dummies share one decoder on ``dum_n`` with the swap
on the P side. In power-down the entry puts the P bottom plates on VREFN and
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

2.6 Switch drivers rebuilt around phase_drive
---------------------------------------------

The first cut had a four-way decoder and four level shifters in most groups,
about 1640 of the 1950 MOS devices of the converter deck. The tracking and
VCMB switches of every group change together, so one ``phase_drive`` now
makes the tracking phase and the reference enable non-overlapping on the
1.2 V side (a cross-coupled NOR pair with long-channel feedback delays),
level-shifts each phase line once and drives its gates from VDDH. A group
keeps only its ``bbm`` for the VREFP and VREFN requests and their two
single-output ls_hv. The deck now holds 863 MOS devices with the boundary
cells (767 in sar_core, counted from the netlists).

The first ``bbm`` interlocked VREFP and VREFN by feeding each NAND the
other's off output. ``switch_drive`` at typical gave 0.45 ns of non-overlap
between them against the 1 ns row, because ls_hv alone lifts a gate only
about 0.4 ns later than it pulls one down. Each NAND now takes a slow copy of
the other's off state from an inverter whose pmos is 4 um long, which locks
at once and releases about 1 ns later. The same run then gave 2.19 ns between
VREFP and VREFN and 1.99 ns between tracking and reference gates, at a
driver delay of 3.56 ns (schematic ls_hv).

2.7 sw_in_1 on-resistance at slow_cold
--------------------------------------

The first drawn run (``signoff run signoff/sar_adc_drawn.toml``, extracted)
gave sw_in_1 6529 ohm at 1.6 V and slow_cold against the 6400 ohm that keeps
its time constant equal to that of sw_in_16 (400 ohm for sixteen times the
capacitance). The schematic gave the same figure. A single 0.6 um finger
loses more to narrow-width effects than the 1.2 um fingers of sw_in_16. The
sw_in_1 nmos is now 0.7 um, which gives 5670 ohm.

2.8 supply_guard, drawable pull-up and driver-supply leakage
------------------------------------------------------------

The VDDA sense pull-up was six hv pmos of 0.15 x 100 um, outside the kit's
width and length range. Six drawable 0.3 x 10 um devices with their gates at
VSS would pass 0.55 uA from VDDH at fast_hot, and a poly resistor for 30 nA
would need about 120 Mohm, more area than the DAC. The pull-up is now a
diode-connected 0.3 x 10 um pmos that takes 0.8 V of the headroom, five
0.3 x 10 um pmos with their gates on VDDA, and a device that shorts the diode
once the guard is up, for 0.1 V of hysteresis. The guard draws 30.4 nA from
VDDH at fast_hot and trips at 0.54 V to 0.68 V of VDDA over the corners.

The 120 um thin-oxide header of the driver supply leaked 413 nA from VDDA at
fast_hot in power-down, against the 150 nA budget line of the whole rail. It
is now an sg13_hv pmos of 1000 um in 100 fingers of 10 um. It leaks 17.5 nA
and droops vdrv by 27 mV at slow_cold when ten decoder-sized loads switch
together, as the old header did. Figures from
``signoff sim signoff/sar_adc.toml supply_guard`` at the three corners.

2.9 sg13_hv ratings
-------------------

The sg13_hv devices are the kit's 3.3 V thick-oxide devices, and the switch
domain of 3.0 V to 3.6 V is their operating supply. The design holds every
sg13_hv device to VDDH between any two of its terminals (gate, drain,
source, bulk), with at most 0.1 V more for an edge. The devices that switch
the whole VDDH rail with current, every device of ls_hv and the VDDH
inverters of phase_drive, have gate lengths of 0.6 um (nmos) and 0.5 um
(pmos). Switches that conduct near zero drain-source voltage keep the
minimum lengths.

Earlier the design was held to a window of 0.3 V below VDDH at 3.6 V, taken
from the 3.0 V warnings in the kit's hv model cards. That was a misreading.
The same cards carry a 1.6 V drain-to-bulk warning that no 3.3 V device can
keep, so they are not a rating. Three changes were tried against that
window (rated lengths, diode-fed rails, clamped rails), and all were
reverted.

The row ``hv_stress`` judges the rating at every corner on the extracted
cells. ``switch_drive`` prints ``hv_over_vddh_v``, the largest voltage
between two terminals of any sg13_hv device less VDDH, in the same run as
the delay and non-overlap. The measures are typed out by
scripts/gen_hv_stress.tcl, which files each device under the block that
holds it, so the ls_hv inside phase_drive count as ls_hv. The bench feeds
VCMB from vcm_buffer, drives sw_top from a level-shifted sample line as the
core does, and loads each input pin with 1 pF beside its 1 kOhm, with VINN
at 0 V. The following table gives the figures of
``signoff sim signoff/sar_adc.toml switch_drive`` after the first attempt
below, each as the largest pair voltage of the block (V).

.. list-table::
   :header-rows: 1

   * - Block
     - typical
     - slow_cold
     - fast_hot
   * - ls_hv
     - 3.485
     - 3.210
     - 3.761
   * - sw_in_1, sw_in_4, sw_in_16
     - 3.481
     - 3.154
     - 3.818
   * - phase_drive
     - 3.336
     - 3.036
     - 3.634
   * - sw_top
     - 3.322
     - 3.018
     - 3.622
   * - sw_ref_16
     - 3.321
     - 3.029
     - 3.618
   * - sw_cm_1, sw_cm_4
     - 3.316
     - 3.013
     - 3.617
   * - supply_guard
     - 3.304
     - 3.003
     - 3.605
   * - ``hv_over_vddh_v``
     - 0.185
     - 0.210
     - 0.218

The row is not met. Three attempts were made against this rating, each
judged by the same bench:

.. list-table::
   :header-rows: 1
   :widths: 34 40 26

   * - Change
     - Figures
     - Result
   * - ls_hv at the rated lengths with its latch nodes held (2.13), and
       the phase_drive VDDH inverters at 0.6 um and 0.5 um, widened by the
       length ratio
     - ``hv_over_vddh_v`` 0.209, 0.207 and 0.286 V before, 0.185, 0.210
       and 0.218 V after (typical, slow_cold, fast_hot); ls_hv at fast_hot
       from 3.886 V to 3.761 V; delay 5.84 ns at slow_cold, non-overlap
       1.19 ns at fast_hot
     - kept; what remains is sw_in (2.14) and the ls_hv inputs in
       power-down (2.15), and the delay misses the row at the ss and 85 C
       crossing (2.16)
   * - the sw_in gates opened slowly, 1 pF added on gin_hi and gin_lo, on
       the circuits before the first attempt
     - sw_in at fast_hot 3.709 V against 3.824 V, non-overlap -1.51 ns
     - not kept, the slope that helps breaks the non-overlap row
   * - 1 pF added on the top plate, on the circuits before the first
       attempt
     - sw_in at fast_hot 3.782 V against 3.824 V
     - not kept, it attenuates the DAC and leaves the row failed

The best figure is 0.218 V at fast_hot after the first attempt. The row
stands open in the pending list as ``sar_adc:spec:hv_stress``.

2.10 sw_in on-resistance at 85 C with VDDH at 3.0 V
---------------------------------------------------

The crossing runs (section 2 of "sar_adc runs outside CI") gave sw_in_16
623 ohm at 1.6 V with ss devices at 85 C, 1.08 V and VDDH at 3.0 V, against
the 400 ohm of the drawn row at the CI corners. The nmos has 1.4 V of gate
drive at 1.6 V of input with hot mobility, and reads 840 ohm alone, while
the back-biased pmos adds only 2421 ohm in parallel. The model bench at that
crossing (``signoff sim sweeps/crossings.toml model --corner slow_hot``)
put the cost at a tracking term of 0.036 mV in range A and 0.079 mV in
range B, with the SNDR at 58.92 and 59.03 dB, because the differential
input cancels most of the curve. Three changes were tried, each at slow_hot:

.. list-table::
   :header-rows: 1
   :widths: 34 36 30

   * - Change
     - sw_in_16 at 1.6 V, and the drive
     - Kept
   * - nmos and pmos 1.625 times wider in all three cells, and the four
       phase_drive inverters on the pmos lines scaled with their load
     - 382 ohm (extracted); switch_drive delay 5.69 ns, non-overlap
       2.91 ns
     - yes
   * - nmos alone wider (17.6 um in sw_in_16), pmos and phase_drive as
       before
     - 373 ohm (schematic); non-overlap at fast_hot 0.016 ns below the
       first change
     - no, the pmos helps the top of the range at the other corners
   * - bootstrapped nmos gate for the sw_in_16 line, 9 sg13_hv MOS and a
       1 pF MIM a side
     - 250 ohm and a spread of 37 ohm over 0 V to 1.6 V (schematic)
     - no, about 1350 um2 of MIM, gates 4.2 V above substrate, and 0.4 ns
       more turn-on delay against 0.29 ns of margin

The widened cells are drawn (``layout/sw_in.tcl``) and pass the kit's DRC
and LVS. The cost is 0.26 ns of non-overlap, which the heavier gates take
from the gap between tracking off and reference on: fast_hot keeps 1.25 ns
against the 1 ns row. These figures are from ``signoff sim
sweeps/crossings.toml sw_in_ron`` and ``switch_drive`` at slow_hot and
``signoff sim signoff/sar_adc.toml switch_drive`` at the CI corners.

2.11 Thin-oxide overshoot in bbm and phase_drive
------------------------------------------------

The overrange runs (section 3 of "sar_adc runs outside CI") found the slow
nodes ``p_free`` and ``n_free`` of every bbm 0.58 V above the driver supply
at each trial sequence, and ``phase_late`` of phase_drive 0.4 V below
ground, so up to 1.89 V stood across thin oxide at fast_hot against 1.6 V.

In bbm the kick came from the delay inverter itself. The request edge on the
gate of its 0.3 x 4 um pmos, about 12 fF of gate, dumped the channel charge
into the light drain until the junction clamped it at 0.58 V, and the
opposite edge pulled it to -0.50 V. In phase_drive the channel of the wide
NOR pmos pulled ``phase_late`` down as its stack discharged, and the
long-channel delay inverters kicked their own outputs the same way (1.68 V
on ``xndr1`` at fast_hot, which the overrange summary had not listed).
Moving the delayed input to the rail end of the NOR stack left the stack
node floating 0.2 V above the driver supply, so that order was kept.

Each bbm slow copy is now a 0.3 x 1.3 um pmos into a 14 fF cap_cmim, and
each phase_drive delay a 0.3 x 1.6 um pmos into a 10 fF cap_cmim followed by
a minimum inverter, which keeps the NOR inputs stiff. No transistor was
added. The release takes 1.48 ns at typical (1.29 ns before) and the phase
delay 1.62 ns (1.50 ns). Copies of the switch_drive deck that save every
net of a bbm and of phase_drive gave the largest voltage across any
thin-oxide device as follows, with the phase_drive delay pmos at 1.6 um.

.. list-table::
   :header-rows: 1

   * - Block
     - typical (V)
     - slow_cold (V)
     - fast_hot (V)
   * - bbm, before and after
     - 1.773, 1.341
     - 1.651, 1.284
     - 1.888, 1.453
   * - phase_drive, before and after
     - 1.602, 1.349
     - 1.350, 1.204
     - 1.826, 1.459

The bbm maximum after the change falls at wake-up, where the driver supply
dips to -0.13 V to -0.21 V inside supply_guard while ``bit`` is high.

The longer delays then missed the 6 ns driver delay at the crossing of ss
devices, 85 C, 1.08 V and VDDH at 3.0 V (6.22 ns, ``make crossings``). The
phase_drive delay pmos is now 0.3 x 1.3 um, as in bbm. ``signoff sim
signoff/sar_adc.toml switch_drive`` gives a delay of 3.54, 4.60 and 3.01 ns
and a non-overlap of 1.87, 2.45 and 1.51 ns at typical, slow_cold and
fast_hot, the same bench on ``sweeps/crossings.toml`` 5.71 ns at that
crossing, and the slow nodes stay within 118 mV of the rails.

The switch_drive bench no longer holds the top plate on an ideal 0.8 V
source. The top plate, with 300 fF of route, is held through sw_top from
VCMB, which is fed through 7.3 kohm (the buffer's closed-loop output
resistance at typical) with its 2 pF capacitor. Its tracking error now
includes the recovery of VCMB after the common-mode step at the start of
tracking (about 1 LSB at 130 ns), which the whole-converter benches
simulate with the buffer itself. The bench steps at 40 ps, which against
20 ps moved no figure by more than 6 ps or 1 mV and halved its CPU time.

2.12 Overload limit below the plan's
------------------------------------

The overload limit was 1.66 V in range A and 1.97 V in range B against the
1.75 V and 2.1 V of the plan ("sar_adc runs outside CI", section 3). Every
failing step failed on the comparator's input pair: the first trial drives
the overloaded side's top plate to about -0.36 V while the pair's drain is
precharged to VDDA, 1.32 V at fast_hot, which is 1.68 V across thin oxide.
Each change below was judged by ``signoff sim -D limit_ranges="A=1.75
B=2.1" sweeps/outside_ci.toml overrange --corner fast_hot`` and the
comparator bench at the three CI corners.

.. list-table::
   :header-rows: 1
   :widths: 34 40 26

   * - Change
     - Figures
     - Kept
   * - a diode-connected sg13_hv nmos, 20 um by 0.45 um, from each top plate
       to VSS (schematic core)
     - lowest top plate -0.352 V against -0.358 V, pair still at 1.64 V to
       1.68 V, and the overload codes moved by 8 to 10
     - no, a clamp at -0.28 V would also take charge from normal conversions
       near full scale, whose plates reach -0.2 V to -0.29 V
   * - sg13_hv input pair of the same size
     - overrange passes (1.49 V, on the SR latch); decision 5.82 ns at
       typical and no decision at slow_cold
     - no, the thick-oxide threshold leaves no overdrive at 0.6 V
   * - the pair-drain precharge devices removed, the drains reset through
       the latch nmos to about a threshold below VDDA
     - overrange passes, pair at 1.47 V; the DC set read 255 for 256 in both
       ranges at typical and slow_cold, from the memory of the last decision
     - no
   * - as the last, with a pmos of the removed size that shorts the two
       drains while the clock is low
     - overrange passes, pair at 1.45 V to 1.47 V; decision 0.743, 1.288 and
       0.597 ns; DC set exact at every corner
     - yes

The drains now start each decision about a threshold below VDDA, which
shortens the integration by about a tenth, so the comparator decides
faster and its noise rises a little (model bench, CI). The limit itself was
not bisected again. Scaling the top-plate swing of the four level runs puts
it near 1.9 V in range A and 2.3 V in range B, beyond which the top plate
falls towards the sw_top junction and the code folds back into the range.

In the clean-clone CI of commit ab8022e, the first with this comparator,
no converter run stopped, where each of the earlier CI runs had stopped one
offset sample at the comparator's evaluation edge and rerun it with gear.
One run does not show that the stops are gone, so the rerun stays.

2.13 ls_hv latch nodes kicked past the rails
--------------------------------------------

``switch_drive`` with the leaf-block stress measures put ls_hv 0.286 V
above VDDH at fast_hot. Node ab of the sample line's shifter fell to
-0.286 V while a stood at VDDH. Each input edge reaches the latch through
its pull-down. The pull-down that turns off leaves its channel charge on a
low node that nothing holds, and the one that turns on lifts a high node
through its gate-drain overlap. The 0.3 um latch devices held neither
against edges of 35 ps to 170 ps. At the rated lengths with the old
widths scaled by the length ratio, the charge grows 1.8 times, and a test
of one shifter driven by inv_1 and buf_1 gave 0.45 V at fast_hot.

Sizing alone trades the kick against the turn-on. Both follow the
pull-down width against the latch pmos, and the product of the kick at
fast_hot and the turn-on at slow_cold stayed between 0.3 V ns and
0.36 V ns over the sizes tried. The shifter now has 2 um pull-downs,
which still beat the latch pmos with 1.08 V on the gate at slow_cold,
1.5 um latch nmos that hold the low node, 0.4 um latch pmos to win back
part of the turn-on, and an output stage widened by the length ratio. On
the single-shifter test this gives 0.142 V with standard-cell inputs and
0.096 V with the 1.2 V inverters of bbm, and the turn-on at slow_cold
rises from 1.22 ns to 2.26 ns. In ``switch_drive`` the driver delay at
slow_cold rises from 4.56 ns to 5.84 ns. The redrawn cell
(``layout/ls_hv.tcl``, sizes only) passes the kit's DRC and LVS.

Three other holds were tried on the single-shifter test and left out. A
pmos gate from a to VDDH took the kick from 0.143 V to 0.111 V for 0.5 ns
more turn-on at slow_cold. Weaker 1.2 V drivers with 0.3 um to 0.8 um
long devices took the latch kicks below 0.05 V, but the drain swing of
the pull-down then pulled the weakly driven input 0.15 V to 0.42 V past
its rail. Inputs that break before they make, 0.3 ns apart, left 0.21 V
on 4 um pull-downs with 0.6 um latch nmos, because the falling node still
pulls its partner through the latch devices.

In the extracted ``switch_drive`` runs the latch kicks now reach at most
0.118 V above VDDH (the sample line's shifter, driven by inv_1 and buf_1,
at fast_hot) and at most 0.08 V in the shifters driven by bbm and
phase_drive. The largest ls_hv figures come from power-down (2.15).

In the converter decks the DC set stays exact at every corner, with the
lowest top plate at -0.087 V, -0.119 V and -0.069 V at typical, slow_cold
and fast_hot. The 16-sample sine reads 57.49 dB against 61.47 dB before.
Its two wrong codes (70 for 69 and 953 for 954) lie at 69.50 and 953.50
of the fitted ideal, on the decision level, where the integer-code figure
counts a whole LSB for a sub-LSB shift.

2.14 sw_in bottom plates below ground at the end of tracking
------------------------------------------------------------

With VINN at 0 V and 1 pF on the pin, sw_in_16 reads 3.818 V at fast_hot
(0.218 V above VDDH) in ``switch_drive``. The sw_in nmos has the whole
VDDH of gate drive at that input while its pmos is off, so nothing cancels
the nmos channel charge when the switch opens. That charge lands on bottom
plates that float until sw_ref closes about 1.5 ns later, and the top
plate floats as well because sw_top has opened. All the plates fall by
about 0.22 V together and the pin by 0.2 V, so the off sw_in pmos has
VDDH on its gate and well against a drain below ground. The bench shares
one top plate between the two arrays, so the P plates fall with the N
plates. The item is open (section 2.9).

2.15 ls_hv inputs below ground in power-down
--------------------------------------------

When supply_guard switches the driver supply off, the 1.2 V request lines
that were low (``phase`` of phase_drive, the on requests of bbm) are
pushed to -0.13 V to -0.21 V as the supply collapses. They then float and
recover only through leakage over hundreds of nanoseconds. At wake-up at
slow_cold the driver supply itself dips to -0.2 V. The ls_hv pull-down
then has its gate below ground and its drain on the high latch node at
VDDH, which gives ls_hv 3.210 V at slow_cold (0.21 V above VDDH) and
3.761 V at fast_hot, the largest ls_hv figures once the latch kicks of
2.13 were held. A driver-supply discharge device of 0.3 um by 0.5 um in
place of 1 um by 0.13 um slows the collapse and gave 3.460 V, 3.205 V and
3.718 V at typical, slow_cold and fast_hot (3.485 V, 3.210 V and 3.761 V
before), because the wake-up dip stays. It was left out. A pull-down on
each request line that holds it at ground in power-down would remove the
dip. The item is open (section 2.9).

2.16 Driver delay at the ss and 85 C crossing
---------------------------------------------

The held latch of 2.13 lengthens the driver delay. At the CI corners
``switch_drive`` gives 4.26 ns, 5.84 ns and 3.62 ns at typical,
slow_cold and fast_hot (3.54 ns, 4.56 ns and 3.03 ns before), and the
non-overlap 1.56 ns, 2.24 ns and 1.19 ns. ``signoff sim
sweeps/crossings.toml switch_drive --corner slow_hot`` gives 7.56 ns
against the 6 ns row (5.69 ns before), with a non-overlap of 2.70 ns.
At ss and 85 C the pull-downs have about 0.4 V of overdrive, and the
single-shifter test puts the turn-on with the phase-line load at 3.76 ns
against 2.01 ns for the old shifter. Over the sizes tried (pull-downs of
2 um to 4 um, latch nmos of 1.5 um to 2.5 um, latch pmos of 0.3 um and
0.4 um) every shifter that kept the kick at fast_hot within 0.1 V turned
on in 3.7 ns or more at slow_hot, so the crossing is open. Meeting both
needs a shifter whose inputs do not reach the latch nodes through the
gates of the pull-downs. On the single-shifter test, 3 um pull-downs with
their gates on the driver supply and their sources on the request lines
kept the low nodes within 0.02 V of ground, left 0.085 V above VDDH at
fast_hot from the partner node, and turned on in 2.39 ns at slow_hot with
0.3 um latch devices. That shifter needs a driver-supply port on every
ls_hv and request drivers that sink the pull-down current, and was not
taken further.

2.17 The memory bench saw no memory at 1 LSB
--------------------------------------------

The first cut of ``comparator_memory`` ran eight decisions at plus or minus
1 LSB before the test decision and read 0.0057 mV at typical and 0.0011 mV
at slow_cold on the comparator of section 2.12, and 0.0000 mV at typical
with its equalizing pmos removed, the change that had read 255 for 256 in
the DC set. An input of 1 LSB turns both input devices on, so both pair
drains fall to the tail in every decision and each reset starts from the
same place. A large residue leaves the drain of the device that is turned
off near its reset level while the other falls to the tail, and that is
where the memory comes from. The bench now runs the residues of a
conversion's first eight trials that all decide the same way (2, 4, 8 ...
256 LSB), in rising order so that the largest comes just before the test.

The following table gives ``comparator_memory`` of commit 0500637
(schematic) on the comparators of three commits. The window was widened to
8 LSB either side, so that a bad precharge still gives a figure.

.. list-table::
   :header-rows: 1

   * - Precharge
     - Comparator of commit
     - typical (mV)
     - slow_cold (mV)
     - fast_hot (mV)
   * - drains through the latch nmos, pmos equalizer (section 2.12)
     - fc8b96b
     - 0.0515
     - 0.0378
     - 0.2186
   * - nmos followers from VDDA on the inverted clock
     - 4e09307
     - 11.13
     -
     -
   * - nmos followers and a transmission-gate equalizer
     - 0500637
     - 0.0584
     - 0.0378
     - 0.1144

The followers alone reset each drain on its own subthreshold tail, so the
drain that a large residue left high stays above the one that was lifted
from the tail. ``dc_set`` at typical on commit e205311 read 255 for 256 in
both ranges (error 1 LSB, model agreement 1 LSB), from the first trial at
-255.5 LSB ahead of the second at +0.5 LSB. An nmos (2 um, gate on the
inverted clock) and a pmos (2 um, gate on the clock) now short the two
drains through the reset. The nmos conducts while the drains are far apart
and near the tail, the pmos near the reset level, where the nmos is at its
threshold. At fast_hot the pmos equalizer alone left 0.219 mV, close to
the row's 0.23 mV, and the transmission gate halves it. On commit 0500637
``dc_set`` at typical reads every code exactly (error 0 LSB, model
agreement 0 LSB, lowest top plate -0.08 V), and the comparator bench gives
a decision of 0.767, 1.327 and 0.616 ns at typical, slow_cold and
fast_hot. The comparator holds 31 devices, five more than before.

2.18 Eight decisions at half the full scale measure the gate current
--------------------------------------------------------------------

Eight decisions at a constant 256 LSB read 0.2369 mV at typical with the
comparator of section 2.12 and with the followers and transmission gate
alike, against the 0.23 mV of the row. The figure does not depend on the
precharge. An operating point of one input device at typical gives
0.31 nA of gate current at 0.9 V on the gate with the drain at 0.9 V, and
0.80 nA with the drain at 0 V. Over eight cycles that moves the 3.85 pF
top plate by about 0.1 mV, in opposite directions for the two histories. A conversion holds the top plates that
far apart for one trial, not eight, so the bench uses the rising residues
of section 2.17, on which the gate current moves the threshold by about a
quarter as much, close to the 0.058 mV that the bench reads at typical. The
gate current also loads the top plates during every conversion, and the DC
set includes it.

2.19 The model parameters took a reset follower for a latch device
-------------------------------------------------------------------

``read_pair`` took any nmos with its source on a pair drain as a latch
device, so on the follower precharge it found ``vdda`` as a latch node, the
integration-time run measured nothing, and ``dc_set`` failed after its
three converter runs (commit 4e09307). The reader now finds the latch as
the one nmos pair that is cross-coupled on the two drains, and the pmos
pair cross-coupled on the same latch nodes. Devices on the drains that are
gated by a clock never match, whichever way round they are written.

2.20 The threshold deck moved its own clock edges
--------------------------------------------------

A loop variable of the deck writer shared its name with the clock's edge
time, so every deck after the first had 40 ns clock edges. The latch runs
of the model parameters showed it, with a plate attenuation of 0.70 against
0.94. A tcltest now compares the clock of two decks in a row.

2.21 Latch devices in the comparator offset and noise
-----------------------------------------------------

The model took the comparator offset from the input pair alone. The latch
devices are small (2 by 0.13 um), so their Pelgrom sigma as a pair is
10.8 mV (nmos) and 6.1 mV (pmos) at the gate. Each latch pair is now
referred to the input by its gain, the move of the input threshold of one
decision from reset with 10 mV in series with one latch gate, found by the
same bisection as the memory bench to 5 uV, and added in quadrature. The
following table gives the terms from ``signoff sim signoff/sar_adc.toml
model`` on commit 0d5be39 (schematic), as gain to the input and sigma at
the input. The latch nmos add about as much as the pair, so the offset
sigma rises from 1.95 mV to 2.8 to 3.1 mV.

.. list-table::
   :header-rows: 1

   * - Term
     - typical
     - slow_cold
     - fast_hot
   * - input pair (mV)
     - 1.95
     - 1.95
     - 1.95
   * - latch nmos, gain
     - -0.191
     - -0.185
     - -0.221
   * - latch nmos (mV)
     - 2.06
     - 2.00
     - 2.39
   * - latch pmos, gain
     - -0.025
     - -0.005
     - -0.063
   * - latch pmos (mV)
     - 0.15
     - 0.03
     - 0.38
   * - total (mV)
     - 2.84
     - 2.80
     - 3.11

The noise estimate stays on the input pair alone. The same .noise with the
latch nmos kept as cascodes, their drains held at the latch nodes'
mid-integration level, reads 2 % to 3 % lower in the same runs (0.220,
0.163 and 0.283 mV against 0.225, 0.166 and 0.289 mV at typical, slow_cold
and fast_hot), so the latch nmos add nothing that the pair figure misses.
The model bench prints both. The comparator's noise in range A is 0.236,
0.174 and 0.303 mV against the entry of 0.60 mV, and the planted fault
``comparator_pair_small`` raises it to 0.658 mV at typical (patched copy
of commit 0500637) and 0.839 mV at fast_hot (patched copy of commit
0d5be39), so it still fails its row.

2.22 An overrange level run stopped at fast_hot
-----------------------------------------------

``make overrange_levels`` on commit 0500637 stopped once, in the run of
VINP at 1.75 V in range A, with "timestep too small" on VDDA at 2.42 us,
and its rerun with gear at reltol 1e-4 went through. The other three runs
did not stop. The cause was not traced, and the runs in CI keep their
rerun.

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
5 ns step limit. (They have since run gear at reltol 1e-3, 1.17.) Looser voltage and charge tolerances raised the number of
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
stepping failed. The first cut gave every node a 1 Tohm shunt to ground
(``rshunt=1e12``), which hid the cause and added up to 44 nA to the
power-down rail sum.

With the shunts out, the same failure came back at fast_hot, and the log
showed the kit's rppd model warning that the voltage across its internal
nodes exceeded its range. The resistor was one 1400 um rppd, beyond the
kit's 1 mm limit. With two 700 um segments (2.2) the DC set at fast_hot
completed dynamic gmin stepping and met its rows without shunts
(``signoff sim signoff/sar_adc.toml dc_set --corner fast_hot``, 65.3 s of
CPU per simulated us). No deck carries a shunt, and the time-zero state of
the converter is given by the design (1.7).

3.4 CI budget
-------------

CI runs every transistor row at the corners that the specification names:
the sine record and the synthesised-logic run at typical, the DC set, gain,
wake-up and power-down at three corners, and the 20 offset samples at
typical, 160 us of whole-converter time in 49 ngspice runs, besides the
block benches. Each whole-converter bench prints its CPU per simulated us.
The following attempts were made, in order, against the 30 minutes that
CI may take on eight cores.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Effect
     - Kept
   * - Leaner drivers (2.6): 863 transistors in the schematic deck instead
       of about 1950
     - Clean-clone CI of commit 320b938 took 2602 s and of commit 2d7adaa
       2268 s, at 76 s to 103 s of CPU per simulated us in the runs that
       did not stop
     - yes
   * - ``xtrtol`` 2 to 7. ngspice cuts trtol from 7 to 1 for the whole
       deck when it holds an XSPICE device (the co-simulated sar_ctrl)
     - An offset run took 20 % (2) to 41 % (5 and 7) less CPU, and its top
       plates stayed within 0.01 mV of gear at reltol 1e-4 up to 5. At
       fast_hot the first DC-set run then read 0, 256 and 511 (2), 2, 258
       and 509 (3), 0, 256 and 513 (4) and 1, 256 and 513 (5), where trtol
       1 and gear at 1e-4 read 0, 256 and 512: the top plates agreed to
       0.01 mV, but the comparator decided the last trials on 1 mV the
       other way
     - no
   * - Parallel fingers of the drawn cells merged (``make merged``,
       ``scripts/merge_fingers.tcl``): Magic extracts every finger as its
       own transistor, 993 transistors in the deck, 862 once merged
     - Offset sample 1 took 139 s of CPU (``signoff sim
       signoff/sar_adc.toml offset --samples 2``, with other runs on the
       machine) where its deck on the unmerged netlists took 209 s alone,
       and the DC set at typical ran at 56.5 s per simulated us with every
       code right (``signoff sim signoff/sar_adc.toml dc_set``)
     - yes
   * - switch_drive stepped at 40 ps instead of 20 ps
     - 125 s of CPU a corner instead of 270 s, no figure moved by more
       than 6 ps or 1 mV
     - yes
   * - A 5 ns step limit in the synthesised-logic run
     - it lost the second and third codes (1.9)
     - no

Clean-clone CI of commit aa18c5f then took 1620 s on eight cores with
nothing else running, one offset sample rerun with gear included, within
the 30 minutes. Its rates are in the README.

The package resistance, the decoupling, the pin capacitance, the rated
level shifters and the comparator's reset devices then took CI to 16899 CPU
s and 2404 s on commit 48f78dd, and 19810 CPU s and 2727 s on commit
c97b008, against 11000 CPU s and 30 minutes; the converter runs were about
14500 CPU s of the first. The following attempts were made against that
budget.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Effect
     - Kept
   * - The DAC's unit groups lumped in the runs without mismatch (3.5)
     - 29 % less CPU to the same instant of a gain run at fast_hot, top
       plates within 2.5 uV
     - yes
   * - Trapezoidal with damping (xmu 0.3 to 0.49)
     - moved the stops to other decisions (1.17)
     - no
   * - Gear at reltol 1e-3 from the start, gear at 1e-4 for a stopped run
       (1.17)
     - clean-clone CI of commit ae818b4 exited 0 after 1790 s and 13618 CPU
       s, the converter runs 11975 CPU s; two runs at slow_cold stopped and
       were rerun at 1e-4 (a DC-set run at 3.542 us, where ngspice named
       node vdda, and a power-down run at 1.230 us)
     - yes
   * - Gear at reltol 1e-3 with xtrtol 4 (1.8)
     - the DC set at fast_hot read 255, 255 and 511 for codes 256 of both
       ranges and 512 of range B, at 44.4 s of CPU per simulated us against
       65 s
     - no
   * - Gear at reltol 1e-3 with xtrtol 2
     - the gain bench at typical read every continuous code as without it
       at 51.2 s against 69.7 s per simulated us, but all three DC-set runs
       at fast_hot stopped
     - no
   * - Gear at reltol 5e-4 as the first rerun
     - the DC-set run that stopped at slow_cold ran past its stop in 238 s
       of CPU, where gear at 1e-4 had taken four times the first attempt's
       rate
     - yes
   * - The gain bench in one run a corner, four conversions after one
       wake-up, instead of two runs of two
     - 4.68 us a corner instead of 5.36 us
     - yes
   * - ngspice's voltage-based truncation (newtrunc) with gear at 1e-3
     - the gain bench at typical read the same continuous codes at 59.1 s
       per simulated us against 56.2 s
     - no
   * - The bridge edges into the boundary cells at 200 ps instead of 50 ps
     - the gain bench at typical read the same continuous codes at 62.5 s
       per simulated us against 59.9 s in a run beside it
     - no

Clean-clone CI of commit e915c0d, with the kept attempts, exited 0 after
1673 s and 12514 CPU s, the converter runs 10925 CPU s (offset 3811, DC set
2858, sine 1845 with the synthesised-logic run's 484, gain 1014, wake-up
761, power-down 636). The DC-set run at slow_cold and the power-down run
that stopped before stopped at the same instants with gear at 1e-3, and
their reruns with gear at 5e-4 went through. CI is within its 30 minutes and
14 % over its 11000 CPU s. The same circuits took 12557 CPU s and 1674 s on
commit b02fac2, and 13863 CPU s and 1860 s on commit 3cdb902, which changed
only comments and documents: every converter bench took 10 to 14 % more
CPU in that run, with the same two reruns, so the machine alone moves CI by
that much and its wall time past the 30 minutes. The 20 offset samples are the largest share; they
simulate every DAC unit, because each unit takes its own mismatch draw,
and about a quarter of each sample is the wake-up that every run starts
with.

Eight copies of the same 0.5 us converter deck run at once took 24.1 s of
CPU each, sixteen at once 23.5 s, and one alone 17.5 s. The CPU that CI
prints therefore carries a factor of about 1.4 for running eight at once,
which fewer parallel jobs would remove only by lengthening the wall time
past its 30 minutes. In that deck 87 % of the time is the device load
(``rusage`` in ngspice: 14.5 s of 16.7 s, 4941 equations, 1261 time
points, 273 of them rejected), so the rate follows the 866 devices and the
points; 3600 points a simulated us fall within 7.5 ns after the CLK edges,
where the code bits switch and the comparator decides.

Merging keeps every extracted capacitance and hands each group of fingers
to the model as one device with ng fingers. In a short deck at typical, a
merged sw_in_16 charging 1 pF from 0 V towards 1.6 V reached 1.5 V at
2.011 ns and its 16 extracted fingers at 2.013 ns, and both settled to the
same voltage. The 2052 cap_cmim units of the DAC, each a 55 mohm resistor
and a capacitor in the kit's model, take about a quarter of the matrix load
time of an offset run, as a run with the resistors taken out showed, but
they are the kit's device and stay.

3.5 DAC units lumped in the runs without mismatch
-------------------------------------------------

Each of the 1026 units of an array is its own cap_cmim instance, so that
each takes its own mismatch draw in the offset samples. A run at a corner
without mismatch gives every unit the same value, and then a group of m
units in parallel is the same circuit as one cap_cmim instance with m
units, which ngspice expands to one resistor of 55 mohm / m and one
capacitor of m units. The converter benches therefore write the netlist
of such a run with the DAC's unit lines grouped by their nodes and size
(``converter::lumped_cdac``), and keep every unit where the run's header
selects a mismatch section of the kit's capacitor corners or names none.
The drawn cells and every other line of the netlist are as extracted.

These runs integrated with the trapezoidal rule first, as the converter
runs did then (1.17). On the first gain run at fast_hot the lumped DAC gave
the same top plates
as the units within 2.5 uV up to 1.45 us (0.001 LSB), and the run reached
its stop at 1.41689 us, the same instant, in 52 s of CPU where it had taken
74 s. The whole gain bench at typical read the same codes, every continuous
code within 0.01 LSB and the ratio 0.750001 against 0.750009 (one run
rerun with gear at reltol 1e-3, 1.17), and the DC set at fast_hot ran at
44.4 s of CPU per simulated us with no rerun, where CI had read 146.9 s
with one gear rerun at reltol 1e-4 (``signoff sim signoff/sar_adc.toml
gain`` and ``dc_set``, with up to eight runs on the machine).

The plan kept the DAC as units because merging them with the kit's m had
saved only 8 % of a 1.7 us run of the first cut and moved the top plates
by up to 30 mV (architecture, section 5). That first cut had about 2000
PSP devices, whose evaluation took 86 % of its time; the present deck has
866, so the DAC's 2052 resistor and capacitor pairs are a larger share of
it. The 30 mV of that run could not be reproduced here: the lumped DAC
moved the top plates by at most 2.5 uV, and the record of how that run
merged the units does not exist, so its cause was not traced. The netlist
of the DAC keeps every unit, and the offset samples simulate them all.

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

4.2 The gain ratio lands on 0.750, not on 0.74927
-------------------------------------------------

The design review expected 0.74927 from the charge balance, taking range A
to sample on 1025 units. The DAC netlist holds 1023 binary units and one
dummy per side, 1024 in all, so range A samples on 1024 units and range B
on 768, and the charge balance gives 0.75000. A deck that saved the dummy's
bottom plates confirmed that the dummies track the input in range A and
move to VREFN (P) and VREFP (N) in the trials, and the top-plate difference
at the first trial was 384.01 LSB steps for 0.9 V, against 384.0 from 1024
units and 384.375 from 1025.

The first cut also converted plus and minus 0.9 V, which is exactly 384
range A LSB, so both inputs sat on decision thresholds and the residues
added nothing. The bench now converts 0.91 V and -0.73 V, takes the LSB step
from the top-plate change at the edge that sets bit 7 of the same
conversion, and prints the ratio that the netlist's unit count gives beside
the measured one. At typical it printed 0.75001 (``signoff sim
signoff/sar_adc.toml gain --corner typical``, before the change of inputs).

4.3 A 16-code sine figure measured quantiser luck
-------------------------------------------------

The first cut fitted a sine to the 16 codes and counted the residue, which
for an ideal quantiser scatters from 60.8 dB to 65.1 dB with the record's
phase. The figure is now the fitted signal power over one LSB squared over
12 plus the mean square of each code against the ideal code of the same
input.

Comparing with the ideal codes of the input at the macro's pins gave
44.6 dB, because the 1 kohm sources and the top-plate switches delay the
sampled charge by about 2 ns, and an error of 2 LSB to 3 LSB near Nyquist is
no converter error. The input of each conversion is now the charge on its
plates when sw_top opens, a sine is fitted to those 16 values, and the ideal
codes are those of the fitted sine. That gave 54.1 dB with six codes one
step away from their ideal codes, all near a threshold and all away from
mid-scale.

Reading the top plates through the trials showed why. When the comparator
starts to evaluate, it kicks the top plates apart by 0.3 mV to 0.6 mV in a
direction that follows the code, and the last decision of a conversion
whose residue is smaller than that goes the other way. In this circuit the
effect is linear in the code, a gain of 1.00067 against the sampled charge,
and an isolated comparator with the same plates resolves 0.05 mV whatever
its previous decision. The converter's own gain and offset against the
sampled sine are now fitted to the codes before the ideal codes are formed,
as a gain or offset is no noise or distortion. The same record then gives
61.47 dB with every code on its ideal code.

4.4 Power-down entered with sw_top open
---------------------------------------

The first cut raised PD after a conversion had started tracking, so the
first entry step found sw_top already closed and the hazard of the entry
order was never simulated. The bench now makes two runs of a near-full-scale
conversion (code about 998): PD at 1.00 us puts the first entry step at
1.135 us, inside the trials with groups 9 and 8 of the P array on VREFP,
and PD at 1.48 us puts it where the conversion would report. At typical the
lowest top plate was 0.052 V and -0.150 V, and the rail sum 0.0163 uA
(``signoff sim signoff/sar_adc.toml powerdown --corner typical``).

4.5 Continuous codes
--------------------

A code plus the residue of its last trial over the LSB step rebuilds the
sampled input below one code. The DAC of code k compares the input with the
threshold below k, half an LSB under the code's centre, so the continuous
code is k - 0.5 plus the residue over the step. The gain bench had added the
residue to k itself, which the ratio does not see. A first dc_set run with
the continuous codes (``signoff sim signoff/sar_adc.toml dc_set --corner
typical``, commit 85df02f, extracted drawn cells) read every transistor
point within 0.01 LSB of its code centre in both ranges.

Code plus residue rebuilds the input whatever the search decided, so a
continuous code alone would hide a wrong decision as well as the
comparator's offset (section 1.5). The sine bench therefore holds each
residue to the one-LSB window that the record's median sets, which every
correct search ends in, and a code that a wrong decision moved keeps the
part of its error beyond that window. The offset rows keep the code less
511.5, because their figure must carry the comparator's offset, which the
residue cancels. A continuous offset of the converter would need the
comparator's threshold of the same mismatch sample, which one conversion
does not give, and the bench prints the continuous code as the offset of
the sampling and the array alone (``array_a_lsb``, ``array_b_lsb``).

5. Layout
=========

5.1 Drawn cells
---------------

The switches and the level shifter are drawn by the Magic scripts under
``layout/`` from the kit's hv device generators. The following failures
were met before every cell passed the kit's KLayout deck and LVS.

- Metal1 area on sw_cm_1: the contact pads on 0.4 um fingers were below the
  minimum area. Every strip now has a Metal1 pad, wider on narrow fingers.
- Metal2 spacing: the straps assumed that the generator centres the
  diffusion, but it centres the device with its gate contact, 0.095 um
  off. The scripts now measure the diffusion centre and place from it.
- Metal2 area at the ls_hv gate via stacks: each stack has a 0.3 x 0.5 um
  Metal2 pad.
- pSD spacing in ls_hv: the supply tie rows were moved to 1.0 um from the
  devices.
- Thick-oxide marker: a hierarchical GDS made Magic disagree between parent
  and child on the thick-oxide layer, and a flat one left 0.84 um bands
  under the 0.3 um latch nmos of ls_hv. The cells are written flat, with a
  small substrate tie under each narrow nmos, which widens the marker and
  ties the substrate locally.

5.2 Own rule measurement
------------------------

The project measures LU.b and the wide-metal spacing rules itself
(``scripts/rules.py``, ``make rules``). Two of its test cases pass the kit's
deck although they break the rule as written: two facing wide lines on
Metal1 to TopMetal2 closer than the wide-line space, because the deck
compares the metal with its own wide part and a wide line's edge hides its
neighbour, and an N+ strip whose far end is 20.1 um from the nearest tie,
because the deck asks only that the strip touch the tie grown by 20 um. The
script takes the wide edges from the outline itself and measures the
farthest point of N+ from a tie, so it is stricter than the deck on both.
Every drawn cell passes it.

6. Model, logic bench and flow
==============================

6.1 The model read inputs one update late at the clock edges
------------------------------------------------------------

The record bench first updated VINP and VINN on the same 2.5 ns grid as the
clock edges. Where the sampling edge ran before the input update of the same
time step, the model integrated the last step with the old input, and the
held inputs moved by up to 0.53 mV against a run with the edges and updates
apart. The updates now fall 1 ps ahead of the grid. With that, a 6.25 ns
update step and the exact solution of each step for an input linear over it
gave held inputs within 26 uV of a 1.25 ns step over a 1024-sample record,
so 6.25 ns is kept (Icarus runs of ``model/model_tb.sv`` at typical with
nominal parameters, run by hand).

6.2 Icarus took 186 s for one 4096-sample record
------------------------------------------------

The first cut integrated tracking with fixed RK4 steps of 0.5 ns, updated
the inputs through every clock cycle and summed every group at every event.
Icarus spends about a microsecond on each statement, so the record took
186 s. The tracking step is now one exact exponential step for each input
update, the inputs are only updated while the input switches are closed,
and the top-plate sums are kept up to date at each switch change, so a
record takes 13 s with tracking and about 3 s per 1024 samples with ideal
sampling (same runs as 6.1).

6.3 Code differences overstate mismatch
---------------------------------------

The mismatch term was first the rms code difference between records with
and without mismatch, which read 1.15 mV at three times the unit sigma. A
threshold that moves by a fraction of an LSB changes codes by a whole one,
so that measure grows with the square root of the error. The bench now
takes the error power that mismatch adds to what a sine fit leaves, and
reads 0.52 mV at typical (``signoff sim signoff/sar_adc.toml model --corner
typical``).

6.4 The DAC has 1024 units, not 1025
------------------------------------

The model first assumed 1025 units a side, as the plan's gain-ratio finding
does. cdac.spice holds 512 down to 1 and one dummy, 1024 in all, so range B
samples on 768 of 1024 and the netlist's gain ratio is 0.75. The model takes
the counts from the netlist.

6.5 The comparator pair fault does not reach the SNDR row
---------------------------------------------------------

A comparator input pair drawn with the tail device's line (1 um, one
finger, instead of 16 um in eight) raises the model's comparator noise from
0.24 to 0.68 mV at typical and from 0.31 to 0.84 mV at fast_hot, referred to
the input in range A. The model SNDR then falls from 59.0 to 57.2 dB at
typical and from 58.8 to 56.5 dB at fast_hot, still above 56 dB. A pair at
the kit's minimum size (0.15 by 0.13 um) read less, 0.52 mV at typical,
with the integration stretched from 0.36 ns to 1.17 ns (on the comparator
before section 2.12). A 16 times narrower VREFP device in sw_ref_16
stretches the DAC settling to 31 ns but leaves a residue of 0.19 mV at the
decision, half a clock after the update, and the SNDR does not move. The
comparator noise is therefore held to its entry of the noise budget,
0.60 mV in range A, by an own row (``comparator_noise_budget``), and the
planted fault ``comparator_pair_small`` fails that row. Each figure is from
``signoff sim signoff/sar_adc.toml model`` at the corner named, on a
patched copy.

6.6 KLU refuses .noise
----------------------

ngspice 45 stops a noise analysis under the header's ``klu`` option. The
comparator noise deck adds ``.option sparse`` after the header, and the
model bench fails unless its log shows the sparse solver and the estimate
lies within a factor of 2 of the hand value (4kT gamma gm with gamma 2/3).
The ratio was 1.11 to 1.13 at the three corners in the CI of commit
ab8022e.

6.7 The model follows the core's N array, not dac_n
---------------------------------------------------

sar_core takes only the P code and swaps the reference gates of the N
array, so the model does the same and ignores sar_ctrl's dac_n. In
power-down the N array therefore sits at VREFP, as in the transistor core.
The model also holds VCMB after the bias is turned off. The logic bench
checks the top plates during entry with positive inputs only, where the P
side is the one that falls.

6.8 pd went untimed in the flow
-------------------------------

A ``set_max_delay`` from ``pd`` with no input delay left the synchroniser's
first stage unconstrained, because OpenSTA gives such an input no arrival.
The constraint file gives ``pd`` an input delay of 0 and the bound ignores
clock latency. The output budget of 1 ns counts from the mean register
clock arrival, as the port budgets of the flow do. Counted from the CLK pin
the tree latency of about 0.58 ns at the slow corner would take the worst
setup slack of 0.32 ns below zero, so the 1 ns of the trial timing budget
holds for the registers and not for the pin.

6.9 The model tracked its dummy in range B
------------------------------------------

The first dc_set run that compared continuous codes read the model 0.67 LSB
below the transistors at code 0 of range B and 0.67 LSB above them at code
1023, and equal in range A (commit 85df02f, typical). The model took the
dummy for an upper group, because its index lies above the groups of bits 8
and 9, so in range B it sampled the input on 769 units instead of 768, a gain
of 1/768 too high. The dummy now follows the lower groups, the input in
range A and VCMB in range B, as in the core, and the same dc_set run then
read the two within 0.01 LSB at every point (commit 95e340e, typical). The
integer codes had agreed at every point.
