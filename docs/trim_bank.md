# Trim bank

Each of the four resistors of the integrators (Rin1, Rdac1, R2 and Rdac2, on both sides) is trimmed by its own 5-bit code, so that its time constant lands on the design value whatever p, the product of the resistance and capacitance factors against nominal, the kit and the temperature bring. The bank must reach 1/p of the nominal resistance for every p from about 0.63 to 1.60, with 32 codes in a monotone order, because the calibration is a binary search. This note records the arrangement study and the mismatch study that size it. The banks themselves are not drawn yet.

## Spreads

`make spreads` runs design/spreads_gen.tcl, which drives ngspice over tt, ss and ff with res and cap low, nominal and high, at -40, 27 and 85 C, and writes design/spreads.tcl. Each extreme carries 3 sigma of the kit's mismatch for a resistor and capacitor of the design values. ngspice 45 leaves the res_xhigh_po body flat over temperature (tests/misses.md), so the generator scales the simulated body by the model card's own tc1 and tc2 at each corner's sheet resistance, and stops if a run shows the body moving with temperature already.

| time constant | unit | p_min | where | p_max | where | plain series bank, worst |
| --- | --- | --- | --- | --- | --- | --- |
| Rin1 C1, Rdac1 C1 | wide, 0.69 um | 0.6338 | res low, cap low, 85 C | 1.5885 | res high, cap high, -40 C | 2.21 % |
| R2 C2 | res_unit, 0.35 um | 0.6327 | res low, cap low, 85 C | 1.5911 | res high, cap high, -40 C | 2.22 % |
| Rdac2 C2 | res_unit, 0.35 um | 0.6351 | res low, cap low, 85 C | 1.5853 | res high, cap high, -40 C | 2.19 % |

The transistor corner does not move either factor. The kit adds sw_polycd, a length in metres, to a width in um in the resistor's effective width, so its process shift of the poly is lost, and we take the kit as written. Without the 3 sigma of the resistor's own mismatch the range is about 0.644 to 1.564.

## Arrangement

A bank that steps by an even ratio over the range would leave 1.5 % at worst, because 31 steps of 3.0 % span the 2.54 ratio of 1.60 to 0.63. A bank whose segments add in series cannot do that. Its steps are all the same in ohms, so its ratio steps are largest at the low-resistance end, and no choice of segment weights helps, because every code transition of one kind recurs across the whole range. Only shunts, whose effect depends on other bits, can shape the steps.

We held four arrangements to the same p range with a global optimiser (`python3 -m mocra.arrangement`, differential evolution with seed 1, the worst error taken on 4001 values of p):

| arrangement | devices | switches | worst error | largest step | resistance in all elements |
| --- | --- | --- | --- | --- | --- |
| series: fixed part and five segments of 1 to 16 LSB, each shorted by its switch | 6 | 5 | 2.247 % | 4.61 % | 1.55 R |
| shunted: a chain of three segments and two shunts across it that bits 3 and 4 switch in | 7 | 5 | 2.165 % | 4.45 % | 7.82 R |
| conductance: a series top segment and four switched binary conductances | 7 | 5 | 2.204 % | 4.53 % | 45.93 R |
| nested: two series segments and shunts that bits 2, 3 and 4 switch in at three nested levels | 9 | 5 | 2.150 % | 4.43 % | 16.30 R |

Every shunt compresses the steps of the ranges below it, so the uncompressed top range keeps the steps of a plain chain, and the shunts cost five to thirty times the resistor area for under 0.1 % of worst error. We therefore take the plain series bank. Its least worst error has a closed form: with e the worst error, the fixed part is (1 + e)/p_max, the LSB is 2e/(1 - e) times the fixed part, and the fixed part plus 31 LSB is (1 - e)/p_min. Over 0.63 to 1.60 that gives e = 2.25 %, a fixed part of 0.639 and an LSB of 0.0294 of the nominal resistor, against the plan's share of 2.0 % for quantisation with segment mismatch. No 5-bit arrangement that we found reaches that share over this range.

## Segment mismatch

The device budget of DR29 allows one device a segment and one for the fixed part, six a bank. Each device then carries the kit's mismatch, 4.64 % um over the square root of its drawn area, and the segments' errors make the steps uneven. `python3 -m mocra.unit_mismatch --device` draws 4000 banks with seed 1 for each resistor of design/dsm.tcl and each width, sized for 0.63 to 1.60 and held to 0.644 to 1.564, the range without the resistor's own mismatch, so that it counts once:

| resistor | width (um) | LSB device length (um) | LSB sigma | poly area (um2) | median | 99th percentile | worst |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Rin1, Rdac1 | 0.35 | 1.32 | 6.83 % | 24 | 2.39 % | 3.35 % | 5.72 % |
| Rin1, Rdac1 | 0.69 | 3.08 | 3.18 % | 112 | 2.27 % | 2.45 % | 2.64 % |
| Rin1, Rdac1 | 1.0 | 4.58 | 2.17 % | 242 | 2.25 % | 2.36 % | 2.44 % |
| Rin1, Rdac1 | 1.41 | 6.58 | 1.52 % | 489 | 2.25 % | 2.32 % | 2.37 % |
| R2 | 0.35 | 4.99 | 3.51 % | 92 | 2.28 % | 2.49 % | 2.91 % |
| R2 | 0.69 | 11.66 | 1.64 % | 424 | 2.25 % | 2.33 % | 2.37 % |
| R2 | 1.0 | 17.37 | 1.11 % | 915 | 2.24 % | 2.30 % | 2.33 % |
| R2 | 1.41 | 24.91 | 0.78 % | 1851 | 2.24 % | 2.29 % | 2.30 % |
| Rdac2 | 0.35 | 7.94 | 2.78 % | 147 | 2.26 % | 2.41 % | 2.52 % |
| Rdac2 | 0.69 | 18.57 | 1.30 % | 675 | 2.24 % | 2.31 % | 2.34 % |
| Rdac2 | 1.0 | 27.65 | 0.88 % | 1457 | 2.24 % | 2.29 % | 2.31 % |
| Rdac2 | 1.41 | 39.66 | 0.62 % | 2947 | 2.24 % | 2.28 % | 2.30 % |

The 0.35 um unit is too narrow for single-device segments: its 1-LSB segment of the first integrator would be 1.3 um long. A width of about 1.0 um holds the first integrator's resistors within 0.2 % of the matched bank, and the second integrator's resistors need about 0.69 um, where the plan had assumed the 0.35 um res_unit.

## Where this leaves the window

The 3 % window of the rc rows was split as 2.0 % for quantisation with segment mismatch, 0.3 % for the search, 0.2 % for the switches and 0.5 % of margin. With five bits over p from 0.63 to 1.60, quantisation with segment mismatch takes about 2.4 %, which leaves about 0.1 % of margin. The corner spreads leave no narrower range to take, and no width brings the bank under its matched 2.2 %, so the levers are a sixth bit or smaller shares for the search and the switches. This choice is open, and the res_unit_wide leaf and the bank blocks wait for it.
