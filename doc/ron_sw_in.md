# Input switch on-resistance

## 1. sw_in_16 against input voltage

The input switch is a transmission gate of hv devices with its pmos well on VDDH. Its gates are driven to VDDH and 0 V by ls_hv. The nmos sets the resistance over most of the range, and the pmos starts to help only above about 1.3 V because of its back bias, so the resistance rises towards the top of the input range and is highest at slow_cold.

The switch has since been widened 1.625 times for the crossing at 85 C with VDDH at 3.0 V (design notes, section 2.10), so the table below is a record of the first sizes. The present curves at the three corners are those of the datasheet, section 4.5, from the extracted cell.

The following table gives the on-resistance of one sw_in_16 (256 unit capacitors) at a 1 mV drop. The values are from the schematic, simulated with `signoff sim signoff/sar_adc.toml sw_in_ron --corner CORNER` (bench benches/sw_in_ron.sp) at each of the three corners. The sw_in_1 cell of that run, with 0.6 um of nmos, lay within 6 % of these values at every point scaled by 1/16. The table is that of the schematic before the cells were drawn and before sw_in_1 was widened to 0.7 um; the extracted figures at 1.6 V are the rows of the drawn configuration, given in the README.

| Input (V) | typical (ohm) | slow_cold (ohm) | fast_hot (ohm) |
|---|---|---|---|
| 0.0 | 154 | 133 | 166 |
| 0.1 | 158 | 137 | 169 |
| 0.2 | 162 | 141 | 173 |
| 0.3 | 166 | 145 | 178 |
| 0.4 | 171 | 150 | 182 |
| 0.5 | 177 | 156 | 187 |
| 0.6 | 183 | 162 | 193 |
| 0.7 | 190 | 170 | 199 |
| 0.8 | 198 | 179 | 206 |
| 0.9 | 208 | 190 | 214 |
| 1.0 | 218 | 204 | 223 |
| 1.1 | 231 | 221 | 233 |
| 1.2 | 246 | 242 | 243 |
| 1.3 | 260 | 269 | 251 |
| 1.4 | 274 | 298 | 258 |
| 1.5 | 288 | 335 | 266 |
| 1.6 | 306 | 386 | 274 |

![sw_in_16 on-resistance against input at the three corners](ron_sw_in.png)

## 2. Effect on tracking

The mean resistance only delays the tracked input, and the 1 kohm source dominates the tracking time constant of the full array. What distorts is the spread of the resistance with the input. For a full-scale sine at 500 kHz (0 V to 1.6 V on one side), the lag through Ron into the 256 unit capacitors of one cell, less its mean and fundamental, peaks at the values in the following table.

| Corner | Ron spread (ohm) | Lag distortion, one side (LSB) |
|---|---|---|
| typical | 152 | 0.043 |
| slow_cold | 253 | 0.076 |
| fast_hot | 109 | 0.028 |

Each value is below 0.1 LSB, so the transmission gate is kept as drawn. The differential input cancels the part of the resistance curve that is odd about 0.8 V, which leaves 0.021 LSB at slow_cold. The table and plot are made from the run logs by scripts/ron_plot.py.
