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

The following table gives the figures of the CI run of commit CIREF, the
whole of `.ci/run` on a clean clone, which took WALL minutes on eight cores.
Every figure comes from the transistors: the schematic with estimated wire
loads, and the drawn switches and level shifter as their capacitance-only
extraction. The offset rows take 20 fixed-seed mismatch samples at typical.

| Figure | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
ROWS

The whole-converter deck holds 863 MOS devices. Each converter bench prints
its CPU per simulated microsecond, which the following table gives for the
same run. The runs share the cores with up to four times as many others,
which costs about a quarter of the rate.

| Bench | Simulated per corner (us) | typical | slow_cold | fast_hot |
|---|---|---|---|---|
CPUROWS

The drawn cells pass the kit's DRC and LVS in `signoff/sar_adc_drawn.toml`,
which ends SIGNOFF PASS, with one row on each cell alone at every corner.
The project's own measurement of LU.b and the wide-metal spacing rules
passes on every drawn cell. `signoff run signoff/sar_adc.toml` ends SIGNOFF
OPEN: the real-number model, the logic bench and flow, the datasheet and
their faults are not built yet, and stand in `signoff/pending` with the
open items `hv_ratings` and `crossing_sw_in_ron`. The design review, the
design notes and the runs outside CI are in `doc/`.

![drawn cells](doc/drawn_cells.png)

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
