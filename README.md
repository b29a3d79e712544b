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

The following table gives the figures of the first cut. Every figure comes
from the schematic. "CI" is `make check` on a clean clone, whose whole run
took 22 minutes on eight cores (1331 s); "make long" is the run of the
benches that are too long for CI.

| Figure | Limit | Typical | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| SNDR, 16-sample sine at 7/16 of 1 MS/s, range A (dB) | at least 56 | 68.0 | | | CI, `sine` |
| Power at 1 MS/s (uW) | at most 250 | 104.1 | | | CI, `sine` |
| of which VDDA, VDDH, VREFP, VCM (uW) | | 24.6, 42.7, 9.6, 0.0 | | | CI, `sine` |
| of which VDDD, synthesised sar_ctrl (uW) | | 27.3 | | | CI, `sine` |
| DC-set error, both ranges (LSB) | at most 2 | 0 | 0 | 0 | CI, `dc_set` |
| Lowest top plate in the DC set (V) | at least -0.3 | -0.067 | -0.102 | -0.045 | CI, `dc_set` |
| VCM buffer phase margin, lightest and heaviest DAC load (deg) | at least 60 | 85.2, 95.5 | 85.7, 94.5 | 84.4, 96.1 | CI, `vcm` |
| VCMB within 5 mV after power-down release (us) | at most 0.5 | 0.36 | 1.00 (missed) | 0.17 | CI, `vcm` |
| Driver delay, non-overlap included (ns) | at most 6 | 3.23 | 3.88 | 2.91 | CI, `switch_drive` |
| Non-overlap at the switch gates (ns) | at least 1 | 2.11 | 2.41 | 1.98 | CI, `switch_drive` |
| Comparator decision at 0.25 LSB (ns) | at most 15 | 0.82 | 1.39 | 0.64 | CI, `comparator` |
| CPU per simulated us, DC set (s) | 40 (budget) | 147 | 161 | 146 | CI, `dc_set` |
| CPU per simulated us, sine record (s) | 40 (budget) | 153 | | | CI, `sine` |
| Gain ratio, range B to range A | 0.74625 to 0.75375 | 0.750008 | 0.750013 | 0.750046 | make long, `gain` |
| Offset, range A and B, mean plus and minus 3 sigma, 19 of 20 samples (LSB) | within 10 | -4.38 to 3.49 | | | make long, `offset` (one sample failed) |
| Wake-up to a valid code (us) | at most 2 | 1.57 | 1.57 | 1.57 | make long, `wakeup` |
| Power-down current (uA) | at most 1 | 0.043 | 0.037 | 0.501 | make long, `powerdown` |

Open items, unmet figures and the parts not built yet (the drawn switches,
the real-number model, the logic flow and the datasheet) are listed with
their reasons in `signoff/pending`, which CI prints. The make long figures
are described in "sar_adc long converter runs". The design review and the design notes are in `doc/`.

## 3. Use

    make            # one typical conversion run: the DC set at typical
    make check      # tcltests, signoff run on every configuration in signoff/, own rule script
    make layout     # the drawn cells, GDS in build/layout
    make rules      # LU.b and wide-metal spacing measured on every drawn cell

`make CORNER=slow_cold` runs the DC set at another corner. The runs outside
CI are `make crossings`, `make overrange` and `make supply_order`. Their
results are recorded in "sar_adc runs outside CI".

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

SAFE_INPUT_TABLE

## 5. Tools

The build needs Icarus Verilog 13, Yosys, ngspice 45 with the kit's OSDI
models, Magic, tclsh, make, a Python with the klayout module in `PYTHON_EXE`,
and the IHP SG13G2 PDK under `PDK_ROOT`. Sign-off
needs the `signoff` command on `PATH`. Only a run of `signoff` whose last line
is `SIGNOFF PASS` is signed off. While items stand in `signoff/pending` the
run ends with `SIGNOFF OPEN`.
