# Trim search

The calibration finds each time constant's 5-bit code at the operating temperature. Until the modulator exists, the search bench (mocra/benches/search_bench.py, the bench named search in signoff/trim.toml) builds both integrators of one side around the extracted banks and capacitor arrays and searches them the way the calibration will. The rc rows then read the time constant at the codes found, at internal nodes, so that the search's own error counts against the 3 % window.

## Bench

| part | in the bench |
| --- | --- |
| Rin1, Rdac1, R2, Rdac2 | the extracted trim_in1, trim_dac1, trim_2 and trim_dac2 |
| C1, C2 | the P sides of the extracted c1_a and c1_b in parallel, and of c2 |
| OTA1, OTA2 | benches/trim/ota_model.spice, 50 dB of gain, 10 MHz of unity-gain frequency and a second pole at 40 MHz, output at VDD/2 and VCM |
| leak resistors | one res_xhigh_po device each, 1.32 MOhm and 5.00 MOhm, tied to the virtual ground without the test switch that the integrator will have (Search) |
| resonator | its T of two 2.0 MOhm arms and a 144 kOhm shunt from VCM into the first virtual ground |
| VGT | VDD + 0.45 V, the level the plan gives the pump (the bank bench runs at the rows' floor instead) |
| VCM | VDD/4 |

The OTA model, the sources and the leak and resonator devices live in the bench only. The three parameters of the OTA model sit at the top of its file, so that the real OTA's figures can replace them.

The bench has no model of OTA2's input common-mode loop (DR26). R2's far end rests at VDD/2 and the second virtual ground at VCM, so R2's DC current, about 0.24 uA at tt, flows through the 5 MOhm leak, and OTA2's output rests near -0.94 V, a point that the linear model follows and a real OTA could not reach. One probe sank 0.241 uA at the second virtual ground with a DC current source, as the loop will, in the tt, 27 C deck of `make check` at 2dd5ba0: every reading of the search moved by less than 0.01 %, and the codes stayed. The real OTA2 replaces the model and the probe together.

ngspice 45 leaves the kit's res_xhigh_po body flat over temperature (tests/misses.md). The bench therefore draws every resistor body in its copy of the netlist longer or shorter by the model card's tc1 and tc2 at the run's temperature, so that the banks see the spread that design/spreads.tcl assumes. The heads keep ngspice's own temperature term.

## Capacitor arrays

C1 and C2 are tiled from cap_unit with both sides' units in one array, P and N in centroid order, in a ptap ring. C1's 41 units a side do not fit one 8x8 array, so it takes two arrays whose P groups, and N groups, are joined.

| array | units | P and N a side | area (um2) |
| --- | --- | --- | --- |
| c1_a | 6x7 | 21 | 5765 |
| c1_b | 5x8 | 20 | 5497 |
| c2 | 6x6 | 18 | 5099 |

design/banks.tcl holds the split and checks it against C1's and C2's unit counts in design/dsm.tcl, and design/schematics.tcl writes their schematics in netlist/. All three pass drc, lvs and pex in signoff/trim.toml, and the areas are signoff's. C1 takes 11262 um2 for both sides against the plan's 5200 um2, because cap_unit cannot abut (a column pitch of 8.6 um and 0.6 um between rows, DR12) and each array has its own ring. At tt, 27 C the bench reads C1 as 4.269 pF and C2 as 1.874 pF, both 1.8 % over 41 and 18 units by the MIM card (4.192 pF and 1.840 pF), from the arrays' wiring between the plates. The design table counts 103.18 fF a unit, so C1 sits 0.9 % over its 4.230 pF.

## Search

Rin1 C1 and R2 C2 are read from the integrator's gain at 100 kHz and 300 kHz in test mode, with the DAC resting at VCM. The time constant is Im(1/H) over w, less the OTA's term, which is the noise gain at the virtual ground times the w^2 slope of Re(1/H) over the time constant (DR24). While these two are searched, the DAC banks wait at their nominal codes, so that the noise gain is near the design's.

Rdac1 C1 and Rdac2 C2 are read from a transient with the RZ pulse and an alternating decision. The bench samples the output once a period, a quarter period after each pulse, and takes the step of the periodic wave from four samples, which cancels a slow settling drift. The leak's time constant comes from Re(1/H) and Im(1/H) of the gain reading at the code found. The step then gives the time constant, with the leak's decay between pulses and during each pulse taken out and the OTA's term removed as in the gain reading. The drive sits at VCM at the start of each transient, which is the mean of the alternating pulses, so that ten periods settle the wave.

Each search is binary from the MSB. It keeps a bit when the time constant with that bit set is still at or above the design value, and then reads the next code up and keeps whichever of the two is nearer. That is seven readings a code, eight for the gain readings with the one that gives the leak. The gates are changed with alter, and all four searches of a run share one ngspice session.

The OTA model's output has no rails, so an operating point can have more than one solution. In the first `make mc SAMPLES=300` run, the operating point of the R readings settled in two of 900 runs (tt sample 63 and ff sample 182) with the first virtual ground above VGT, at 2.47 V in sample 63, every switch on it open and OTA1's output at -687 V, so the DC reading came out negative and the run failed. In ff samples 188 and 286 it settled with the ground below VSS, at -0.70 V and OTA1's output at +327 V in sample 286, and the runs printed Rin1 C1 and Rdac1 C1 about 44 % low, which the mc row would have failed but which the bench did not stop. A real OTA reaches neither point. The deck now starts both virtual grounds at VCM with .nodeset, and the bench voids a run in which any operating point of the R readings holds a virtual ground more than 50 mV from VCM. In tt sample 63 re-run with the start, the six points sit within 12.1 mV of VCM, the farthest where the DAC resistor's far end is at VDD and the leak carries its whole current. The four samples read as their neighbours do with that start (Mismatch samples).

The first `make mc SAMPLES=300` run on the banks with L 0.35 um switches found the same kind of point at the search's own readings, which that window did not cover. ff sample 285 settled the first gain reading with the first virtual ground at 3.22 V and OTA1's output at -913 V, so every reading of Rin1 C1 was 1035 us and the run printed -43.2 %, and tt sample 152 printed -36.1 % with the ground at 0.87 V. The bench now echoes both virtual grounds at the operating point of every search reading, with an op after each AC analysis, which starts from the analysis' own solution and lands on it again, and at the start of each transient, and it voids the run when either is more than 50 mV from VCM. That window then found a third case among the samples of the rows, ff sample 20, whose search at 27 C for the drift had settled at 3.34 V at every gain reading and printed a drift for codes that were never the circuit's. Three remedies were tried on those samples:

- a smooth output rail on the OTA model, 10 V and then 5.5 V either side of its common mode, removed the first two and settled ff sample 20 at 3.38 V;
- finding every operating point by source stepping alone removed all three, but put the R readings at tt, -40 C on a point where Rdac2 read negative;
- tying each leak resistor to its virtual ground without the bench's test switch removed all three and changed nothing at the corners.

In every such point the first virtual ground sat above VGT less a threshold, so the leak switch was open and OTA1 had no DC feedback, which a real OTA with its output inside the rails could not reach. The bench therefore takes the third remedy and keeps both windows. The switch is 0.1 % of the leak when closed, the rows' corners read the same codes and errors to the printed digit with and without it, and the three samples now read Rin1 C1 at -0.27 % (tt 152), -0.76 % (ff 285) and -1.04 % (ff 20), on new mismatch draws, because the bench lost two devices. The integrators will carry their own switches with the real OTAs.

At the codes found, each resistor is read in DC between its far end and the virtual ground, switches included, with the far end 10 mV above its rest, and each capacitor from the AC current through it at 100 kHz. A DAC resistor is also read from the charge of one pulse, with its far end at VDD and at VSS, and its rc_error_pct takes the larger error of the two. rc_drift_pct is the error at the run's temperature with the codes found at 27 C. At tt, 27 C the bench holds Rin1 C1 at its code against a hand value from the extracted devices and units by the kit's model cards, and stops beyond 1 %.

## Method error

The gain reading and the pulse reading each remove the OTA's term, the noise gain over the unity-gain frequency, with the OTA's delay taken from the w^2 slope of Re(1/H) over the time constant (DR24). That slope also holds delay that is not the OTA's, the driven bank's own among it (its resistance times its internal capacitance over six), and the calibration cannot tell the two apart at two frequencies. The figures below are from the tt, 27 C deck of `make check` at 2dd5ba0, without mismatch, with the terms echoed from the same ngspice session, and from copies of it with other elements in place of the OTA model or the banks.

| reading | against R C at internal nodes | what makes it |
| --- | --- | --- |
| Rin1 C1, gain | -0.28 % | slope over tau 19.65 ns against the model's 1/wu of 15.92 ns, so 3.7 ns that the OTA does not make, counted at the noise gain |
| R2 C2, gain | -0.24 % | slope over tau 23.90 ns, 8.0 ns over 1/wu; 6.0 ns of it stays with a 100 dB, 10 GHz OTA in place of the model |
| Rdac1 C1, pulse | -1.03 % | the pulse, less the OTA's 38.2 ns by the noise gain, lands 5.3 ns short of R C (-0.38 %), and the correction takes 47.3 ns, 9.1 ns too much, from the 3.7 ns in the slope (-0.65 %) |
| Rdac2 C2, pulse | +0.04 % | the pulse lands 1.4 ns short; the correction takes R2's noise gain of 1.88 where Rdac2's is 2.99 (17.7 ns too little) and the 8.0 ns in the slope at 1.88 (15.0 ns too much) |

With ideal resistors and an ideal capacitor in place of trim_2, trim_dac2 and c2, and the 100 dB, 10 GHz OTA, the pulse reading lands within 0.01 % and the gain reading within 0.001 % of R C. So the step formula and the leak terms hold, and the errors above come from the extracted banks and arrays and the OTA term. The pulse through trim_dac1 falls 0.38 % short of its DC resistance, against 0.04 % through trim_dac2. Why has not been run down; its wider switches at a sixth of the resistance are one candidate. Rdac1 C1 takes no error from the noise gain, because Rdac1 equals Rin1. Rdac2 C2 reads close only because two errors cancel, and the wrong gain is a listed miss (tests/misses.md).

The switches at L 0.35 um carry more capacitance on every bank node than those at L 0.15 um (trim_2's gate area went from 0.3 um2 to 1.4 um2 a switch, trim_dac1's from 1.8 um2 to 7.0 um2), and every reading's bias grew with it. From the tt, 27 C run of `signoff run signoff/trim.toml` on the redrawn banks, with each reading at the code found against R C read at internal nodes:

| reading | L 0.15 um switches (2dd5ba0) | L 0.35 um switches |
| --- | --- | --- |
| Rin1 C1, gain | -0.28 % | -0.46 % |
| R2 C2, gain | -0.24 % | -0.58 % |
| Rdac1 C1, pulse | -1.03 % | -1.33 % |
| Rdac2 C2, pulse | +0.04 % | +0.20 % |

The decomposition above was not repeated on the redrawn banks. A copy with trim_dac1's switches at W 12 um instead of W 20 um read Rdac1 C1 at -1.20 %, so 0.17 % of the growth comes with the longer gates and 0.13 % with the wider ones.

Three changes would bring the pulse reading near the gain reading: the DAC resistor's own noise gain in its term, the delay in the slope that is not the OTA's taken out as a design constant read from the extracted banks and arrays, like the noise gain, and the shortfall of trim_dac1's pulse found and either drawn out or counted. They change the calibration's method, which the plan fixes (DR24), and none is made here. The rc rows count the error as it stands.

## Error at the corners

`signoff run signoff/trim.toml` on the banks with L 0.35 um switches (at 5ee90f0) printed these codes and errors, with the drift that the codes found at 27 C would leave. It ended SIGNOFF PASS with bank_rc_error met at 2.25 % at worst.

| corner | temp (C) | Rin1 C1: code, error, drift | Rdac1 C1: code, error, drift | R2 C2: code, error, drift | Rdac2 C2: code, error, drift |
| --- | --- | --- | --- | --- | --- |
| tt | -40 | 24, +0.43 %, +17.6 % | 24, +0.52 %, +17.8 % | 24, +0.51 %, +17.8 % | 24, +0.60 %, +17.8 % |
| tt | 27 | 19, +0.04 %, +0.0 % | 19, +0.05 %, +0.0 % | 19, +0.08 %, +0.1 % | 19, -0.01 %, -0.0 % |
| tt | 85 | 14, -0.54 %, -13.2 % | 13, +1.85 %, -13.4 % | 14, -0.59 %, -13.3 % | 14, -0.85 %, -13.5 % |
| ss | -40 | 31, +0.04 %, +18.2 % | 31, +0.33 %, +18.5 % | 31, +0.17 %, +18.4 % | 31, +0.57 %, +18.6 % |
| ss | 27 | 27, +0.68 %, +0.7 % | 27, +0.66 %, +0.7 % | 27, +0.59 %, +0.6 % | 27, +0.74 %, +0.7 % |
| ss | 85 | 23, +0.76 %, -12.5 % | 23, +0.53 %, -12.8 % | 23, +0.54 %, -12.8 % | 23, +0.50 %, -12.8 % |
| ff | -40 | 14, -0.40 %, +17.4 % | 13, +2.25 %, +20.1 % | 14, -0.21 %, +17.7 % | 14, -0.37 %, +17.4 % |
| ff | 27 | 7, -0.17 %, -0.2 % | 6, +1.99 %, +2.0 % | 7, -0.05 %, -0.0 % | 7, -0.33 %, -0.3 % |
| ff | 85 | 0, -0.45 %, -13.4 % | 0, -0.48 %, -11.7 % | 0, -0.31 %, -13.4 % | 0, -0.77 %, -13.7 % |

Every time constant lands within 0.9 % of its design value but Rdac1 C1 at tt, 85 C, ff, -40 C and ff, 27 C. There its search stops one code below Rin1 C1's, on the same bank design and the same C1. At ff, -40 C the pulse reads code 13 1.1 % high and code 14 1.4 % low, and the search keeps code 13, which reads +2.25 % at internal nodes, where code 14 would have left about -0.4 %, as Rin1 C1 does. The pulse reading's bias of about 1.3 % low (Method error) decides such near ties, and it costs up to 2.25 %. With the L 0.15 um switches (2dd5ba0) the same search kept code 14 at ff, -40 C (-0.30 %) and the worst was +2.00 % at ff, 27 C. A copy with trim_dac1's switches at W 12 um kept code 13 there too (+2.22 %), so the longer gates, not the width, moved that tie.

The codes reach both ends of the bank. At ff, 85 C, res and cap low, every time constant takes code 0 and still reads 0.3 % to 0.8 % low, and at ss, -40 C, res and cap high, code 31 and 0.04 % to 0.6 % high, so neither end has a code to spare. The bank's range was set from p_min and p_max with 3 sigma of the resistor's and capacitor's own mismatch on top (docs/trim_bank.md, Spreads). The mismatch samples run at ss at 85 C and ff at -40 C, so no sample has been run at either end of the range. The drift row, a stretch row, is missed at -40 C and 85 C by 12 % to 20 %, as the plan expects of a code found at 27 C (Trim banks). The calibration re-runs at the operating temperature for that reason.

## Mismatch samples

The bank_rc_error_mc row runs 40 fixed-seed samples at each corner, tt at 27 C, ss at 85 C and ff at -40 C. From the same run:

| time constant | corner | samples | least | greatest | sigma | worst, sample, code |
| --- | --- | --- | --- | --- | --- | --- |
| Rin1 C1 | tt | 40 | -0.86 % | +1.95 % | 0.63 % | +1.95 %, 40, 18 |
| Rin1 C1 | ss | 40 | -0.71 % | +2.14 % | 0.60 % | +2.14 %, 19, 22 |
| Rin1 C1 | ff | 40 | -1.16 % | +1.30 % | 0.56 % | +1.30 %, 9, 13 |
| Rdac1 C1 | tt | 40 | -0.08 % | +2.74 % | 1.07 % | +2.74 %, 36, 18 |
| Rdac1 C1 | ss | 40 | -0.45 % | +2.70 % | 0.65 % | +2.70 %, 1, 22 |
| Rdac1 C1 | ff | 40 | -0.21 % | +2.35 % | 0.85 % | +2.35 %, 10, 13 |
| R2 C2 | tt | 40 | -0.76 % | +1.88 % | 0.70 % | +1.88 %, 10, 18 |
| R2 C2 | ss | 40 | -0.79 % | +2.00 % | 0.69 % | +2.00 %, 12, 22 |
| R2 C2 | ff | 40 | -1.04 % | +1.45 % | 0.63 % | +1.45 %, 28, 13 |
| Rdac2 C2 | tt | 40 | -0.96 % | +0.92 % | 0.49 % | -0.96 %, 30, 19 |
| Rdac2 C2 | ss | 40 | -2.09 % | +1.22 % | 0.80 % | -2.09 %, 38, 24 |
| Rdac2 C2 | ff | 40 | -1.08 % | +1.49 % | 0.51 % | +1.49 %, 2, 13 |

The worst of the 480 errors is +2.74 %, Rdac1 C1 in tt sample 36, and none is past 3 %, nine past 2.5 %. With the L 0.15 um switches the worst was +2.52 % (2dd5ba0). The samples are not the same draws as there, because the banks' switches and the bench's own devices changed (Search), which moves the kit's mismatch draws onto other devices. Their spread is that of the quantisation, the error wrapping around a code's step as mismatch moves p, and the gain readings' larger bias now decides more near ties the wrong way. In tt sample 40 Rin1 C1 read code 18 at 1.47 % high and code 19 at 1.51 % low, kept code 18, and reads +1.95 % at internal nodes, where code 19 would have left about -1.0 %.

`make mc SAMPLES=300` runs the same search on 300 samples at each corner through `signoff sim --samples`, outside CI. On the banks with L 0.35 um switches and the bench as it now stands (at 5ee90f0) it took 1291 s of wall time and 169 CPU-min (9948 s user and 188 s system) on eight cores, and every one of its 900 runs printed four errors:

| time constant | corner | samples | least | greatest | sigma | worst, sample, code |
| --- | --- | --- | --- | --- | --- | --- |
| Rin1 C1 | tt | 300 | -1.01 % | +1.95 % | 0.58 % | +1.95 %, 40, 18 |
| Rin1 C1 | ss | 300 | -0.82 % | +2.37 % | 0.61 % | +2.37 %, 72, 23 |
| Rin1 C1 | ff | 300 | -1.33 % | +1.30 % | 0.50 % | -1.33 %, 284, 14 |
| Rdac1 C1 | tt | 300 | -0.15 % | +2.91 % | 1.03 % | +2.91 %, 226, 18 |
| Rdac1 C1 | ss | 300 | -0.61 % | +2.72 % | 0.69 % | +2.72 %, 288, 22 |
| Rdac1 C1 | ff | 300 | -0.25 % | +2.48 % | 0.90 % | +2.48 %, 245, 13 |
| R2 C2 | tt | 300 | -0.86 % | +2.21 % | 0.66 % | +2.21 %, 220, 19 |
| R2 C2 | ss | 300 | -1.45 % | +2.45 % | 0.69 % | +2.45 %, 68, 23 |
| R2 C2 | ff | 300 | -1.11 % | +1.45 % | 0.52 % | +1.45 %, 28, 13 |
| Rdac2 C2 | tt | 300 | -1.41 % | +1.08 % | 0.49 % | -1.41 %, 260, 19 |
| Rdac2 C2 | ss | 300 | -2.43 % | +1.38 % | 0.80 % | -2.43 %, 252, 24 |
| Rdac2 C2 | ff | 300 | -1.11 % | +1.49 % | 0.49 % | +1.49 %, 2, 13 |

The worst of the 3600 errors is +2.91 %, Rdac1 C1 in tt sample 226, 0.09 % inside the window, and 52 are past 2.5 %. There the pulse read code 18 1.51 % high and code 19 1.53 % low, and the search kept code 18, where code 19 would have left about -0.2 %. The first 40 samples of each corner repeat those of the table above, at the same codes and errors. With the L 0.15 um switches the worst was +2.59 % (`make mc SAMPLES=300` at 0a07fb5), and the 0.3 % more comes with the larger reading bias (Method error), which decides more near ties the wrong way. The segment study of docs/trim_bank.md predicts more for the banks alone (99th percentile 2.37 % to 2.47 %, worst of 4000 3.17 % to 3.43 %), because it takes each bank's worst over every p from 0.644 to 1.564, while a sample meets the one p of its corner.

The first `make mc SAMPLES=300` run on the L 0.35 um switches is the one in which two samples settled on a point of the OTA model (Search). Its samples are not those of the table, because the bench's devices changed after it.

## Crossings

`make crossings` ran the search once at each crossing of the plan, on the banks with L 0.35 um switches (at 5ee90f0). The ss corner of signoff/trim.limits.toml already runs at 1.08 V, so the plan's ss, -40 C, 1.08 V crossing is the ss corner at -40 C, with VGT at 1.53 V. The transistor corners crossed with the other passive corner come from signoff/trim_crossings.toml.

| corner | temp (C) | VDD (V) | Rin1 C1: code, error | Rdac1 C1: code, error | R2 C2: code, error | Rdac2 C2: code, error |
| --- | --- | --- | --- | --- | --- | --- |
| ss, res and cap high | -40 | 1.08 | 31, +0.04 % | 31, +0.33 % | 31, +0.17 % | 31, +0.57 % |
| ff, res and cap low | 85 | 1.08 | 0, -0.45 % | 0, -0.47 % | 0, -0.30 % | 0, -0.75 % |
| ss, res and cap low | -40 | 1.08 | 14, -0.30 % | 13, +2.27 % | 14, -0.18 % | 14, -0.36 % |
| ss, res and cap low | 27 | 1.08 | 7, -0.04 % | 6, +2.01 % | 7, -0.01 % | 7, -0.32 % |
| ss, res and cap low | 85 | 1.08 | 0, -0.45 % | 0, -0.47 % | 0, -0.30 % | 0, -0.75 % |
| ff, res and cap high | -40 | 1.32 | 31, -0.17 % | 31, +0.29 % | 31, +0.11 % | 31, +0.55 % |
| ff, res and cap high | 27 | 1.32 | 27, +0.46 % | 27, +0.61 % | 27, +0.52 % | 27, +0.72 % |
| ff, res and cap high | 85 | 1.32 | 23, +0.50 % | 23, +0.47 % | 23, +0.46 % | 23, +0.47 % |

Every crossing holds the 3 % window, and none fails, so no crossing row is listed. The worst, +2.27 % at ss with res and cap low at -40 C, is the near tie of Rdac1 C1 that ff, -40 C has in the rows, at the same codes. With the passive corner held, the transistor corner and its supply move the errors by at most 0.26 %, at the same codes, because the switches are a small part of each resistor and the OTA is a model. The crossings that matter for the OTA, comparator, DAC and VGT pump come with those blocks (plan:proof:corner_crossings in signoff/pending). The bank bench at the ff, 85 C, 1.08 V crossing is in docs/trim_bank.md (Switches).

## Open and short runs

tests/test_search_faults.py runs the search bench on a copy patched with tests/faults/search_segment_open.patch, which opens the 16 LSB segment of trim_in1 at 85 C, where the code found needs it, and on a copy patched with tests/faults/search_virtual_ground_shorted.patch, which ties the first virtual ground to OTA1's output at 27 C. Both runs end with four finite errors. The same two runs on the banks with L 0.35 um switches, with the test's own commands and inputs, printed Rin1 C1 at +1.26e6 % at code 1 and Rdac1 C1, which shares C1 and the open path's node, at +34.8 % for the open segment, and Rin1 C1 at -35.1 % and Rdac1 C1 at -35.1 %, both at code 31, for the shorted virtual ground. The second integrator's errors stayed those of the unpatched copy, and no run was voided by either virtual-ground window. Each test holds Rin1 C1 beyond 10 %, and the unpatched copy within 3 % at the same temperatures. The dsm fault entries land with the integrators (signoff/pending).

## Processor time

In `make check` on the banks with L 0.35 um switches (at 5ee90f0), one search of the four codes took 5.5 s to 7.5 s of processor time over the 129 runs of the search rows, against the plan's 30 s a search (DR22). A run away from 27 C searches again at 27 C and reads the time constants at those codes for the drift, so a whole run took 5.6 s to 14.1 s, and the 129 runs took 22.3 CPU-min in all. The whole trim configuration, the bank bench and drc, lvs and pex of seven cells included, took 23.3 CPU-min (1371 s user and 28 s system) in 187 s of wall time on eight cores. The extra op that echoes the virtual grounds at each gain reading is part of these figures. The plan gives 50 CPU-min to the rc rows and the two trim faults in the finished modulator. The model OTA costs little here, and the two transistor-level OTAs of the extracted modulator will cost more. The slowest search here may grow about four times before it meets the 30 s bound.
