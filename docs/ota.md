# OTA1 and OTA2

Both OTAs are two-stage Miller amplifiers, fully differential, with a pfet_01v8_lvt input pair in its own n-well tied to the tail. The pair's drains are loaded by long nfets, a small part of which take their gates from the common-mode feedback, and each drain drives an nfet common-source output stage whose pfet current source sits on the bias line PB. A Miller capacitor of cap_unit plates joins each output to its first-stage node, with its top plate on the first-stage node. IBIAS sinks 2 uA into an nfet diode. A mirror of half of it sets PB, so every pmirror_finger on PB carries 0.5 uA, and another half feeds PT, the tail's diode. No resistor is used, and every device is nfet_01v8_lvt or pfet_01v8_lvt of L 0.5 um or more.

The common-mode feedback senses the outputs with transistors only, and it moves a small part of each first-stage load:

- Each load is split. Most of its fingers (LA, LB) sit on BN, an nfet diode that a few fingers of the tail's mirror feed with a fixed share of the tail current, so that share follows the tail over corners and temperature. The rest (CA, CB), two fingers a side in OTA1 and one in OTA2, sit on CMG, the feedback's node, whose diode CD is a short nfet (L 1 um) in OTA1 and two long fingers (L 4 um) in OTA2. So the common-mode loop drives only part of each load's current, 11 % to 16 % in OTA1 and 24 % to 30 % in OTA2 over tt, ss and ff on the schematics, and CMG carries little capacitance: the loop crosses unity below the CMG pole and the output pole. Were every load on CMG, CMG would hold about 3 pF of long gates on a diode of about 49 uS, a pole near 2.6 MHz, far under the loop's crossing.
- The tail of each OTA is a mirror of long pfets (pmirror_long, L 4 um) on its own diode PT, which an nfet finger of the bias mirror feeds with 1 uA. Above a few hundred kHz the input common mode follows the outputs through C1 and C2, and a tail in triode turns that into a change of tail current, a second common-mode path of the wrong sense. At ss, -40 C, 1.08 V the long tail keeps 0.18 V (OTA1) and 0.16 V (OTA2) across it on the schematics, near the edge of saturation but with a far higher output resistance than a tail of L 1 um fingers, which would keep about 0.13 V and run in triode.
- OTA1 holds its outputs near VDD/2 with two complementary inverters, one per output, whose shared drain is CMG. A current source on PB (CC) feeds CMG about the current that CD carries at rest, so the inverters pass nearly equal currents and the output common mode sits near their trip point, 0.53 V to 0.67 V over the corners. Its sum over both outputs stays nearly odd about it, so a swing of 0.35 V per side moves the common mode little. The inverters are the reference made inside the block. Their current, and so the loop's gain, rises about tenfold from ss, -40 C to ff, 85 C.
- OTA2 holds its outputs at VCM. Two pfets read the outputs (SA, SB) and two read VCM (SR), all four short (L 1 um) and on one source node SS, which TS feeds with 2 uA from PB. So the sensing current follows IBIAS at every corner; with their sources on VDD the same pfets would see about 0.75 VDD of gate drive, 1 V at ff, 1.32 V. A short mirror (RD, RM) takes SR's share off CMG. CD is long like CA and CB, so that at the loads' need it carries about the 1 uA that CC feeds, and the outputs rest within 17 mV of VCM over the table's corners and temperatures on the extracted cells. Outputs driven high turn SA and SB off, and SR and RM then take all of TS's 2 uA against CC's 1 uA, so CMG is pulled down and the outputs come back rather than latch.
- OTA2's input common-mode loop reads INP and INN against VCM with two pfet pairs, and a matched pair of long nfet sinks on INP and INN takes R2's current from OTA1's output at VDD/2, a quarter of the reference side's current.

The loads' split and OTA2's sensing were sized on the schematics in scratch decks (not kept) that break the common-mode loop at the gates of CA and CB, where a 1e9 H choke keeps the DC point and 1 F brings the test in, with a replica of their gates on CMG whose drain follows XA. There the loop crosses unity at 1.7 MHz to 6.7 MHz with 61 to 75 degrees of margin in OTA1, and at 3.0 MHz to 4.5 MHz with 57 to 76 degrees in OTA2, over tt, ss and ff at -40, 27 and 85 C, the least margin at ss, -40 C in both. The row that holds the loop on the extracted cells is ota_cm_settle (Bench). In scratch runs (not kept) on the extracted cells from 0 V, with 1 us ramps of VDD, VCM and IBIAS, the output common mode settles within 5 mV by 4.4 us at tt, 27 C, ss, 85 C and ff, -40 C. At ss, -40 C both OTAs' outputs first sit at the upper rail for some microseconds, because their inputs follow them through C1 and C2 and cut the pfet pair off, and settle by 8.3 us (OTA1) and 11.1 us (OTA2).

## Sizes

The design table is design/ota.tcl. The arrays below are the layout's, and netlist/ota1.spice and netlist/ota2.spice are written from the same lists by design/schematics.tcl.

| device | leaf (W/L um) | OTA1 fingers a side | OTA2 fingers a side |
| --- | --- | --- | --- |
| input pair | ppair_long (2/2) | 48, in two 8x3 arrays with dummies | 32, in two 8x2 arrays with dummies |
| first-stage loads on BN | nmirror_long (2/4) | 30, in two 8x4 arrays | 14, in two 4x4 arrays |
| first-stage loads on CMG | nmirror_long (2/4) | 2, in the second load array | 1, in the second load array |
| output devices | npair_unit (2/0.5) | 64 | 24 |
| output current sources | pmirror_finger (2/1) | 19 (9.5 uA) | 12 (6 uA) |
| tail | pmirror_long (2/4) | 24 on a diode of 4 (6 uA) | 20 on a diode of 5 (4 uA) |
| BN diode and its feed | nmirror_long, pmirror_long | 12, fed by 4 tail fingers | 2, in the second load array, fed by 1 tail finger |
| CMG diode and its feed | nmirror_finger (2/1) in OTA1, nmirror_long (2/4) in OTA2; pmirror_finger | 4 and 4 | 2, in the sinks array, and 2 |
| Miller capacitor | cap_unit | 4 (0.41 pF) | 2 (0.21 pF) |
| CMFB sense | nmirror_long, pmirror_long in OTA1; pmirror_finger, nmirror_finger in OTA2 | 1 nfet and 3 pfets an output | 1 pfet an output and 2 on VCM, on a tail TS of 4 (2 uA), with a mirror RD, RM of 2 and 2 |
| input common-mode loop | ppair_long, nmirror_long, pmirror_finger | none | 2 pairs of 2, sinks 1 of 4, tails 2 each |

Spare fingers with every terminal on VDD fill two arrays to their rectangles: 4 in OTA1's sources and 2 in OTA2's tail. LVS drops them, and the schematics leave them out.

The long leaves exist for this block. In the sizing runs on scratch decks (not kept), a pair at L 0.5 um left the first stage's gain under 10 at ff, 85 C, where the pair's source rises little above its gate and the pair runs near triode, and loads at L 1 um took most of OTA1's noise budget in flicker noise alone; for the same reason the loads on CMG are long, while OTA1's CD, which carries only common-mode noise, is short. OTA2's CD is long so that its current follows CA and CB. No array of long leaves with more than four rows is more than four wide, because a wider one leaves diffusion more than 15 um from its ring's tap (LU.2, LU.3).

## Figures

These figures come from `signoff run signoff/dsm.toml` on the extracted cells, on the tree committed with this note. Each corner runs at its own supply (tt 1.2 V, ss 1.08 V, ff 1.32 V) and each temperature. The last column is the larger over both OTAs of the output common mode left 2.3 us to 2.8 us after a 10 fC kick on each output, in % of its largest excursion.

| corner | gain OTA1 / OTA2 (dB) | unity gain (MHz) | phase margin by voltage injection at the gate (deg) | OTA1 noise (uV) | range OTA1 / OTA2 (V) | current OTA1 / OTA2 (uA) | common mode left (%) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt, -40 C | 64.88 / 64.92 | 10.91 / 11.84 | 56.1 / 57.0 | 5.24 | 0.421 / 0.383 | 32.7 / 25.6 | 0.00018 |
| tt, 27 C | 63.04 / 62.80 | 9.52 / 10.36 | 54.4 / 55.6 | 6.18 | 0.431 / 0.380 | 36.1 / 27.2 | 0.00038 |
| tt, 85 C | 59.50 / 58.42 | 8.64 / 9.39 | 52.8 / 54.2 | 6.80 | 0.407 / 0.385 | 38.9 / 28.3 | 0.00068 |
| ss, -40 C | 64.38 / 64.63 | 9.20 / 10.07 | 59.7 / 60.6 | 5.35 | 0.360 / 0.332 | 28.7 / 22.5 | 0.0027 |
| ss, 27 C | 63.30 / 63.27 | 8.43 / 9.23 | 58.0 / 58.2 | 6.25 | 0.370 / 0.336 | 31.6 / 24.9 | 0.00049 |
| ss, 85 C | 60.82 / 60.22 | 7.76 / 8.50 | 56.0 / 56.4 | 6.85 | 0.367 / 0.338 | 33.9 / 26.2 | 0.00078 |
| ff, -40 C | 65.03 / 64.97 | 12.38 / 13.38 | 52.0 / 54.2 | 5.17 | 0.490 / 0.426 | 38.8 / 28.2 | 0.00015 |
| ff, 27 C | 62.32 / 61.79 | 10.64 / 11.49 | 50.9 / 52.9 | 6.14 | 0.478 / 0.425 | 42.6 / 29.5 | 0.00031 |
| ff, 85 C | 57.40 / 55.54 | 9.57 / 10.29 | 50.0 / 52.4 | 6.79 | 0.425 / 0.434 | 45.8 / 30.6 | 0.00057 |

The gain (at least 50 dB), OTA1's noise (at most 7.4 uV), both ranges (at least 0.35 V and 0.125 V), the DC point (each virtual ground within 50 mV of VCM, at most 21.7 mV at ss, -40 C) and the common-mode settling (at most 1 %) hold at every corner and temperature of the table; at the fast, hot, low-supply crossing (ff, 85 C, 1.08 V) the gain of both OTAs falls under 50 dB, to 49.83 dB (OTA1) and 45.06 dB (OTA2), and OTA1's range to 0.348 V, in `signoff sim signoff/dsm.toml ota --corner ff --at temp=85 --at vdd=1.08` on the extracted cells. The unity gain misses 10 MHz at 9 of 18 points and the phase margin misses 60 degrees at 17 of 18, so both rows stay in signoff/pending. The phase margins are read by voltage injection alone at the gate (Bench), which overstates the loop's phase margin where the gate loads the network, so they are not the integrators' phase margins. On the schematics the same bench reads 13.1 MHz and, by the same injection, 66.5 degrees for OTA1 and 15.6 MHz and 67.6 degrees for OTA2 at tt, 27 C, so the drawn wiring on the first-stage and output nodes costs about a quarter of OTA1's unity gain and a third of OTA2's. OTA2's input pair of 32 fingers a side, which lowers the pair's source at ss, -40 C and so leaves the tail more room there, adds gate capacitance against C2 and takes about a tenth of OTA2's unity gain. The Miller capacitors and the output current have to be sized again on the extracted cells.

OTA2's second virtual ground sits 10 mV to 56 mV below VCM at R2's code 0 and 32 mV to 62 mV above it at code 31 (icm_error_mv, at most 61.6 mV at ss, -40 C), against 10 mV. The loop's transconductance into the sinks is a quarter of the sensing pairs', which cannot carry R2's current over its 0.63 to 1.6 spread within 10 mV. A fixed sink at the nominal current with the loop correcting only the spread is the next step.

Both OTAs together, each with its 2 uA IBIAS reference, draw 63.3 uA at tt, 27 C, 60.1 uA at ss, 85 C and 67.0 uA at ff, -40 C, the supply row's corners (row supply_current_otas, at most 80 uA). With the 2 uA comparator, the 2 uA DAC and the 3 uA of trim_gate that the plan's current table budgets, the modulator comes to 74.0 uA at ff, -40 C, under its 80 uA. Each OTA still exceeds the plan's 22 uA and 10 uA. At ff, -40 C on the schematics OTA2's 28.2 uA is 14.3 uA in the output current sources, 4.2 uA in the tail, 2.1 uA in the sensing tail TS, 2.1 uA in the input common-mode loop's tails, 1.1 uA in CC, 1.1 uA in PB's diode, 1.3 uA in PT's diode and BN's feed, and the 2 uA reference.

The areas from signoff are 21007 um2 (OTA1) and 18646 um2 (OTA2), against 6000 um2 for both in the plan. The arrays alone take about half of each, and the rest is empty space left by rows of unequal width. The blocks drawn so far already take more than the row's 0.045 mm2 between them, by their signoff areas.

## Bench

The ota bench (mocra/benches/ota_bench.py) loads OTA1 with C1 from each output to the opposite input, Rin1, Rdac1 and the resonator's T from VCM, and R2 into VCM. OTA2 takes C2, R2 from VDD/2 and Rdac2 from VCM on its inputs, and the resonator's T and 20 fF of comparator input on its outputs. The bench elements are noiseless and at design/dsm.tcl's values.

- A servo through a 1e9 s low-pass holds the outputs' difference in DC and is gone in AC. The operating point is checked first: every output inside the rails by 50 mV, each virtual ground against VCM (row ota_dc_point, at most 50 mV).
- A voltage source in series with each gate injects the test signal. The loop gain is read as the return at the network node over the gate, and the gain is the output over the gate at 1 Hz. Voltage injection alone gives the loop gain only where the gate's impedance is far above the network's; near the crossover C1 or C2 in series with the OTA's output is not small against the gate, so the phase margin read this way overstates the loop's, while the unity-gain frequency stands.
- OTA1's noise is its .noise input density, doubled for the differential input and integrated from 10 Hz to 15.625 kHz. It is held against ngspice's own integral within 5 %.
- The range steps the servo's target by 10 mV per side and takes the swing where the gain at 1 Hz falls 6 dB below its value at rest.
- The operating point's current from VDD, with the 2 uA IBIAS reference, is printed for each OTA (idd_ua) and for both together (otas_idd_ua, row supply_current_otas).
- A transient from the DC point, with the servo frozen, puts 10 fC on each output at 0.2 us (2 uA for 5 ns) and reads the output common mode over the last 0.5 us of a 3 us run, 2.3 us to 2.8 us after the kick, against its largest excursion after the kick, both from its mean before the kick (cm_residue_pct, row ota_cm_settle, at most 1 %). A stable loop leaves almost nothing; an unstable one leaves all of it. The measure is held in tests/test_ota_bench.py to the share e^(-2.3 us / tau) that a decay of time constant tau leaves by hand. At tt, 27 C a second simulation checks the transient itself: the outputs' common-mode impedance from an AC run on a grid of 250 kHz to 1 GHz, turned into the kick's response, must follow the transient within 10 % of its peak over the first microsecond. On the extracted cells at tt, 27 C it does within 1.7 % (OTA1, 7.66 mV peak) and 2.7 % (OTA2, 12.64 mV peak), in `signoff run signoff/dsm.toml`. On the schematics, where the peaks are larger, the bench alone reads 5.1 % (OTA1, 10.77 mV) and 9.4 % (OTA2, 18.62 mV); OTA2's gap falls to 4.7 % and 2.3 % with a half and a quarter of the charge (scratch runs, not kept), so it is the common-mode loop's curvature and not the reading.

At tt, 27 C the bench also runs the schematics' operating point for the hand checks. The DC gain from gm and gds of the pair, load, output device and current source agrees with the bench within 0.01 dB on both OTAs. The VDD current as IBIAS and the drain currents of every device whose source is on VDD must agree with the bench's within 5 %; run alone on the schematics it agrees to 0.01 uA on both (36.10 uA and 27.19 uA). The unity gain from gm1 and Cc through the feedback divider and the Miller stage's second pole reads 26 % and 28 % high, over the 25 % bound (tests/misses.md).

The fault ota1_stage2_starved (tests/faults/ota1_stage2_starved.patch) cuts OTA1's output current sources from 19 to 5 fingers a side in the table and the schematic. On the schematics at tt, 27 C it takes the phase margin read by voltage injection at OTA1's gate from 66.5 to 25.7 degrees, which overstates the integrator's own margin with and without the fault. signoff counts no catch yet, because the row already fails without it.

## Loop

With ideal OTAs, `python3 -m mocra.loop --corner ss` gives a median SNDR of 74.28 dB at -4 dBFS over 64 records, with OTA1 peaking at 0.291 V and OTA2 at 0.127 V per side. The measured ranges at ss (0.360 V and 0.332 V at the least) are above the plan's 0.35 V and 0.15 V, so C1 and the second integrator's scale in design/dsm.tcl have not moved. mocra/loop.py does not yet take the measured gain and unity gain per corner, and the SNDR cost of the measured OTAs is not run.
