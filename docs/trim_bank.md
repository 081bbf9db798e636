# Trim bank

Each of the four resistors of the integrators (Rin1, Rdac1, R2 and Rdac2, on both sides) is a fixed part in series with five segments of 16, 8, 4, 2 and 1 LSB, one res_xhigh_po device each. An nfet_01v8_lvt across every segment shorts it when its bit is high, with its gate driven to VGT. The segments sit at the virtual-ground end with the 1 LSB segment nearest it. Each resistor has its own 5-bit code, and the calibration finds it with a binary search, so the 32 codes must fall in a monotone order. The bank must reach 1/p of the nominal resistance for every p, the product of the resistance and capacitance factors against nominal, from about 0.63 to 1.60.

design/banks.tcl holds the banks' table and tcl/bank.tcl draws them. design/schematics.tcl writes the block schematics in netlist/ from the same table, never from the layout.

| bank | resistor | value (kOhm) | width (um) | switch W/L (um) | fixed part (kOhm) | LSB (kOhm) | devices | area in its ring (um2) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| trim_in1 | Rin1 | 330 | 0.69 | 4 / 0.15 | 211.2 | 9.58 | 6 | 596 |
| trim_dac1 | Rdac1 | 330 | 0.69 | 12 / 0.15 | 212.0 | 9.58 | 6 | 662 |
| trim_2 | R2 | 1250 | 0.35 | 2 / 0.15 | 800.8 | 36.4 | 6 | 764 |
| trim_dac2 | Rdac2 | 1993 | 0.35 | 8 / 0.15 | 1283.9 | 57.6 | 6 | 1214 |

| pin | use |
| --- | --- |
| FAR | the far end (input, DAC driver or OTA1 output) |
| VG | the virtual-ground end |
| B0 to B4 | switch gates, bit b shorts the 2^b LSB segment, at VGT when high |
| VSS | the ring, the resistors' and the switches' body |

The fixed part is the nominal value times (1 + e)/p_max less the five closed switches, so that code 31 lands on the table's lowest value. Every segment is drawn one switch resistance longer than its weight, so that each step is its LSB weight. The switch resistance is taken at tt, 27 C with 1.35 V of gate drive, 216.7 Ohm at W 4 um.

## Layout

The devices stand in three columns on a level foot. The fixed part fills the first column with FAR on its top head, the 16 LSB segment the second, and the 8, 4, 2 and 1 LSB segments are stacked head to head in the third, with VG on the 1 LSB segment's lower head. Every node between two parts drops on its own metal2 line to a row of five series switches on one diffusion below the columns, whose six contacts are the nodes in chain order at a pitch of 0.6 um. The gates come out below the row as B4 to B0 on metal1. The whole block sits in a ptap ring. Each device is a cell of its own (NAME_f, NAME_s16 and so on), drawn from the same shapes as cells/res_unit.mag at the part's width and length.

Magic's DRC, the kit's KLayout deck, LVS against netlist/ and extraction pass on all four (`signoff run signoff/trim.toml`, 65fd09c onwards). The areas in the table are signoff's, from `make check` at ab40fa9 and again at 2dd5ba0. The four banks of one side take 3236 um2, and both sides 6472 um2. The plan gave 2500 um2 to the first integrator's resistors, resonator and leak resistors together, against 2516 um2 here for the two first-integrator banks of both sides alone, and the second integrator's two banks of both sides take 3956 um2 of its 5000 um2 with C2. Most of the excess is packing. The poly of trim_dac2 is 146 um2 in a block of 1214 um2, because the fixed part sets the height of all three columns and the ring adds 2 um to a block 4 um wide. Inside the modulator the banks share one ring, which takes back about a third of each block.

## Spreads

`make spreads` runs design/spreads_gen.tcl, which drives ngspice over tt, ss and ff with res and cap low, nominal and high, at -40, 27 and 85 C, and writes design/spreads.tcl. Each extreme carries 3 sigma of the kit's mismatch for a resistor and capacitor of the design values. ngspice 45 leaves the res_xhigh_po body flat over temperature (tests/misses.md), so the generator scales the simulated body by the model card's own tc1 and tc2 at each corner's sheet resistance, and stops if a run shows the body moving with temperature already. It ends with the drawn banks' mismatch study below. At 0a07fb5 (2026-12-25) it ran in 19 s of wall time, wrote design/spreads.tcl unchanged and printed the table below.

| time constant | p_min | where | p_max | where | plain series bank, worst |
| --- | --- | --- | --- | --- | --- |
| Rin1 C1, Rdac1 C1 | 0.6338 | res low, cap low, 85 C | 1.5885 | res high, cap high, -40 C | 2.21 % |
| R2 C2 | 0.6327 | res low, cap low, 85 C | 1.5911 | res high, cap high, -40 C | 2.22 % |
| Rdac2 C2 | 0.6351 | res low, cap low, 85 C | 1.5853 | res high, cap high, -40 C | 2.19 % |

The transistor corner does not move either factor. The kit adds sw_polycd, a length in metres, to a width in um in the resistor's effective width, so its process shift of the poly is lost, and we take the kit as written. Without the 3 sigma of the resistor's own mismatch the range is about 0.644 to 1.564. The spreads take the resistor's area from units of 0.69 um by 20 um for Rin1 and Rdac1 and 0.35 um by 8.5 um for R2 and Rdac2, and leave the segments out, so the drawn banks' own area is not yet fed back.

## Arrangement

A bank that steps by an even ratio over the range would leave 1.5 % at worst, because 31 steps of 3.0 % span the 2.54 ratio of 1.60 to 0.63. A bank whose segments add in series cannot do that. Its steps are all the same in ohms, so its ratio steps are largest at the low-resistance end, and no choice of segment weights helps, because every code transition of one kind recurs across the whole range. Only shunts, whose effect depends on other bits, can shape the steps.

We held four arrangements to the same p range with a global optimiser (`python3 -m mocra.arrangement`, differential evolution with seed 1, the worst error taken on 4001 values of p):

| arrangement | devices | switches | worst error | largest step | resistance in all elements |
| --- | --- | --- | --- | --- | --- |
| series: fixed part and five segments of 1 to 16 LSB, each shorted by its switch | 6 | 5 | 2.247 % | 4.61 % | 1.55 R |
| shunted: a chain of three segments and two shunts across it that bits 3 and 4 switch in | 7 | 5 | 2.165 % | 4.45 % | 7.82 R |
| conductance: a series top segment and four switched binary conductances | 7 | 5 | 2.204 % | 4.53 % | 45.93 R |
| nested: two series segments and shunts that bits 2, 3 and 4 switch in at three nested levels | 9 | 5 | 2.150 % | 4.43 % | 16.30 R |

The shunts do not come near 1.5 % for a reason that holds for any arrangement of series parts and switched shunts. A shunt s across an inner chain x, with a series part m outside it, scales the inner steps by t squared, where t = s/(x + s), while the resistance falls only to (x t + m)/(x + m), which is at least t. The shunted range therefore always has relative steps at most t times those of the unshunted range, where an even bank needs them equal, and a series chain errs the other way by the same ratio. Mixing the two levels zigzags between the errors, and the optimiser's best, 2.15 %, is what that buys for five to thirty times the resistor area. We therefore take the plain series bank. Its least worst error has a closed form: with e the worst error, the fixed part is (1 + e)/p_max, the LSB is 2e/(1 - e) times the fixed part, and the fixed part plus 31 LSB is (1 - e)/p_min. Over 0.63 to 1.60 that gives e = 2.25 %.

## Segment mismatch

Each device carries the kit's mismatch, 4.64 % um over the square root of its drawn area, and the segments' errors make the steps uneven. `python3 -m mocra.unit_mismatch --banks` draws 4000 banks with seed 1 for each drawn bank of the table, with its parts' values and sizes and the closed switches, held to p from 0.644 to 1.564, the range without the resistor's own mismatch, so that it counts once (run at 2d56a85, and by `make spreads` at 0a07fb5 with the same figures):

| bank | width (um) | devices | LSB sigma | poly area (um2) | matched | median | 99th percentile | worst |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| trim_in1 | 0.69 | 6 | 3.16 % | 111 | 2.19 % | 2.23 % | 2.42 % | 3.31 % |
| trim_dac1 | 0.69 | 6 | 3.19 % | 111 | 2.20 % | 2.23 % | 2.42 % | 3.31 % |
| trim_2 | 0.35 | 6 | 3.49 % | 92 | 2.22 % | 2.25 % | 2.47 % | 3.43 % |
| trim_dac2 | 0.35 | 6 | 2.79 % | 146 | 2.18 % | 2.21 % | 2.37 % | 3.17 % |

The widths were chosen with `python3 -m mocra.unit_mismatch --device`, which sizes a generic bank for 0.63 to 1.60 at each width:

| resistor | width (um) | LSB device length (um) | LSB sigma | poly area (um2) | median | 99th percentile | worst |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Rin1, Rdac1 | 0.35 | 1.32 | 6.83 % | 24 | 2.39 % | 3.35 % | 5.72 % |
| Rin1, Rdac1 | 0.69 | 3.08 | 3.18 % | 112 | 2.27 % | 2.45 % | 2.64 % |
| Rin1, Rdac1 | 1.0 | 4.58 | 2.17 % | 242 | 2.25 % | 2.36 % | 2.44 % |
| Rin1, Rdac1 | 1.41 | 6.58 | 1.52 % | 489 | 2.25 % | 2.32 % | 2.37 % |
| R2 | 0.35 | 4.99 | 3.51 % | 92 | 2.28 % | 2.49 % | 2.91 % |
| R2 | 0.69 | 11.66 | 1.64 % | 424 | 2.25 % | 2.33 % | 2.37 % |
| Rdac2 | 0.35 | 7.94 | 2.78 % | 147 | 2.26 % | 2.41 % | 2.52 % |
| Rdac2 | 0.69 | 18.57 | 1.30 % | 675 | 2.24 % | 2.31 % | 2.34 % |

The 99th percentile is the figure that the rc rows' 40 samples at each of three corners will meet. The worst of 4000 rests on a single draw, and it moves with how the draws fall on the parts. The generic 0.69 um bank and the drawn trim_in1 use the same seed and the same sigmas, and their worst differ, 2.64 % against 3.31 %, while their 99th percentiles agree within 0.03 %. We took the narrowest drawn width of the kit at which the 99th percentile stays within 2.5 %, the 3 % window less the search's and the switches' shares. That is 0.69 um for Rin1 and Rdac1, whose wider unit is res_unit_wide, and 0.35 um, the width of res_unit, for R2 and Rdac2, which keeps the banks inside the plan's area. Going to 1.41 um for the first integrator and 0.69 um for the second would lower the 99th percentile by about 0.1 % for about four times the poly.

## Switches

Every closed switch carries the bank's current, and under the DAC pulse the nodes above open segments ride up, so its gate drive falls. The bench drives every closed gate at VDD + 0.35 V, 0.1 V under the plan's VDD + 0.45 V as an allowance for the pump's regulation and ripple, until the trim_gate bench measures them. The switches are sized for the pulse bound there at ss, -40 C. Rdac1's switches at W 4 um gave 0.45 % of pulse excess and 2.2 kOhm closed, and W 12 um brings them to 0.12 % and 0.57 kOhm. Rdac2's went from 5.6 kOhm at W 2 um to 0.85 kOhm at W 8 um, and R2's from 2.1 kOhm at W 1 um to 0.94 kOhm at W 2 um.

## Bank bench

The bench named bank (mocra/bank_bench.py, a command bench of signoff/trim.toml) runs each bank's extracted netlist at all 32 codes with VG held at VCM (VDD/4). It solves three operating points a code, with the far end 10 mV above VCM for the AC reading, and at VDD and at VSS for the pulse drive. The resistance is read from the current and the voltages across the parts. Each closed switch's resistance is its segment's pair resistance with the open segment taken out in parallel. pulse_excess_pct is the largest over all codes and both drives of the sum over closed switches of pulse resistance less AC resistance, against the bank's resistance at that code. At tt, 27 C the bench also holds each bank's code 0 against the sum of its six extracted devices by the kit's model card, and stops beyond 0.5 %. A 1 LSB segment is 1.9 % of code 0.

| row | limit | worst | where |
| --- | --- | --- | --- |
| bank_pulse_excess (locked) | at most 0.2 % | 0.117 % | trim_dac1, ss, -40 C, code 16 |
| bank_nominal, code 19 against the table | within 1.5 % | 0.53 % | tt, 27 C |
| bank_monotone, least step | at least 1.0 % | 1.88 % | ss, 85 C |
| bank_step, largest step | at most 5.0 % | 4.54 % | ff, -40 C |
| bank_switch, largest closed switch | at most 2.0 kOhm | 0.93 kOhm | trim_2, ss, 85 C |

| bank | corner | temp (C) | code 0 (kOhm) | code 19 (kOhm) | code 31 (kOhm) | steps (%) | largest closed switch (Ohm) | pulse excess (%) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| trim_in1 | tt | -40 | 511.6 | 328.8 | 213.3 | 1.92 to 4.51 | 225 | - |
| trim_in1 | tt | 27 | 511.6 | 329.0 | 213.6 | 1.91 to 4.48 | 282 | - |
| trim_in1 | tt | 85 | 511.5 | 329.1 | 213.9 | 1.89 to 4.44 | 334 | - |
| trim_in1 | ss | -40 | 588.3 | 378.2 | 245.6 | 1.91 to 4.49 | 300 | - |
| trim_in1 | ss | 27 | 588.3 | 378.4 | 245.9 | 1.90 to 4.45 | 374 | - |
| trim_in1 | ss | 85 | 588.1 | 378.6 | 246.2 | 1.88 to 4.42 | 440 | - |
| trim_in1 | ff | -40 | 434.9 | 279.4 | 181.3 | 1.92 to 4.52 | 179 | - |
| trim_in1 | ff | 27 | 434.9 | 279.6 | 181.5 | 1.91 to 4.49 | 223 | - |
| trim_in1 | ff | 85 | 434.8 | 279.6 | 181.7 | 1.90 to 4.46 | 263 | - |
| trim_dac1 | tt | -40 | 511.6 | 328.8 | 213.3 | 1.92 to 4.51 | 218 | 0.0409 |
| trim_dac1 | tt | 27 | 511.6 | 328.9 | 213.4 | 1.91 to 4.50 | 253 | 0.0445 |
| trim_dac1 | tt | 85 | 511.4 | 328.8 | 213.5 | 1.90 to 4.48 | 287 | 0.0485 |
| trim_dac1 | ss | -40 | 588.3 | 378.1 | 245.4 | 1.91 to 4.50 | 573 | 0.1166 |
| trim_dac1 | ss | 27 | 588.3 | 378.2 | 245.5 | 1.91 to 4.49 | 513 | 0.0954 |
| trim_dac1 | ss | 85 | 588.0 | 378.2 | 245.6 | 1.90 to 4.47 | 514 | 0.0896 |
| trim_dac1 | ff | -40 | 434.9 | 279.5 | 181.3 | 1.92 to 4.51 | 127 | 0.0224 |
| trim_dac1 | ff | 27 | 434.9 | 279.5 | 181.4 | 1.91 to 4.50 | 159 | 0.0274 |
| trim_dac1 | ff | 85 | 434.7 | 279.5 | 181.5 | 1.91 to 4.48 | 190 | 0.0320 |
| trim_2 | tt | -40 | 1940.8 | 1245.8 | 807.0 | 1.92 to 4.53 | 472 | - |
| trim_2 | tt | 27 | 1940.8 | 1246.2 | 807.5 | 1.91 to 4.51 | 591 | - |
| trim_2 | tt | 85 | 1940.3 | 1246.3 | 808.0 | 1.90 to 4.49 | 697 | - |
| trim_2 | ss | -40 | 2231.9 | 1433.0 | 928.5 | 1.91 to 4.52 | 644 | - |
| trim_2 | ss | 27 | 2231.9 | 1433.5 | 929.3 | 1.91 to 4.50 | 800 | - |
| trim_2 | ss | 85 | 2231.2 | 1433.7 | 929.9 | 1.90 to 4.48 | 935 | - |
| trim_2 | ff | -40 | 1649.7 | 1058.9 | 685.8 | 1.92 to 4.54 | 371 | - |
| trim_2 | ff | 27 | 1649.7 | 1059.2 | 686.2 | 1.92 to 4.52 | 462 | - |
| trim_2 | ff | 85 | 1649.3 | 1059.3 | 686.6 | 1.91 to 4.50 | 545 | - |
| trim_dac2 | tt | -40 | 3082.8 | 1984.4 | 1290.6 | 1.91 to 4.48 | 324 | 0.0100 |
| trim_dac2 | tt | 27 | 3082.8 | 1984.5 | 1290.7 | 1.91 to 4.48 | 376 | 0.0109 |
| trim_dac2 | tt | 85 | 3079.0 | 1983.4 | 1290.9 | 1.90 to 4.46 | 428 | 0.0119 |
| trim_dac2 | ss | -40 | 3545.2 | 2282.1 | 1484.3 | 1.91 to 4.48 | 850 | 0.0285 |
| trim_dac2 | ss | 27 | 3545.3 | 2282.2 | 1484.5 | 1.91 to 4.47 | 764 | 0.0235 |
| trim_dac2 | ss | 85 | 3540.2 | 2280.8 | 1484.6 | 1.90 to 4.46 | 768 | 0.0221 |
| trim_dac2 | ff | -40 | 2620.4 | 1686.7 | 1097.0 | 1.91 to 4.48 | 188 | 0.0055 |
| trim_dac2 | ff | 27 | 2620.4 | 1686.8 | 1097.1 | 1.91 to 4.48 | 237 | 0.0067 |
| trim_dac2 | ff | 85 | 2617.6 | 1686.0 | 1097.2 | 1.90 to 4.46 | 282 | 0.0078 |

The table comes from `signoff run signoff/trim.toml` at a064d65, and `make check` at 2dd5ba0 printed the same figures. The ss corner has res and cap high and the ff corner res and cap low, so code 0 moves by about 15 % each way. The resistances hardly move with temperature, because ngspice applies no temperature term to the body (tests/misses.md). The switches do, which is why their resistance and the pulse excess rise with temperature at tt and ff. At tt, 27 C the nominal code reads 0.48 % to 0.53 % over the table, which is the body's tc1 over the 2 C from tnom that the table applies and ngspice does not. Code 0 by hand from the extracted devices agrees within 0.03 % for every bank.

## Unit counts

LVS does not compare resistor bodies, so a segment drawn short would pass it. The layout reader (mocra/bank_reader.py, called by `python3 -m mocra.layout_reader` on every build/gds file) finds one resistor body in each part's cell and holds its width and length to the table in build/design/dsm.values. It also checks that the stacked segments fall from 8 LSB to 1 LSB towards VG and that the ring is closed. The fault bank_segment_short (tests/faults/bank_segment_short.patch) draws every 16 LSB segment one LSB short. DRC and LVS pass it, and the reader's count, run as `make bank-check`, fails with "the s16 part is 45.67 um long, the table asks 48.72 um, 1.00 LSB short" for trim_in1.

## Where this leaves the window

The 3 % window of the rc rows was split as 2.0 % for quantisation with segment mismatch, 0.3 % for the search, 0.2 % for the switches and 0.5 % of margin. With five bits over p from 0.63 to 1.60 the drawn banks take 2.2 % matched and 2.4 % at the 99th percentile of segment mismatch, so the margin is about 0.1 %. The worst of 4000 banks goes past 3 %. The corner spreads leave no narrower range to take, and no width brings the bank under its matched 2.2 %, so the levers are a sixth bit or smaller shares for the search and the switches. That choice belongs to the plan, and signoff/pending keeps the row open. The search on the extracted banks and capacitor arrays (docs/trim_search.md) holds every time constant within 2.00 % at the corners and within 2.59 % over 300 mismatch samples at each corner (`make mc SAMPLES=300` at 0a07fb5), so the window holds with the search's own error counted, but with 0.41 % of room where the plan asked for 0.5 % of margin, and the pulse reading's bias of about 1 % is three times the search's 0.3 % share.
