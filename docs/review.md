# Review table

Each finding of the design review (DR1 to DR30) is listed with the test or run that answers it and where that stands. A row that says "not built yet" names the part of the work that will answer it. The cases of the second review are in docs/second_review.md.

| id | finding | test or run that answers it | status |
| --- | --- | --- | --- |
| DR1 | Virtual grounds near mid-supply leave lvt switches with no overdrive at ss, -40 C, 1.08 V | thresholds of the transistor leaves at 100 nA per square, then the loop bench's common-mode range of each virtual ground, and the trim bench at ss, -40 C | first evidence from `make char` (docs/leaf_characterisation.md): at ss, -40 C, 1.08 V the nfet pair finger (W 2 um, L 0.5 um) reaches 100 nA per square at 0.551 V and the pfet pair finger at 0.598 V, and the nfet finger's on-resistance at 0.54 V of gate voltage is 128 kOhm against 4.2 kOhm at 0.78 V; the trim bank and loop benches are not built yet |
| DR2 | DAC-bank switches lose gate drive during each pulse | trim bench with a transient RZ pulse at the real drive levels for every code the search visits | not built yet (trim bank and integrators) |
| DR3 | Flicker noise left out, and trnoise does not repeat | static case of the first integrator against .noise, with trrandom sources and a trnoise second simulation | not built yet (noise sizing, with the modulator) |
| DR4 | The Hann window spreads DC into the noise bins | spectrum.py test with a -40 dBFS DC offset | tests/test_spectrum.py: a -40 dBFS offset moves the SNDR of a tone in white noise by less than 0.1 dB, because bins 0 to 2 are left out |
| DR5 | Quantisation noise is the largest term | loop.py's ideal floor, the loop bench's model_gap row | with the resonator's zeros at 1/sqrt(3) of the band edge, `python3 -m mocra.loop --doc docs/loop.md` puts the median of 64 records at 74.3 dB at ss and -4 dBFS with ideal OTAs, and 72.6 dB with 27 uV of circuit noise in band (least record 67.9 dB); the loop bench is not built yet (modulator) |
| DR6 | Block schematics must not come from the tilers, and LVS does not compare resistor bodies | hand-written block schematics, layout_reader.py's test of a segment one unit short, and the res_tiles bench | the layout reader counts every group's units along its series chain from the GDS and its test removes one unit of a chain and names the break; res_tiles holds the extracted 8x8 string to the emitted one at tt, ss and ff (0 %) and to 64 units by hand within 1 % at tt (docs/tiler.md). Block schematics are not built yet (trim bank) |
| DR7 | One shared 5-bit code cannot hold 3 % | make spreads, and rc_error_mc over 40 samples at every corner | `make spreads` puts p of the four time constants between 0.633 and 1.591, with the body's temperature term taken from the model card because ngspice applies none (tests/misses.md). Over that range the best plain series 5-bit bank leaves 2.2 % of quantisation, and shunt arrangements under 0.1 % less at five to thirty times the resistor area (`python3 -m mocra.arrangement`); with one device a segment, segment mismatch brings the worst of 4000 banks to about 2.4 % on 1.0 um segments (`python3 -m mocra.unit_mismatch --device`, docs/trim_bank.md). The banks and rc_error_mc are not built yet |
| DR8 | The trim faults could void runs instead of failing rows | the trim bench run on an open segment and a shorted capacitor, printing a number in both | not built yet (integrators) |
| DR9 | The locked pending list had no room for phase 2 | none in the project | kept by the lock |
| DR10 | A one-time calibration does not hold over temperature | rc_drift row at -40, 27 and 85 C | not built yet (trim bank) |
| DR11 | CI time and memory did not fit | .ci/run prints the wall time, processor time and peak memory of every stage; the resistor unit is sized for 18 to 27 units a resistor; a CI list of 7 sizes a tiler | stage lines printed on every run. The CI list holds 7 sizes of each of the six tiled leaves and the two dummy 1x1 arrays, 44 cells. On a clean clone of 6194cae (bash .ci/run, empty HOME) CI took 68 s of wall time, and its signoff arrays stage, with drc, lvs, pex and the res_spacing_cut fault, took 15.7 s of wall time and 42 s of processor time with a peak of 426 MB. All 64 sizes are run by `make arrays-all` outside CI |
| DR12 | The area plan undercounted capacitors and switches | area row on every landing, per-block area table in the datasheet | cap_unit is 103 fF on an 8.0 um pitch, but a capacitor array cannot abut it: the kit's capm.2b wants 1.2 um between bottom plates and Magic's capm.11 wants 1.34 um from a capm to unrelated metal3, so the tiler sets the cap columns 8.6 um apart and strap channels between the rows. The two-group cap_r8c8 takes 8627 um2 inside its ring for 64 units, 2.1 times the bare units, against the architecture's 5200 um2 for C1's 80 units (docs/tiler.md); the area row is not built yet (modulator) |
| DR13 | The common-centroid rule was stated for odd totals | Tcl test of the residual, layout_reader.py test of an off-centre group | the tiler places every two-group split to the least residual that parity allows, and tests/tcl/tiler_arrays.test holds 1:7 in 2x4, 4:5 in 3x3, 7:7 in 2x7, 1:1 in 1x2, both orders of 3:5, a swapped pair and every split of nine shapes to it; the layout reader holds every CI array's traced groups to the same bound, and its tests fail a swapped pair and an off-centre group (docs/tiler.md) |
| DR14 | No calibration can reach the four trim codes through dsm's pins | the trim bench on the extracted dsm, driving only its pins (TEST, DFORCE, AT1P/N, AT2P/N) | not built yet (integrators, dsm) |
| DR15 | A DAC time constant can pass in AC while its bank opens under the pulse | the trim bench at every corner and at the ss, -40 C, 1.08 V crossing, taking the larger of the pulse and AC errors | not built yet (trim bank) |
| DR16 | The noise total of 50 uV sat 0.7 dB, not 10 dB, under the quantisation floor | the static noise case against .noise, and the loop bench's SNDR at ss | not built yet (noise sizing, modulator). design/dsm.tcl sizes Rin1 and Rdac1 at 330 kOhm under the 354 kOhm that 60 % of 27 uV allows at 85 C, and the resonator's arms at 2.0 MOhm for 5 % |
| DR17 | OTA2's output common mode and the comparator's input pair did not match | the comparator bench at VCM at every corner and the crossing | not built yet (comparator) |
| DR18 | The integrator outputs could not swing around VCM | the loop bench prints each OTA's output range against its linear range at every corner and the crossing | not built yet (OTA, modulator). In the numpy loop (docs/loop.md) OTA1 peaks at 0.291 V and OTA2 at 0.127 V per side over 64 records at ss and -4 dBFS, 85 % of the plan's 0.35 V and 0.15 V |
| DR19 | The DAC phase the loop needs was the phase in which test mode parked CLK | a test-mode bench showing both DAC outputs at rest during the AC readings | not built yet (RZ DAC). mocra/loop.py runs the swapped case, a pulse in the next CLK-high half, and tests/test_loop.py holds it under 50 dB |
| DR20 | The static reading of Rin1 C1 differed from the loop | the trim bench's rc_error rows, read at internal nodes with TEST at 00 | not built yet (trim search) |
| DR21 | Transmission gates in the DAC banks fail at temperatures that CI runs | the trim bench at every corner and temperature of the rc rows, printing the largest closed-switch resistance | not built yet (trim bank); the locked row bank_pulse_excess holds the sum over closed switches under 0.2 % |
| DR22 | The trim rows did not fit their processor budget | CI's per-stage processor time | not built yet (trim search) |
| DR23 | The SNDR definition read high | spectrum.py's test against white noise of known power | tests/test_spectrum.py holds the SNDR of a tone in white noise to its known value within 0.2 dB, averaged over 256 seeded records, with the 27 counted bins scaled to 33 |
| DR24 | The test-mode reading of a time constant is biased by the OTA | the trim bench's rc_error rows, read at internal nodes | not built yet (trim search) |
| DR25 | The extracted loop run did not fit its time budget | the first extracted integrator transient, then CI's per-stage processor time | not built yet (integrators) |
| DR26 | Fixed common-mode resistors pulled the second virtual ground off VCM | the loop bench prints each virtual ground's common-mode range at every corner and the crossing | not built yet (OTA2, modulator) |
| DR27 | VGT had no value in an operating point or an AC analysis | the trim_gate bench at every corner and crossing, and the search's readings through the pins | not built yet (VGT doubler) |
| DR28 | Nothing held VGT inside its window | the trim_gate bench prints VGT's mean and ripple peak at every corner and crossing, and the bank bench's pulse row at the lowest VGT | not built yet (VGT doubler, trim bank) |
| DR29 | The instance budget contradicted the banks as described | a test of every resistor's device count against the design table, the timed integrator pair, then CI's per-stage processor time | not built yet (design table, trim bank). design/dsm.tcl sets 58 res_xhigh_po devices for both sides |
| DR30 | OTA2 had no output margin at ss and -4 dBFS, and OTA1 little | the loop bench prints each OTA's output range against its linear range at every corner and the crossing | not built yet (OTA, modulator). C1 is 41 cap_unit and the second integrator's scale 7.6, chosen by `python3 -m mocra.loop --size` for 85 % of both ranges at ss |
