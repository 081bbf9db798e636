# Trim search

The calibration finds each time constant's 5-bit code at the operating temperature. Until the modulator exists, the search bench (mocra/search_bench.py, the bench named search in signoff/trim.toml) builds both integrators of one side around the extracted banks and capacitor arrays and searches them the way the calibration will. The rc rows then read the time constant at the codes found, at internal nodes, so that the search's own error counts against the 3 % window.

## Bench

| part | in the bench |
| --- | --- |
| Rin1, Rdac1, R2, Rdac2 | the extracted trim_in1, trim_dac1, trim_2 and trim_dac2 |
| C1, C2 | the P sides of the extracted c1_a and c1_b in parallel, and of c2 |
| OTA1, OTA2 | benches/trim/ota_model.spice, 50 dB of gain, 10 MHz of unity-gain frequency and a second pole at 40 MHz, output at VDD/2 and VCM |
| leak resistors | one res_xhigh_po device each, 1.32 MOhm and 5.00 MOhm, switched in by an nfet_01v8_lvt at the virtual-ground end |
| resonator | its T of two 2.0 MOhm arms and a 144 kOhm shunt from VCM into the first virtual ground |
| VGT | VDD + 0.45 V, the level the pump holds |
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

Three changes would bring the pulse reading near the gain reading: the DAC resistor's own noise gain in its term, the delay in the slope that is not the OTA's taken out as a design constant read from the extracted banks and arrays, like the noise gain, and the shortfall of trim_dac1's pulse found and either drawn out or counted. They change the calibration's method, which the plan fixes (DR24), and none is made here. The rc rows count the error as it stands.

## Error at the corners

`make check` at 2dd5ba0 (2026-12-25), which runs `signoff run signoff/trim.toml`, printed these codes and errors, with the drift that the codes found at 27 C would leave. Its trim stage ended SIGNOFF PASS with bank_rc_error met at 2.00 % at worst.

| corner | temp (C) | Rin1 C1: code, error, drift | Rdac1 C1: code, error, drift | R2 C2: code, error, drift | Rdac2 C2: code, error, drift |
| --- | --- | --- | --- | --- | --- |
| tt | -40 | 24, +0.50 %, +17.7 % | 24, +0.53 %, +17.8 % | 24, +0.53 %, +17.8 % | 24, +0.60 %, +17.8 % |
| tt | 27 | 19, +0.06 %, +0.1 % | 19, +0.06 %, +0.1 % | 19, +0.10 %, +0.1 % | 19, -0.01 %, 0.0 % |
| tt | 85 | 14, -0.61 %, -13.3 % | 13, +1.86 %, -13.4 % | 14, -0.58 %, -13.3 % | 14, -0.86 %, -13.5 % |
| ss | -40 | 31, +0.33 %, +18.4 % | 31, +0.37 %, +18.5 % | 31, +0.24 %, +18.4 % | 31, +0.60 %, +18.6 % |
| ss | 27 | 27, +0.73 %, +0.7 % | 27, +0.68 %, +0.7 % | 27, +0.64 %, +0.6 % | 27, +0.74 %, +0.7 % |
| ss | 85 | 23, +0.67 %, -12.6 % | 23, +0.55 %, -12.8 % | 23, +0.59 %, -12.8 % | 23, +0.49 %, -12.8 % |
| ff | -40 | 14, -0.32 %, +17.5 % | 14, -0.30 %, +20.1 % | 14, -0.20 %, +17.7 % | 14, -0.36 %, +17.4 % |
| ff | 27 | 7, -0.15 %, -0.2 % | 6, +2.00 %, +2.0 % | 7, -0.04 %, 0.0 % | 7, -0.33 %, -0.3 % |
| ff | 85 | 0, -0.45 %, -13.5 % | 0, -0.47 %, -11.7 % | 0, -0.30 %, -13.4 % | 0, -0.79 %, -13.8 % |

Every time constant lands within 0.9 % of its design value but Rdac1 C1 at tt, 85 C and ff, 27 C. There its search stops one code below Rin1 C1's, on the same bank design and the same C1. At ff, 27 C the pulse reads code 6 1.1 % high and code 7 1.1 % low, and the search keeps code 6. Code 7, which Rin1 C1 reads 0.15 % low, would have been the better choice. The pulse reading's bias of about 1 % low (Method error) decides such near ties, and it costs up to 2 %.

The codes reach both ends of the bank. At ff, 85 C, res and cap low, every time constant takes code 0 and still reads 0.3 % to 0.8 % low, and at ss, -40 C, res and cap high, code 31 and 0.2 % to 0.6 % high, so neither end has a code to spare. The bank's range was set from p_min and p_max with 3 sigma of the resistor's and capacitor's own mismatch on top (docs/trim_bank.md, Spreads). The mismatch samples run at ss at 85 C and ff at -40 C, so no sample has been run at either end of the range. The drift row, a stretch row, is missed at -40 C and 85 C by 12 % to 20 %, as the plan expects of a code found at 27 C (Trim banks). The calibration re-runs at the operating temperature for that reason.

## Mismatch samples

The bank_rc_error_mc row runs 40 fixed-seed samples at each corner, tt at 27 C, ss at 85 C and ff at -40 C. From the same `make check`:

| time constant | corner | samples | least | greatest | sigma | worst, sample, code |
| --- | --- | --- | --- | --- | --- | --- |
| Rin1 C1 | tt | 40 | -0.91 % | +1.38 % | 0.57 % | +1.38 %, 28, 19 |
| Rin1 C1 | ss | 40 | -0.59 % | +1.74 % | 0.55 % | +1.74 %, 39, 23 |
| Rin1 C1 | ff | 40 | -1.09 % | +1.09 % | 0.45 % | -1.09 %, 25, 14 |
| Rdac1 C1 | tt | 40 | -0.48 % | +2.52 % | 0.88 % | +2.52 %, 33, 18 |
| Rdac1 C1 | ss | 40 | -0.70 % | +2.07 % | 0.60 % | +2.07 %, 7, 23 |
| Rdac1 C1 | ff | 40 | -0.41 % | +2.21 % | 0.93 % | +2.21 %, 29, 13 |
| R2 C2 | tt | 40 | -0.71 % | +1.63 % | 0.53 % | +1.63 %, 22, 18 |
| R2 C2 | ss | 40 | -0.96 % | +1.81 % | 0.59 % | +1.81 %, 20, 23 |
| R2 C2 | ff | 40 | -1.17 % | +1.02 % | 0.44 % | -1.17 %, 1, 15 |
| Rdac2 C2 | tt | 40 | -0.94 % | +1.07 % | 0.48 % | +1.07 %, 1, 19 |
| Rdac2 C2 | ss | 40 | -1.57 % | +1.38 % | 0.65 % | -1.57 %, 31, 24 |
| Rdac2 C2 | ff | 40 | -1.28 % | +0.91 % | 0.43 % | -1.28 %, 40, 14 |

The worst of the 480 errors is +2.52 %, Rdac1 C1 in tt sample 33, and none is past 3 %. Rdac1 C1 spreads widest and leans high, for the reason of the table above.

`make mc SAMPLES=300` at 0a07fb5 (2026-12-25) runs the same search on 300 samples at each corner through `signoff sim --samples`, outside CI. It took 1408 s of wall time and 184 CPU-min (10861 s user and 202 s system) on eight cores, and every one of its 900 runs printed four errors:

| time constant | corner | samples | least | greatest | sigma | worst, sample, code |
| --- | --- | --- | --- | --- | --- | --- |
| Rin1 C1 | tt | 300 | -1.12 % | +1.60 % | 0.54 % | +1.60 %, 120, 18 |
| Rin1 C1 | ss | 300 | -1.54 % | +2.35 % | 0.62 % | +2.35 %, 105, 23 |
| Rin1 C1 | ff | 300 | -1.21 % | +1.17 % | 0.45 % | -1.21 %, 276, 14 |
| Rdac1 C1 | tt | 300 | -0.48 % | +2.59 % | 0.85 % | +2.59 %, 79, 18 |
| Rdac1 C1 | ss | 300 | -0.74 % | +2.33 % | 0.65 % | +2.33 %, 145, 22 |
| Rdac1 C1 | ff | 300 | -0.48 % | +2.23 % | 0.91 % | +2.23 %, 127, 13 |
| R2 C2 | tt | 300 | -1.02 % | +1.89 % | 0.58 % | +1.89 %, 66, 19 |
| R2 C2 | ss | 300 | -1.69 % | +2.02 % | 0.64 % | +2.02 %, 205, 23 |
| R2 C2 | ff | 300 | -1.21 % | +1.33 % | 0.48 % | +1.33 %, 248, 13 |
| Rdac2 C2 | tt | 300 | -1.38 % | +1.28 % | 0.52 % | -1.38 %, 88, 19 |
| Rdac2 C2 | ss | 300 | -2.08 % | +1.59 % | 0.66 % | -2.08 %, 282, 24 |
| Rdac2 C2 | ff | 300 | -1.28 % | +1.26 % | 0.45 % | -1.28 %, 40, 14 |

The worst of the 3600 errors is +2.59 %, Rdac1 C1 in tt sample 79, 0.41 % inside the window. The first 40 samples of each corner repeat those of the table above, at the same codes and within 0.001 %. Mismatch takes the worst from 2.00 % at the corners to 2.59 %. The segment study of docs/trim_bank.md predicts more for the banks alone (99th percentile 2.37 % to 2.47 %, worst of 4000 3.17 % to 3.43 %), because it takes each bank's worst over every p from 0.644 to 1.564, while a sample meets the one p of its corner.

The first `make mc SAMPLES=300` run, at 2dd5ba0, is the one in which four samples settled on the operating points of the Search section. Its other 896 runs printed the same codes as the run at 0a07fb5 and the same errors within 0.001 %. With both virtual grounds started at VCM, tt sample 63 reads Rin1 C1 0.49 % high, ff sample 182 0.01 % high, ff sample 188 0.18 % high and ff sample 286 0.69 % low.

## Crossings

`make crossings` at 0a07fb5 (2026-12-25) ran the search once at each crossing of the plan. The ss corner of signoff/trim.limits.toml already runs at 1.08 V, so the plan's ss, -40 C, 1.08 V crossing is the ss corner at -40 C, with VGT at 1.53 V. The transistor corners crossed with the other passive corner come from signoff/trim_crossings.toml.

| corner | temp (C) | VDD (V) | Rin1 C1: code, error | Rdac1 C1: code, error | R2 C2: code, error | Rdac2 C2: code, error |
| --- | --- | --- | --- | --- | --- | --- |
| ss, res and cap high | -40 | 1.08 | 31, +0.33 % | 31, +0.37 % | 31, +0.24 % | 31, +0.60 % |
| ff, res and cap low | 85 | 1.08 | 0, -0.45 % | 0, -0.46 % | 0, -0.30 % | 0, -0.77 % |
| ss, res and cap low | -40 | 1.08 | 14, -0.24 % | 14, -0.27 % | 14, -0.15 % | 14, -0.35 % |
| ss, res and cap low | 27 | 1.08 | 7, -0.06 % | 6, +2.02 % | 7, +0.02 % | 7, -0.32 % |
| ss, res and cap low | 85 | 1.08 | 0, -0.45 % | 0, -0.46 % | 0, -0.30 % | 0, -0.77 % |
| ff, res and cap high | -40 | 1.32 | 31, +0.17 % | 31, +0.32 % | 31, +0.14 % | 31, +0.58 % |
| ff, res and cap high | 27 | 1.32 | 27, +0.57 % | 27, +0.62 % | 27, +0.54 % | 27, +0.72 % |
| ff, res and cap high | 85 | 1.32 | 23, +0.49 % | 23, +0.48 % | 23, +0.47 % | 23, +0.47 % |

Every crossing holds the 3 % window, and none fails, so no crossing row is listed. With the passive corner held, the transistor corner and its supply move the errors by at most 0.19 %, at the same codes: ss with res and cap low lands within 0.09 % of ff, and ff with res and cap high within 0.19 % of ss, because the switches are a small part of each resistor and the OTA is a model. The supply alone, ff at 85 C at 1.08 V against 1.32 V, moves them by at most 0.02 %. The crossings that matter for the OTA, comparator, DAC and VGT pump come with those blocks (plan:proof:corner_crossings in signoff/pending).

## Open and short runs

tests/test_search_faults.py runs the search bench on a copy patched with tests/faults/search_segment_open.patch, which opens the 16 LSB segment of trim_in1 at 85 C, where the code found needs it, and on a copy patched with tests/faults/search_virtual_ground_shorted.patch, which ties the first virtual ground to OTA1's output at 27 C. Both runs end with four finite errors. The same two runs at 0a07fb5, with the test's own commands and inputs, printed Rin1 C1 at +1.13e6 % at code 1 and Rdac1 C1, which shares C1 and the open path's node, at +34.8 % for the open segment, and Rin1 C1 at -35.0 % and Rdac1 C1 at -35.1 %, both at code 31, for the shorted virtual ground. The second integrator's errors stayed those of the unpatched copy, and no run was voided by the virtual-ground window. Each test holds Rin1 C1 beyond 10 %, and the unpatched copy within 3 % at the same temperatures. The dsm fault entries land with the integrators (signoff/pending).

## Processor time

In `make check` at 2dd5ba0, one search of the four codes took 5.9 s to 8.3 s of processor time over the 129 runs of the search rows, against the plan's 30 s a search (DR22). A run away from 27 C searches again at 27 C and reads the time constants at those codes for the drift, so a whole run took 5.9 s to 15.6 s, and the 129 runs took 24.1 CPU-min in all. The whole trim configuration, the bank bench and drc, lvs and pex of seven cells included, took 25.2 CPU-min (1484 s user and 30 s system) in 205 s of wall time on eight cores. The two fault runs took 29.1 s and 11.1 s at 0a07fb5, run four at a time with their unpatched copies, which makes each search slower (10.5 s to 12.0 s). The plan gives 75 CPU-min to these rows and the two trim faults in the finished modulator. The model OTA costs little here, and the two transistor-level OTAs of the extracted modulator will cost more. The slowest search here may grow about three and a half times before it meets the 30 s bound.
