# sar_adc

`sar_adc` is a 10-bit, 1 MS/s differential SAR ADC hard macro in IHP SG13G2 for
the diagnostic monitor of an optical-link transceiver. It samples 3.3 V-domain
sense signals on the bottom plates of a cap_cmim DAC through sg13_hv switches,
and gives two input ranges by input sampling scaling: range A (plus or minus
1.2 V differential) samples on the whole array, range B (plus or minus 1.6 V)
on the upper three quarters with the rest held at VCM. Every block is
hand-written SPICE on the kit's devices. The sampling and range-select
switches and the level shifter are drawn by Magic scripts and simulated as
their capacitance-only extraction. The rest is simulated as a schematic with
estimated wire loads.

## 1. Block diagram

```
            1 kOhm                     top_p
 VINP ──────/\/\── sw_in ──┬─ cdac_p ───┬──── sw_top ─── VCMB ◄── vcm_buffer ◄── VCM
                           │            │       │
           VREFP, VREFN ── sw_ref       │     short                 comparator ──► cmp
           VCMB ────────── sw_cm        │       │                   (StrongARM,   │
                                        │       │                    SR latch)    │
 VINN ──── (mirror of the P side) ── cdac_n ───┴──── top_n ──────────┘            ▼
                                                                               sar_ctrl ◄── CLK RST_N PD RANGE
   reference gates ◄── ls_hv (to VDDH) ◄── bbm (one per group) ◄── codes ─┤        │
   tracking gates  ◄── phase_drive (ls_hv and VDDH buffers) ◄── phases ───┘        ▼
                           ▲                                                 DATA[9:0] DRDY
                      supply_guard ──── driver supply
```

The P array follows the SAR code and the N array its complement. One bbm and
one pair of ls_hv serve a capacitor group of both arrays, with the N array's
reference gates swapped. The input and VCMB switches of every group share
the phase lines of phase_drive, which makes them and the reference enable
non-overlapping. The converter deck holds 866 MOS devices, boundary cells
included.

## 2. Results

The following table gives the main figures of the whole of `.ci/run` on a
clean clone of commit e915c0d, which exited 0 after 1673 s and 12514 CPU s
on eight cores. It ended SIGNOFF PASS on `signoff/sar_adc_drawn.toml` and
SIGNOFF OPEN on `signoff/sar_adc.toml`, whose only failing row, `hv_stress`,
stands in `signoff/pending`. The datasheet
([doc/datasheet.rst](doc/datasheet.rst), section 4) has every row at every
corner, the model's noise terms beside their budget, the logic and flow
figures and the plots. Transistor figures come from the schematic with
estimated wire loads and the drawn switches and level shifter as their
capacitance-only extraction, with each supply and VSS through the
package's resistance. Model figures come from the real-number model with
its parameters from block simulations at the same corner.

| Figure | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| SNDR, 16-sample sine at 7/16 of 1 MS/s, range A, continuous codes (dB) | at least 56 | 61.45 | | | transistors |
| SNDR near Nyquist, 4096 samples, range A and range B (dB) | at least 56 | 58.95, 58.95 | 59.16, 59.14 | 58.91, 58.81 | model |
| Power at 1 MS/s (uW) | at most 250 | 112.5 | | | transistors |
| DC-set error, both ranges (LSB) | at most 2 | 0 | 0 | 0 | transistors |
| Model against transistors on the DC set, continuous codes (LSB) | at most 1 | 0.02 | 0.01 | 0.10 | both |
| Gain ratio, range B to range A | 0.74625 to 0.75375 | 0.750003 | 0.750001 | 0.750013 | transistors |
| Offset, both ranges, mean minus and plus 3 sigma (LSB) | within 10 | -4.44 to 4.74 | | | transistors |
| Wake-up to a code within 1 LSB of the settled one (us) | at most 2 | 1.598 | 1.598 | 1.598 | transistors |
| Power-down current (uA) | at most 1 | 0.0222 | 0.0097 | 0.0886 | transistors |
| VCM buffer phase margin (deg) | at least 60 | 72.7 | 75.0 | 70.5 | transistors |
| Comparator threshold after eight equal against eight opposite decisions (mV) | at most 0.23 | 0.058 | 0.038 | 0.114 | transistors |
| Largest voltage across an sg13_hv device, above VDDH (V) | at most 0.1 | 0.185 | 0.210 | 0.218 | extracted cells |

The 16-sample SNDR and the model agreement changed meaning in this
revision: both now compare continuous codes, code plus residue over the
LSB step. On the same circuits at typical the SNDR read 60.93 dB against
61.47 dB from integer codes, and the agreement 0.01 LSB against 0
(datasheet, section 4.2). The offset rows keep the code less 511.5, which
carries the comparator's offset. The power rose from 98.5 uW (the CI run
of commit ab8022e) to 112.5 uW, 14 uW of it on VDDH, since ls_hv and the
VDDH inverters of phase_drive took the rated gate lengths. The converter
runs now integrate with gear at reltol 1e-3 where they used the
trapezoidal rule at 1e-3, which had read 255 for the centre of code 256 at
fast_hot, a decision of the integration rule and not of the circuit
(design notes, sections 1.16 and 1.17); the DC set now reads every code
right at every corner.

The whole-converter deck as simulated holds 866 MOS devices, with the
drawn cells' parallel fingers merged, and the decoupling block adds four
sg13_hv capacitors: 870 PSP instances in ngspice's expanded listing of the
gain deck of the CI run above. In the runs without mismatch each group of the DAC's
unit capacitors is simulated as one kit instance of m units, which is the
same circuit; the offset samples simulate every unit (design notes, section
3.5). Each converter bench prints its CPU per simulated microsecond, which
the following table gives for the same run, where more runs than cores
were started at once. A run that stopped with "timestep too small" at the
comparator's decision was rerun with gear at reltol 5e-4, whose time is
counted in the rate.

| Bench | Simulated per corner (us) | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| `sine`, four runs and the synthesised-logic run | 18.8 | 72.3, logic run 484 s | | |
| `dc_set` | 12.1 | 71.0 | 94.6 (one rerun) | 70.6 |
| `gain` | 4.68 | 71.6 | 73.6 | 71.7 |
| `wakeup` | 4.25 | 59.3 | 60.9 | 58.9 |
| `powerdown` | 6.1 | 30.1 | 44.2 (one rerun) | 29.8 |
| `offset`, 20 samples | 2.68 | 64.3 to 78.7, no rerun | | |

The converter runs took 10925 CPU s and CI as a whole 12514 CPU s and 28
minutes, against its aim of 11000 CPU s and 30 minutes, where the run
before had taken 16899 CPU s and 40 minutes. The lumped DAC, gear from the
start in place of the trapezoidal rule and its reruns, a cheaper rerun and
the gain bench in one run a corner made that difference (design notes,
sections 1.17, 3.4 and 3.5). CI is still 14 % over its CPU aim, and a
later run of the same circuits took 13863 CPU s and 31 minutes, 10 to 14 %
more in every converter bench on the same machine; eight runs
at once take about 1.4 times the CPU of one alone on this machine, and the
package inductance stays out of CI (design notes, sections 1.12 and 1.15).

The drawn cells pass the kit's DRC and LVS in `signoff/sar_adc_drawn.toml`,
with one row on each cell alone at every corner. The project's own measurement of LU.b and the wide-metal spacing
rules passes on every drawn cell. The row `hv_stress` stands open in
`signoff/pending` after three recorded attempts, the switch delay at the
crossing of ss devices and 85 C is open there too, and the stretch rows are
missed (datasheet, section 6.2). The design review, the design notes and
the runs outside CI are in `doc/`.

![drawn cells](doc/drawn_cells.png)

## 3. Use

    make            # one typical conversion run: the DC set at typical
    make check      # tcltests, signoff run on every configuration in signoff/, own rule script
    make layout     # the drawn cells, GDS in build/layout
    make merged     # their extraction with parallel fingers merged, which the benches simulate
    make rules      # LU.b and wide-metal spacing measured on every drawn cell
    make flow       # the stock OpenROAD flow of sar_ctrl, outputs in build/flow
    make plots      # the model and vcm benches at every corner, and the plots in doc/

`make CORNER=slow_cold` runs the DC set at another corner. The runs outside
CI are `make crossings`, `make -j5 overrange`, `make overrange_levels`,
`make -j2 supply_order`, `make -j3 package` and `make plots`, where `-j`
runs the corners side by side. Their results are recorded in "sar_adc runs
outside CI". Every bench, deck and bench command is in `benches/`, and
`scripts/` holds the measurement library and the generators.

## 4. Integration

The pins, the conversion, power-down and wake-up timing, the rules for the
host and the safe input are in the datasheet, sections 2, 3 and 5. The
input converts from 0.2 V to 1.4 V per side in range A and from 0 V to
1.6 V in range B, and is safe from 0 V to 1.75 V and 2.1 V. There is no
overrange detector, so an input above 1.6 V returns a code that reads low.
Each supply and VSS is assumed to reach the macro through at most 2.5 nH
and 0.65 Ohm, and the macro carries 176 pF of its own decoupling.

## 5. Tools

The build needs Icarus Verilog 13, Yosys, ngspice 45 with the kit's OSDI
models, Magic, OpenROAD with OpenSTA and OpenROAD-flow-scripts under
`FLOW_HOME`, tclsh, make, a Python with the klayout module in `PYTHON_EXE`,
and the IHP SG13G2 PDK under `PDK_ROOT`. `make plots` also needs Python 3
with NumPy and Matplotlib. Sign-off needs the `signoff` command on `PATH`.
Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed off.
While items stand in `signoff/pending` the run ends with `SIGNOFF OPEN`.
