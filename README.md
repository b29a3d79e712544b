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
non-overlapping. The converter deck holds 863 MOS devices, boundary cells
included.

## 2. Results

The following table gives the figures of the whole of `.ci/run` on a clean
clone of commit aa18c5f, which took 27 minutes (1620 s) on eight cores with
nothing else running. Every figure comes from the transistors: the
schematic with estimated wire loads, and the drawn switches and level
shifter as their capacitance-only extraction with parallel fingers merged.
The offset rows take 20 fixed-seed mismatch samples at typical. The
power-down current is the sum of the magnitudes of the rail currents.

| Figure | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| SNDR, 16-sample sine at 7/16 of 1 MS/s, range A (dB) | at least 56 | 61.47 | | | `sine` |
| Power at 1 MS/s (uW) | at most 250 | 96.8 | | | `sine` |
| of which VDDA, VDDH, VREFP, VDDD (uW) | | 21.4, 36.4, 9.6, 29.5 | | | `sine` |
| DC-set error, both ranges (LSB) | at most 2 | 0 | 0 | 0 | `dc_set` |
| Lowest top plate in the DC set (V) | at least -0.3 | -0.078 | -0.120 | -0.054 | `dc_set` |
| Gain ratio, range B to range A (0.750000 from the netlist) | 0.74625 to 0.75375 | 0.750007 | 0.750012 | 0.750012 | `gain` |
| Offset, range A and range B, mean minus and plus 3 sigma (LSB) | within 10 | -3.45 to 3.85 | | | `offset` |
| Wake-up to a code within 1 LSB of the settled one (us) | at most 2 | 1.598 | 1.598 | 1.598 | `wakeup` |
| VCMB at the first sample against the third (mV) | within 5 | -0.037 | -0.355 | 0.069 | `wakeup` |
| Power-down current, analog, reference and VDDH rails (uA) | at most 1 | 0.0214 | 0.0089 | 0.0918 | `powerdown` |
| Lowest top plate in the power-down entry (V) | at least -0.3 | -0.149 | -0.207 | -0.103 | `powerdown` |
| VCM buffer phase margin, worst of two loads (deg) | at least 60 | 72.7 | 75.0 | 70.5 | `vcm` |
| VCMB within 5 mV after power-down release (us) | at most 0.5 | 0.170 | 0.280 | 0.109 | `vcm` |
| Driver delay, non-overlap included (ns) | at most 6 | 3.54 | 4.60 | 3.01 | `switch_drive` |
| Non-overlap at the switch gates (ns) | at least 1 | 1.87 | 2.45 | 1.51 | `switch_drive` |
| Comparator decision at 0.25 LSB (ns) | at most 15 | 0.82 | 1.39 | 0.64 | `comparator` |
| ls_hv hold without driver supply, switches off without VDDA | met | met | met | met | `supply_guard` |
| Outputs unknown after reset (Icarus) | 0 | 0 | | | `reset` |

The whole-converter deck as simulated holds 862 MOS devices, with the
drawn cells' parallel fingers merged (993 without). Each converter bench
prints its CPU per simulated microsecond, which the following table gives
for the same run, where more runs than cores were started at once. The
rates meet the budget of 80 s but not the goal of 40 s.

| Bench | Simulated per corner (us) | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| `sine`, four runs and the synthesised-logic run | 18.8 | 73.2, logic run 613 s | | |
| `dc_set` | 12.1 | 71.1 | 74.0 | 71.5 |
| `gain` | 5.4 | 68.2 | 71.1 | 67.6 |
| `wakeup` | 4.25 | 54.8 | 62.9 | 56.2 |
| `powerdown` | 6.1 | 26.9 | 30.2 | 27.5 |
| `offset`, 20 samples | 2.68 | 52.7 to 69.0, 1 rerun at 213.3 | | |

The drawn cells pass the kit's DRC and LVS in `signoff/sar_adc_drawn.toml`,
which ends SIGNOFF PASS, with one row on each cell alone at every corner.
The project's own measurement of LU.b and the wide-metal spacing rules
passes on every drawn cell. `signoff run signoff/sar_adc.toml` ends SIGNOFF
OPEN: the real-number model, the logic bench and flow, the datasheet and
their faults are not built yet, and stand in `signoff/pending` with the
open items `hv_ratings`, `crossing_sw_in_ron` and `overrange_margin`. The
design review, the design notes and the runs outside CI are in `doc/`.

![drawn cells](doc/drawn_cells.png)

## 3. Use

    make            # one typical conversion run: the DC set at typical
    make check      # tcltests, signoff run on every configuration in signoff/, own rule script
    make layout     # the drawn cells, GDS in build/layout
    make merged     # their extraction with parallel fingers merged, which the benches simulate
    make rules      # LU.b and wide-metal spacing measured on every drawn cell

`make CORNER=slow_cold` runs the DC set at another corner. The runs outside
CI are `make crossings`, `make -j5 overrange` and `make -j2 supply_order`,
where `-j` runs the corners side by side. Their results are recorded in
"sar_adc runs outside CI".

## 4. Integration

The macro's ports follow. Digital inputs and outputs are 1.2 V levels.

| Port | Dir | Description |
|---|---|---|
| VINP, VINN | in | differential input from a 1 kOhm source per side, converted from 0.2 V to 1.4 V (range A) or 0 V to 1.6 V (range B) |
| VREFP, VREFN | in | 1.2 V and 0 V references |
| VCM | in | 0.8 V common-mode reference, high impedance |
| VDDA, VDDD | supply | one 1.2 V rail (1.08 V to 1.32 V) on two pins, within 50 mV of each other |
| VDDH | supply | switch domain, 3.0 V to 3.6 V |
| VSS | supply | one ground for every domain |
| CLK | in | 16 MHz conversion clock, 16 cycles a conversion, duty cycle 45 % to 55 % |
| RST_N | in | asynchronous reset, active low |
| PD | in | power-down, active high, synchronised inside |
| RANGE | in | 0 selects range A, 1 selects range B |
| DATA[9:0] | out | offset-binary result, held until the next DRDY |
| DRDY | out | high for one CLK cycle when DATA is new |

The following rules hold for the host until the datasheet exists.

| Rule | Reason |
|---|---|
| CLK keeps running for 9 rising edges after PD rises, and runs again before PD falls | sar_ctrl synchronises PD and clocks the power-down entry, which ends with the driver supply off after the 8th edge (a 9th covers PD inside the setup window of the first) |
| RANGE is set at least one CLK cycle before the conversion that uses it | RANGE is taken at the first edge of each conversion and during wake-up |
| VINP and VINN stay within the safe input of the table below | beyond it a top plate pushes the comparator's thin-oxide input past 1.6 V, and past about 0.5 V beyond full scale the code folds back into the range (there is no overrange detector) |
| No input exceeds 0.3 V while VDDH is off | the input sources are on the VDDH domain |
| VDDA and VDDD come from one rail | the power-down current assumes no half-on gates between the two |

The safe input follows. It is the overload limit that `make overrange`
bisected at fast_hot, the corner where the pin limits stress the
comparator most, with the other input at 0.8 V: up to it no device of the
comparator or vcm_buffer sees more than 1.6 V and the next conversion is
right ("sar_adc runs outside CI", section 3).

| Input | Range A | Range B |
|---|---|---|
| Converted | 0.2 V to 1.4 V per side | 0 V to 1.6 V per side |
| Safe | 0 V to 1.66 V per side | 0 V to 1.97 V per side |
| Beyond the safe input | the comparator's thin oxide is overstressed, and from about 1.85 V the code folds back into the range | as range A, from about 2.1 V |

## 5. Tools

The build needs Icarus Verilog 13, Yosys, ngspice 45 with the kit's OSDI
models, Magic, tclsh, make, a Python with the klayout module in `PYTHON_EXE`,
and the IHP SG13G2 PDK under `PDK_ROOT`. Sign-off
needs the `signoff` command on `PATH`. Only a run of `signoff` whose last line
is `SIGNOFF PASS` is signed off. While items stand in `signoff/pending` the
run ends with `SIGNOFF OPEN`.
