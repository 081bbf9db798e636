# OTA1 and OTA2

Both OTAs are two-stage Miller amplifiers, fully differential, with a pfet_01v8_lvt input pair in its own n-well tied to the tail. The pair's drains are loaded by long nfets whose gates come from the common-mode feedback, and each drain drives an nfet common-source output stage whose pfet current source sits on the bias line PB. A Miller capacitor of cap_unit plates joins each output to its first-stage node, with its top plate on the first-stage node. IBIAS sinks 2 uA into an nfet diode, and a mirror of half of it sets PB, so every pmirror_finger on PB carries 0.5 uA. No resistor is used, and every device is nfet_01v8_lvt or pfet_01v8_lvt of L 0.5 um or more.

The common-mode feedback senses the outputs with transistors only:

- OTA1 holds its outputs near VDD/2 with two complementary inverters, one per output, whose shared drain is the diode of the loads' mirror (CMG). A current source on PB feeds that diode the share that the loads need, so at rest the inverters pass equal currents and the output common mode sits at their trip point. With the pfets three times the nfets the trip point is 0.52 V to 0.67 V over the corners, and its sum over both outputs stays nearly odd about it, so a swing of 0.35 V per side moves the common mode little. The inverters are the reference made inside the block.
- OTA2 holds its outputs at VCM. Two long pfets read the outputs and two read VCM, and a mirror subtracts the reference pair's current from the sensing pair's at CMG.
- OTA2's input common-mode loop reads INP and INN against VCM with two pfet pairs, and a matched pair of long nfet sinks on INP and INN takes R2's current from OTA1's output at VDD/2, a quarter of the reference side's current.

## Sizes

The design table is design/ota.tcl. The arrays below are the layout's, and netlist/ota1.spice and netlist/ota2.spice are written from the same lists by design/schematics.tcl.

| device | leaf (W/L um) | OTA1 fingers a side | OTA2 fingers a side |
| --- | --- | --- | --- |
| input pair | ppair_long (2/2) | 48, in two 8x3 arrays with dummies | 16, one 4x4 array with dummies |
| first-stage loads | nmirror_long (2/4) | 32, in two 8x4 arrays | 16 |
| output devices | npair_unit (2/0.5) | 64 | 24 |
| output current sources | pmirror_finger (2/1) | 19 (9.5 uA) | 12 (6 uA) |
| tail | pmirror_finger (2/1) | 12 (6 uA) | 8 (4 uA) |
| Miller capacitor | cap_unit | 4 (0.41 pF) | 2 (0.21 pF) |
| CMFB sense | nmirror_long, pmirror_long | 1 nfet and 3 pfets an output | 1 pfet an output, 2 on VCM |
| CMG diode and feed | nmirror_long, pmirror_finger | 22 and 4 | 8 and 2 |
| input common-mode loop | ppair_long, nmirror_long, pmirror_finger | none | 2 pairs of 2, sinks 1 of 4, tails 2 each |

The long leaves exist for this block. In the sizing runs on scratch decks (not kept), a pair at L 0.5 um left the first stage's gain under 10 at ff, 85 C, where the pair's source rises little above its gate and the pair runs near triode, and loads at L 1 um took most of OTA1's noise budget in flicker noise alone. No array of long leaves is more than four wide, because a wider one leaves diffusion more than 15 um from its ring's tap (LU.2, LU.3).

## Figures

These figures come from `signoff run signoff/dsm.toml` on the extracted cells, on the tree committed with this note. Each corner runs at its own supply (tt 1.2 V, ss 1.08 V, ff 1.32 V) and each temperature. A single figure is the least over both OTAs for the gain and the larger for the others.

| corner | gain OTA1 / OTA2 (dB) | unity gain (MHz) | phase margin (deg) | OTA1 noise (uV) | range OTA1 / OTA2 (V) | current OTA1 / OTA2 (uA) |
| --- | --- | --- | --- | --- | --- | --- |
| tt, -40 C | 64.79 / 64.83 | 10.78 / 12.74 | 56.7 / 53.8 | 5.21 | 0.419 / 0.411 | 30.8 / 28.7 |
| tt, 27 C | 63.03 / 63.12 | 9.72 / 11.46 | 53.8 / 51.8 | 6.08 | 0.431 / 0.421 | 34.4 / 33.1 |
| tt, 85 C | 59.61 / 59.90 | 8.99 / 10.60 | 51.4 / 50.0 | 6.64 | 0.403 / 0.431 | 37.3 / 36.7 |
| ss, -40 C | 64.26 / 64.57 | 8.66 / 10.03 | 62.5 / 60.2 | 5.47 | 0.352 / 0.331 | 26.6 / 20.9 |
| ss, 27 C | 63.24 / 63.45 | 8.33 / 9.85 | 58.7 / 55.6 | 6.24 | 0.366 / 0.352 | 29.7 / 25.3 |
| ss, 85 C | 60.82 / 61.15 | 7.87 / 9.34 | 55.7 / 53.0 | 6.76 | 0.367 / 0.365 | 32.1 / 28.6 |
| ff, -40 C | 65.01 / 64.83 | 12.67 / 14.81 | 51.2 / 50.2 | 5.07 | 0.490 / 0.476 | 37.1 / 39.8 |
| ff, 27 C | 62.40 / 62.38 | 11.14 / 13.00 | 49.1 / 48.7 | 5.98 | 0.474 / 0.484 | 41.0 / 44.0 |
| ff, 85 C | 57.70 / 57.89 | 10.20 / 11.90 | 47.5 / 47.4 | 6.56 | 0.415 / 0.492 | 44.4 / 47.4 |

The gain (at least 50 dB), OTA1's noise (at most 7.4 uV) and both ranges (at least 0.35 V and 0.125 V) hold everywhere. The unity gain misses 10 MHz at 7 of 18 points and the phase margin misses 60 degrees at 16 of 18, so both rows stay in signoff/pending. On the schematics the same bench reads 13.3 MHz and 66.0 degrees for OTA1 and 15.9 MHz and 65.4 degrees for OTA2 at tt, 27 C, so the drawn wiring on the first-stage and output nodes costs about a quarter of the unity gain and 12 degrees. The Miller capacitors and the output current have to be sized again on the extracted cells.

OTA2's second virtual ground sits 30 mV to 56 mV below VCM at R2's code 0 and 32 mV to 62 mV above it at code 31 (icm_error_mv, at most 61.7 mV at ss, -40 C), against 10 mV. The loop's transconductance into the sinks is a quarter of the sensing pairs', which cannot carry R2's current over its 0.63 to 1.6 spread within 10 mV. A fixed sink at the nominal current with the loop correcting only the spread is the next step.

The currents exceed the plan's 22 uA and 10 uA. Most of the excess at ff is the CMFB's sensing devices, whose gates sit 0.6 V to 1.0 V from their sources there.

The areas from signoff are 20657 um2 (OTA1) and 16323 um2 (OTA2), against 6000 um2 for both in the plan. The arrays alone take about half of that, and the rest is empty space left by rows of unequal width.

## Bench

The ota bench (mocra/benches/ota_bench.py) loads OTA1 with C1 from each output to the opposite input, Rin1, Rdac1 and the resonator's T from VCM, and R2 into VCM. OTA2 takes C2, R2 from VDD/2 and Rdac2 from VCM on its inputs, and the resonator's T and 20 fF of comparator input on its outputs. The bench elements are noiseless and at design/dsm.tcl's values.

- A servo through a 1e9 s low-pass holds the outputs' difference in DC and is gone in AC. The operating point is checked first: every output inside the rails by 50 mV, each virtual ground against VCM (row ota_dc_point, at most 50 mV).
- A voltage source in series with each gate injects the test signal. The loop gain is the return at the network node over the gate, and the gain is the output over the gate at 1 Hz.
- OTA1's noise is its .noise input density, doubled for the differential input and integrated from 10 Hz to 15.625 kHz. It is held against ngspice's own integral within 5 %.
- The range steps the servo's target by 10 mV per side and takes the swing where the gain at 1 Hz falls 6 dB below its value at rest.

At tt, 27 C the bench also runs the schematics' operating point for the hand checks. The DC gain from gm and gds of the pair, load, output device and current source agrees with the bench within 0.01 dB on both OTAs. The unity gain from gm1 and Cc through the feedback divider and the Miller stage's second pole reads 26 % and 28 % high, over the 25 % bound (tests/misses.md).

The fault ota1_stage2_starved (tests/faults/ota1_stage2_starved.patch) cuts OTA1's output current sources from 19 to 5 fingers a side in the table and the schematic. On the schematics at tt, 27 C it takes OTA1's phase margin from 66.0 to 24.6 degrees. signoff counts no catch yet, because the row already fails without it.

## Loop

With ideal OTAs, `python3 -m mocra.loop --corner ss` gives a median SNDR of 74.28 dB at -4 dBFS over 64 records, with OTA1 peaking at 0.291 V and OTA2 at 0.127 V per side. The measured ranges at ss (0.352 V and 0.331 V at the least) are above the plan's 0.35 V and 0.15 V, so C1 and the second integrator's scale in design/dsm.tcl have not moved. mocra/loop.py does not yet take the measured gain and unity gain per corner, and the SNDR cost of the measured OTAs is not run.
