# Trim bank

Each of the four resistors of the integrators (Rin1, Rdac1, R2 and Rdac2, on both sides) is a fixed part in series with five segments of 16, 8, 4, 2 and 1 LSB, one res_xhigh_po device each. An nfet_01v8_lvt across every segment shorts it when its bit is high, with its gate driven to VGT. The segments sit at the virtual-ground end with the 1 LSB segment nearest it. Each resistor has its own 5-bit code, and the calibration finds it with a binary search, so the 32 codes must fall in a monotone order. The bank must reach 1/p of the nominal resistance for every p, the product of the resistance and capacitance factors against nominal, from about 0.63 to 1.60.

design/banks.tcl holds the banks' table and tcl/bank.tcl draws them. design/schematics.tcl writes the block schematics in netlist/ from the same table, never from the layout.

| bank | resistor | value (kOhm) | width (um) | switch W/L (um) | fixed part (kOhm) | LSB (kOhm) | devices | area in its ring (um2) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| trim_in1 | Rin1 | 330 | 0.69 | 4 / 0.35 | 212.3 | 9.58 | 6 | 596 |
| trim_dac1 | Rdac1 | 330 | 0.69 | 20 / 0.35 | 212.3 | 9.58 | 6 | 720 |
| trim_2 | R2 | 1250 | 0.35 | 4 / 0.35 | 803.0 | 36.4 | 6 | 777 |
| trim_dac2 | Rdac2 | 1993 | 0.35 | 8 / 0.35 | 1284.4 | 57.6 | 6 | 1214 |

| pin | use |
| --- | --- |
| FAR | the far end (input, DAC driver or OTA1 output) |
| VG | the virtual-ground end |
| B0 to B4 | switch gates, bit b shorts the 2^b LSB segment, at VGT when high |
| VSS | the ring, the resistors' and the switches' body |

The fixed part is the nominal value times (1 + e)/p_max less the five closed switches, so that code 31 lands on the table's lowest value. Every segment is drawn one switch resistance longer than its weight, so that each step is its LSB weight. The switch resistance is taken from an ngspice run of nfet_01v8_lvt at L 0.35 um, tt, 27 C, with its gate at VDD + 0.45 V and its source at VCM (`make switch-ron`, benches/trim/switch_ron.sp). That run gives 1900.2 Ohm um at W 8 um, 2.7 % more at W 4 um and 0.3 % less at W 20 um, so one figure serves every bank (475 Ohm at W 4 um). tests/test_switch_ron.py holds the table's figure to the run.

## Layout

The devices stand in three columns on a level foot. The fixed part fills the first column with FAR on its top head, the 16 LSB segment the second, and the 8, 4, 2 and 1 LSB segments are stacked head to head in the third, with VG on the 1 LSB segment's lower head. Every node between two parts drops on its own metal2 line to a row of five series switches on one diffusion below the columns, whose six contacts are the nodes in chain order. The contact pitch is the gate length plus 0.32 um, and at least 0.6 um, so 0.67 um at L 0.35 um. The far node's contact stays where the 0.6 um pitch puts it and the row grows to the right, over the stacked column, where VG is bridged to its line on metal1. The gates come out below the row as B4 to B0 on metal1. The whole block sits in a ptap ring. Each device is a cell of its own (NAME_f, NAME_s16 and so on), drawn from the same shapes as cells/res_unit.mag at the part's width and length.

Magic's DRC, the kit's KLayout deck, LVS against netlist/ and extraction pass on all four with the switches at L 0.35 um (`signoff run signoff/trim.toml` at 5ee90f0). The areas in the table are signoff's from that run.

| bank | switch W/L before (um) | area before (um2) | switch W/L now (um) | area now (um2) |
| --- | --- | --- | --- | --- |
| trim_in1 | 4 / 0.15 | 596 | 4 / 0.35 | 596 |
| trim_dac1 | 12 / 0.15 | 662 | 20 / 0.35 | 720 |
| trim_2 | 2 / 0.15 | 764 | 4 / 0.35 | 777 |
| trim_dac2 | 8 / 0.15 | 1214 | 8 / 0.35 | 1214 |
| one side | | 3236 | | 3307 |

The redraw costs 71 um2 a side, 141 um2 for both (6613 um2 against 6472 um2). trim_dac1 grows by the 8 um of extra switch width times its 7.25 um, trim_2 by 2 um of width, and the wider contact row fits inside the ring steps that trim_in1 and trim_dac2 already had. Each bank still holds 6 res_xhigh_po devices and 5 nfet_01v8_lvt switches. The plan gave 2500 um2 to the first integrator's resistors, resonator and leak resistors together, against 2632 um2 here for the two first-integrator banks of both sides alone, and the second integrator's two banks of both sides take 3982 um2 of its 5000 um2 with C2. Most of the excess is packing. The poly of trim_dac2 is 146 um2 in a block of 1214 um2, because the fixed part sets the height of all three columns and the ring adds 2 um to a block 4 um wide. Inside the modulator the banks share one ring, which takes back about a third of each block.

## Spreads

`make spreads` runs design/spreads_gen.tcl, which drives ngspice over tt, ss and ff with res and cap low, nominal and high, at -40, 27 and 85 C, and writes design/spreads.tcl. Each extreme carries 3 sigma of the kit's mismatch for a resistor and capacitor of the design values. ngspice 45 leaves the res_xhigh_po body flat over temperature (tests/misses.md), so the generator scales the simulated body by the model card's own tc1 and tc2 at each corner's sheet resistance, and stops if a run shows the body moving with temperature already. It ends with the drawn banks' worst quantisation over the range and their mismatch study below. Run again on the banks with L 0.35 um switches (at 5ee90f0), it wrote design/spreads.tcl unchanged from 0a07fb5 and printed the table below.

| time constant | p_min | where | p_max | where | plain series bank, worst |
| --- | --- | --- | --- | --- | --- |
| Rin1 C1, Rdac1 C1 | 0.6338 | res low, cap low, 85 C | 1.5885 | res high, cap high, -40 C | 2.21 % |
| R2 C2 | 0.6327 | res low, cap low, 85 C | 1.5911 | res high, cap high, -40 C | 2.22 % |
| Rdac2 C2 | 0.6351 | res low, cap low, 85 C | 1.5853 | res high, cap high, -40 C | 2.19 % |

The drawn banks are held to the whole p range of their time constant, each at its best code, with the closed switches at the table's on-resistance. The worst is taken exactly, at both ends of the range and at every p where two neighbouring codes tie, so it cannot fall between the points of a grid (DR38). From the same run:

| bank | p range | matched worst over the range | at p |
| --- | --- | --- | --- |
| trim_in1 | 0.6338 to 1.5885 | 2.212 % | 1.5201 |
| trim_dac1 | 0.6338 to 1.5885 | 2.208 % | 1.5885 |
| trim_2 | 0.6327 to 1.5911 | 2.219 % | 0.6327 |
| trim_dac2 | 0.6351 to 1.5853 | 2.192 % | 1.5173 |

The worst falls at the high-p end, where the relative step is widest, or at the low end where the ends were placed for equal error. At p near 1.52 it sits between the p of the rows' corners, where no rc row runs. Every bank's worst is within 0.02 % of the 2.2 % share.

The transistor corner does not move either factor. The kit adds sw_polycd, a length in metres, to a width in um in the resistor's effective width, so its process shift of the poly is lost, and we take the kit as written. Without the 3 sigma of the resistor's own mismatch the range is about 0.644 to 1.564. The spreads take the resistor's area from units of 0.69 um by 20 um for Rin1 and Rdac1 and 0.35 um by 8.5 um for R2 and Rdac2, and leave the segments out, so the drawn banks' own area is not yet fed back.

## Arrangement

A bank that steps by an even ratio over the range would leave 1.5 % at worst, because 31 steps of 3.0 % span the 2.54 ratio of 1.60 to 0.63. A bank whose segments add in series cannot do that. Its steps are all the same in ohms, so its ratio steps are largest at the low-resistance end, and no choice of segment weights helps, because every code transition of one kind recurs across the whole range. Only shunts, whose effect depends on other bits, can shape the steps.

We held four arrangements to the same p range with a global optimiser (`python3 -m mocra.studies.arrangement`, differential evolution with seed 1, the worst error taken on 4001 values of p):

| arrangement | devices | switches | worst error | largest step | resistance in all elements |
| --- | --- | --- | --- | --- | --- |
| series: fixed part and five segments of 1 to 16 LSB, each shorted by its switch | 6 | 5 | 2.247 % | 4.61 % | 1.55 R |
| shunted: a chain of three segments and two shunts across it that bits 3 and 4 switch in | 7 | 5 | 2.165 % | 4.45 % | 7.82 R |
| conductance: a series top segment and four switched binary conductances | 7 | 5 | 2.204 % | 4.53 % | 45.93 R |
| nested: two series segments and shunts that bits 2, 3 and 4 switch in at three nested levels | 9 | 5 | 2.150 % | 4.43 % | 16.30 R |

The shunts do not come near 1.5 % for a reason that holds for any arrangement of series parts and switched shunts. A shunt s across an inner chain x, with a series part m outside it, scales the inner steps by t squared, where t = s/(x + s), while the resistance falls only to (x t + m)/(x + m), which is at least t. The shunted range therefore always has relative steps at most t times those of the unshunted range, where an even bank needs them equal, and a series chain errs the other way by the same ratio. Mixing the two levels zigzags between the errors, and the optimiser's best, 2.15 %, is what that buys for five to thirty times the resistor area. We therefore take the plain series bank. Its least worst error has a closed form: with e the worst error, the fixed part is (1 + e)/p_max, the LSB is 2e/(1 - e) times the fixed part, and the fixed part plus 31 LSB is (1 - e)/p_min. Over 0.63 to 1.60 that gives e = 2.25 %.

## Segment mismatch

Each device carries the kit's mismatch, 4.64 % um over the square root of its drawn area, and the segments' errors make the steps uneven. `python3 -m mocra.studies.unit_mismatch --banks` draws 4000 banks with seed 1 for each drawn bank of the table, with its parts' values and sizes and the closed switches, held to p from 0.644 to 1.564, the range without the resistor's own mismatch, so that it counts once (`make spreads` on the banks with L 0.35 um switches):

| bank | width (um) | devices | LSB sigma | poly area (um2) | matched | median | 99th percentile | worst |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| trim_in1 | 0.69 | 6 | 3.12 % | 111 | 2.20 % | 2.23 % | 2.43 % | 3.28 % |
| trim_dac1 | 0.69 | 6 | 3.18 % | 111 | 2.20 % | 2.23 % | 2.42 % | 3.31 % |
| trim_2 | 0.35 | 6 | 3.49 % | 92 | 2.22 % | 2.25 % | 2.47 % | 3.43 % |
| trim_dac2 | 0.35 | 6 | 2.79 % | 146 | 2.18 % | 2.21 % | 2.37 % | 3.17 % |

The segments are drawn one switch resistance longer than their weight, so the switches at L 0.35 um moved trim_in1's 1 LSB segment from 2.96 um to 3.045 um of body and changed its sigma and worst slightly. The leaf res_unit_wide keeps the 2.96 um of the earlier segment, because the banks draw their own device cells. The 99th percentile sits 0.19 % to 0.25 % above each bank's matched worst in this table, inside the 0.3 % share for segment mismatch. The matched column here is held to the narrower range on a grid and so reads a little under the exact worst above.

The widths were chosen with `python3 -m mocra.studies.unit_mismatch --device`, which sizes a generic bank for 0.63 to 1.60 at each width:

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

Every switch is an nfet_01v8_lvt of L 0.35 um, the least length that the specification allows. Every closed switch carries the bank's current, and under the DAC pulse the nodes above open segments ride up, so its gate drive falls. The bench drives every closed gate at the lowest VGT that the trim_gate rows allow, VDD + 0.40 V at tt and ss and VDD + 0.25 V at ff (DR37), from a source until trim_gate exists. The ff floor is the harder case, because 0.25 V less overdrive outweighs the faster devices, and it is hardest at the ff, 85 C, 1.08 V crossing, where VGT is 1.33 V.

The DAC banks' switches are sized there for the pulse bound. On the schematics, trim_dac1 reads 0.196 % of pulse excess at that crossing with W 12 um, 0.147 % with W 16 um and 0.117 % with W 20 um, and 0.111 %, 0.083 % and 0.066 % at the worst rc corner (ff, 85 C, 1.32 V). We took W 20 um, which leaves 40 % of the bound at the crossing for the pump's ripple below its floor. trim_dac2 carries a sixth of the current and reads 0.048 % at the crossing with the W 8 um that it had. The other two banks carry no pulse, and their switches are sized so that every closed switch stays under 1 kOhm at the rc corners, which W 4 um does for both (trim_2 read 1.59 kOhm at ss, 85 C with W 2 um). A wider DAC switch puts more capacitance on the bank's nodes, and the search's pulse reading of Rdac1 C1 at tt, 27 C, code 19, moved from 1.3800 us with W 12 um to 1.3781 us with W 20 um, 1.20 % and 1.33 % under R C read at internal nodes. That bias is the search method's (docs/trim_search.md), and the switch width adds 0.13 % to it.

| bank | before (L 0.15 um, VDD + 0.35 V) | largest closed switch | now (L 0.35 um, lowest VGT) | largest closed switch | pulse excess, worst rc corner | pulse excess, ff, 85 C, 1.08 V |
| --- | --- | --- | --- | --- | --- | --- |
| trim_in1 | W 4 um | 440 Ohm | W 4 um | 764 Ohm | - | - |
| trim_dac1 | W 12 um | 573 Ohm | W 20 um | 336 Ohm | 0.066 % (ff, 85 C) | 0.117 % |
| trim_2 | W 2 um | 935 Ohm | W 4 um | 763 Ohm | - | - |
| trim_dac2 | W 8 um | 850 Ohm | W 8 um | 842 Ohm | 0.027 % (ff, 85 C) | 0.048 % |

The before column is the bank bench of `signoff run signoff/trim.toml` at a064d65, where trim_dac1's worst pulse excess was 0.117 % at ss, -40 C. The now columns are the extracted banks in the same bench, at the rc corners and, with `signoff sim signoff/trim.toml bank --corner ff --at temp=85 --at vdd=1.08`, at the crossing, where the largest closed switch is 1.27 kOhm (trim_dac2).

## Bank bench

The bench named bank (mocra/benches/bank_bench.py, a command bench of signoff/trim.toml) runs each bank's extracted netlist at all 32 codes with VG held at VCM (VDD/4) and every closed gate at the corner's lowest VGT. It solves three operating points a code, with the far end 10 mV above VCM for the AC reading, and at VDD and at VSS for the pulse drive. The resistance is read from the current and the voltages across the parts. Each closed switch's resistance is its segment's pair resistance with the open segment taken out in parallel. pulse_excess_pct is the largest over all codes and both drives of the sum over closed switches of pulse resistance less AC resistance, against the bank's resistance at that code. At tt, 27 C the bench also holds each bank's code 0 against the sum of its six extracted devices by the kit's model card, and stops beyond 0.5 %. A 1 LSB segment is 1.9 % of code 0.

| row | limit | worst | where |
| --- | --- | --- | --- |
| bank_pulse_excess (locked) | at most 0.2 % | 0.066 % | trim_dac1, ff, 85 C, code 16 |
| bank_nominal, code 19 against the table | within 1.5 % | 0.51 % | trim_in1, tt, 27 C |
| bank_monotone, least step | at least 1.0 % | 1.87 % | trim_in1, ff, 85 C |
| bank_step, largest step | at most 5.0 % | 4.57 % | trim_in1, tt, -40 C |
| bank_switch, largest closed switch | at most 2.0 kOhm | 0.84 kOhm | trim_dac2, ss, 85 C |

| bank | corner | temp (C) | VGT (V) | code 0 (kOhm) | code 19 (kOhm) | code 31 (kOhm) | steps (%) | largest closed switch (Ohm) | pulse excess (%) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| trim_in1 | tt | -40 | 1.6 | 511.6 | 328.5 | 212.9 | 1.94 to 4.57 | 389 | - |
| trim_in1 | tt | 27 | 1.6 | 511.6 | 328.9 | 213.5 | 1.92 to 4.50 | 517 | - |
| trim_in1 | tt | 85 | 1.6 | 511.5 | 329.1 | 214.0 | 1.89 to 4.44 | 636 | - |
| trim_in1 | ss | -40 | 1.48 | 588.3 | 377.8 | 244.9 | 1.93 to 4.56 | 474 | - |
| trim_in1 | ss | 27 | 1.48 | 588.3 | 378.3 | 245.6 | 1.91 to 4.49 | 626 | - |
| trim_in1 | ss | 85 | 1.48 | 588.2 | 378.6 | 246.3 | 1.89 to 4.42 | 764 | - |
| trim_in1 | ff | -40 | 1.57 | 434.9 | 279.4 | 181.2 | 1.93 to 4.54 | 389 | - |
| trim_in1 | ff | 27 | 1.57 | 434.9 | 279.8 | 181.8 | 1.90 to 4.46 | 516 | - |
| trim_in1 | ff | 85 | 1.57 | 434.8 | 280.1 | 182.4 | 1.87 to 4.38 | 633 | - |
| trim_dac1 | tt | -40 | 1.6 | 511.6 | 328.7 | 213.2 | 1.92 to 4.52 | 178 | 0.0288 |
| trim_dac1 | tt | 27 | 1.6 | 511.6 | 328.8 | 213.4 | 1.91 to 4.51 | 220 | 0.0334 |
| trim_dac1 | tt | 85 | 1.6 | 511.3 | 328.8 | 213.5 | 1.90 to 4.48 | 257 | 0.0372 |
| trim_dac1 | ss | -40 | 1.48 | 588.3 | 378.0 | 245.2 | 1.92 to 4.51 | 257 | 0.0407 |
| trim_dac1 | ss | 27 | 1.48 | 588.3 | 378.1 | 245.4 | 1.91 to 4.50 | 298 | 0.0434 |
| trim_dac1 | ss | 85 | 1.48 | 588.0 | 378.1 | 245.5 | 1.90 to 4.48 | 336 | 0.0460 |
| trim_dac1 | ff | -40 | 1.57 | 434.9 | 279.5 | 181.3 | 1.92 to 4.51 | 253 | 0.0585 |
| trim_dac1 | ff | 27 | 1.57 | 434.9 | 279.6 | 181.4 | 1.91 to 4.50 | 290 | 0.0624 |
| trim_dac1 | ff | 85 | 1.57 | 434.7 | 279.5 | 181.5 | 1.90 to 4.47 | 326 | 0.0664 |
| trim_2 | tt | -40 | 1.6 | 1940.7 | 1245.5 | 806.3 | 1.92 to 4.55 | 389 | - |
| trim_2 | tt | 27 | 1.6 | 1940.8 | 1245.8 | 807.0 | 1.92 to 4.53 | 517 | - |
| trim_2 | tt | 85 | 1.6 | 1940.0 | 1246.0 | 807.5 | 1.91 to 4.51 | 635 | - |
| trim_2 | ss | -40 | 1.48 | 2231.8 | 1432.3 | 927.4 | 1.92 to 4.54 | 474 | - |
| trim_2 | ss | 27 | 1.48 | 2231.9 | 1432.8 | 928.2 | 1.92 to 4.53 | 626 | - |
| trim_2 | ss | 85 | 1.48 | 2230.9 | 1432.9 | 928.8 | 1.91 to 4.50 | 763 | - |
| trim_2 | ff | -40 | 1.57 | 1649.6 | 1058.8 | 685.7 | 1.92 to 4.54 | 389 | - |
| trim_2 | ff | 27 | 1.57 | 1649.7 | 1059.2 | 686.3 | 1.91 to 4.52 | 516 | - |
| trim_2 | ff | 85 | 1.57 | 1649.1 | 1059.4 | 686.9 | 1.90 to 4.49 | 633 | - |
| trim_dac2 | tt | -40 | 1.6 | 3082.8 | 1984.2 | 1290.3 | 1.91 to 4.49 | 442 | 0.0118 |
| trim_dac2 | tt | 27 | 1.6 | 3082.9 | 1984.4 | 1290.6 | 1.91 to 4.48 | 547 | 0.0137 |
| trim_dac2 | tt | 85 | 1.6 | 3079.7 | 1983.6 | 1290.9 | 1.90 to 4.47 | 640 | 0.0153 |
| trim_dac2 | ss | -40 | 1.48 | 3545.3 | 2281.9 | 1483.9 | 1.91 to 4.48 | 642 | 0.0168 |
| trim_dac2 | ss | 27 | 1.48 | 3545.3 | 2282.1 | 1484.3 | 1.91 to 4.48 | 745 | 0.0179 |
| trim_dac2 | ss | 85 | 1.48 | 3541.2 | 2281.1 | 1484.6 | 1.90 to 4.46 | 842 | 0.0190 |
| trim_dac2 | ff | -40 | 1.57 | 2620.4 | 1686.7 | 1096.9 | 1.91 to 4.48 | 622 | 0.0237 |
| trim_dac2 | ff | 27 | 1.57 | 2620.5 | 1686.9 | 1097.2 | 1.91 to 4.48 | 716 | 0.0253 |
| trim_dac2 | ff | 85 | 1.57 | 2618.2 | 1686.3 | 1097.5 | 1.90 to 4.46 | 807 | 0.0270 |

The table comes from `signoff run signoff/trim.toml` on the banks with L 0.35 um switches, at 5ee90f0. The ss corner has res and cap high and the ff corner res and cap low, so code 0 moves by about 15 % each way. The resistances hardly move with temperature, because ngspice applies no temperature term to the body (tests/misses.md). The switches do, which is why their resistance and the pulse excess rise with temperature at tt and ff. At tt, 27 C the nominal code reads 0.47 % to 0.51 % over the table, which is the body's tc1 over the 2 C from tnom that the table applies and ngspice does not. Code 0 by hand from the extracted devices agrees within 0.031 % for every bank. The largest closed switch of trim_in1 at tt, 27 C, 517 Ohm at a gate of 1.60 V, sits 6 % over the 488 Ohm that benches/trim/switch_ron.sp gives a W 4 um switch at 1.65 V with its source at VCM, as 50 mV less gate drive on the highest closed switch should.

## Unit counts

LVS does not compare resistor bodies, so a segment drawn short would pass it. The layout reader (mocra/readers/bank_reader.py, called by `python3 -m mocra.readers.layout_reader` on every build/gds file) finds one resistor body in each part's cell and holds its width and length to the table in build/design/dsm.values. It also checks that the stacked segments fall from 8 LSB to 1 LSB towards VG and that the ring is closed. The fault bank_segment_short (tests/faults/bank_segment_short.patch) draws every 16 LSB segment one LSB short. DRC and LVS pass it, and the reader's count, run as `make bank-check`, fails with "the s16 part is 45.67 um long, the table asks 48.72 um, 1.00 LSB short" for trim_in1.

## Where this leaves the window

The 3 % window of the rc rows is split from the drawn banks (DR31). The banks stay plain 5-bit series strings.

| share | split | measured | run |
| --- | --- | --- | --- |
| quantisation of the matched bank, worst code over p | 2.2 % | 2.19 % to 2.22 %, at p from 1.517 to 1.589, trim_2 at 0.633 | `make spreads`, exact over each bank's range |
| segment mismatch, 99th percentile of 4000 drawn banks above the matched worst | 0.3 % | 0.19 % to 0.25 % | `make spreads` |
| search method | 0.3 % | -0.46 % and -0.58 % for the gain readings, -1.33 % and +0.20 % for the pulse readings | tt, 27 C of `signoff run signoff/trim.toml` (docs/trim_search.md) |
| switch resistance and its spread | 0.2 % | 0.066 % of pulse excess at the rc corners, 0.117 % at ff, 85 C, 1.08 V | the bank bench at the lowest VGT |

Quantisation, segment mismatch and the switches fit their shares, with no margin left at the 99th percentile. The search method does not. Its readings miss R C by up to 1.33 %, four times its share, because the delay in the w^2 slope that is not the OTA's and the pulse charge's shortfall are not yet taken out, and the switches at L 0.35 um made both larger. signoff/pending keeps that open as plan:proof:search_method, for the integrators with the real OTAs and DAC. The margin of the window comes from the sampling meanwhile, because a sample meets the one p of its corner and its own mismatch: the search holds every time constant within 2.25 % at the corners, within 2.74 % over the 40 samples a corner of the rows and within 2.91 % over 300 samples a corner (`make mc SAMPLES=300`), 0.09 % inside the window (docs/trim_search.md).
