# Review table

The design review of the plan was held in three rounds: DR1 to DR13 on the first plan, DR14 to DR30 in the second round, and DR31 to DR40 in the third, which came after the trim banks, the capacitor arrays and the trim search had been signed off. Each finding is listed below with the test or run that answers it and where that stands; a row named by an issue is a finding filed as that issue. Every figure names the run or commit that made it, and a row that says "not built yet" names the part of the work that will answer it. The figures of the bank bench, the trim search, `make spreads` and `make mc` are from runs at 5ee90f0 on the banks as redrawn with trim switches of L 0.35 um. The cases of the second review are in docs/second_review.md.

| id | finding | test or run that answers it | status |
| --- | --- | --- | --- |
| DR1 | Virtual grounds near mid-supply leave lvt switches with no overdrive at ss, -40 C, 1.08 V | thresholds of the transistor leaves at 100 nA per square, the bank bench and the trim search at ss, -40 C, then the loop bench's common-mode range of each virtual ground | `make char` (docs/leaf_characterisation.md) puts the nfet pair finger (W 2 um, L 0.5 um) at 100 nA per square at 0.551 V and the pfet pair finger at 0.598 V at ss, -40 C, 1.08 V, and the nfet finger's on-resistance at 128 kOhm with 0.54 V of gate voltage against 4.2 kOhm at 0.78 V. With the virtual-ground end at VCM and the nfet switches (L 0.35 um) gated at VDD + 0.40 V, the bank bench reads the largest closed switch at ss, -40 C as 257 Ohm in trim_dac1 and 642 Ohm in trim_dac2, and 0.84 kOhm at worst over the rc corners (trim_dac2, ss, 85 C). The search at that corner lands every time constant at code 31, from +0.04 % to +0.57 %. Both figures are from `signoff run signoff/trim.toml` at 5ee90f0. The loop bench is not built yet (OTAs, modulator) |
| DR2 | DAC-bank switches lose gate drive during each pulse | the bank bench at all 32 codes with the DAC bank's far end at VDD and at VSS, the search's pulse transient at every code it visits, and both again with the real RZ drivers | bank_pulse_excess, the sum over closed switches of pulse resistance less AC resistance, is 0.066 % at worst (trim_dac1, ff, 85 C, code 16) against the locked 0.2 %, with closed gates at the rows' floors of VDD + 0.40 V at tt and ss and VDD + 0.25 V at ff (`signoff run signoff/trim.toml` at 5ee90f0). At the ff, 85 C, 1.08 V crossing it reads 0.117 % (`signoff sim signoff/trim.toml bank` at that crossing). The drive comes from ideal sources at VDD and VSS. The RZ drivers and the measured VGT are not built yet (DAC, trim_gate) |
| DR3 | Flicker noise left out, and trnoise does not repeat | static case of the first integrator against .noise, with trrandom sources and a trnoise second simulation | not built yet (noise sizing, with the modulator) |
| DR4 | The Hann window spreads DC into the noise bins | spectrum.py test with a -40 dBFS DC offset | tests/test_spectrum.py: a -40 dBFS offset moves the SNDR of a tone in white noise by less than 0.1 dB, because bins 0 to 2 are left out |
| DR5 | Quantisation noise is the largest term | loop.py's ideal floor, the loop bench's model_gap row | with the resonator's zeros at 1/sqrt(3) of the band edge, `python3 -m mocra.loop --doc docs/loop.md` puts the median of 64 records at 74.3 dB at ss and -4 dBFS with ideal OTAs, and 72.6 dB with 27 uV of circuit noise in band (least record 67.9 dB). The loop bench is not built yet (modulator) |
| DR6 | Block schematics must not come from the tilers, and LVS does not compare resistor bodies | block schematics written from the design tables, the layout reader's count of every array group and every bank part, with a segment one unit or one LSB short, and the res_tiles bench | For the arrays, the layout reader counts every group's units along its series chain from the GDS, and its test removes one unit of a chain and names the break. res_tiles holds the extracted 8x8 string to the emitted one at tt, ss and ff (0 %) and to 64 units by hand within 1 % at tt (docs/tiler.md). The schematics of the four banks and of c1_a, c1_b and c2 in netlist/ are written by design/schematics.tcl from design/banks.tcl, never from the layout, and tests/test_schematics.py holds the committed files to the table's output with six resistors and five switches a bank. LVS of the seven trim cells against them passes in `signoff run signoff/trim.toml` on the clean clone of 1ac1e22. The bank reader holds each part's body width and length to the table, and the fault bank_segment_short, which draws every 16 LSB segment one LSB short, passes DRC and LVS and is caught by `make bank-check` saying "LSB short" (faults 1 of 1 in the same run). Schematics of the OTAs, comparator, DAC, trim_gate, integrators and dsm are not built yet |
| DR7 | One shared 5-bit code cannot hold 3 % | `make spreads`, the drawn banks' mismatch study, bank_rc_error_mc over 40 samples at each corner, then rc_error_mc on dsm | Each time constant has its own code. `make spreads` at 5ee90f0 wrote design/spreads.tcl unchanged from 0a07fb5, with p of the four time constants between 0.6327 and 1.5911 and the body's temperature term taken from the model card because ngspice applies none (tests/misses.md). The drawn banks leave 2.192 % to 2.219 % of quantisation at worst over their ranges (DR38), and the same run's study of 4000 drawn banks with segment mismatch (seed 1) gives a 99th percentile of 2.37 % to 2.47 % and a worst of 3.17 % to 3.43 %. On the extracted banks and arrays with the OTA model, bank_rc_error_mc is met at +2.74 % at worst (Rdac1 C1, tt sample 36) in `signoff run signoff/trim.toml` at 5ee90f0, and `make mc SAMPLES=300` reaches +2.91 % (Rdac1 C1, tt sample 226), with no error past 3 % in either. rc_error_mc on dsm is not built yet (modulator) |
| DR8 | The trim faults could void runs instead of failing rows | the search bench on an open segment and on a virtual ground shorted across C1, printing a number in both (tests/test_search_faults.py), then the fault entries against the bank rows | Both runs print four finite errors. At 5ee90f0, with the tests' own commands, the 16 LSB segment of trim_in1 opened at 85 C reads Rin1 C1 at +1.26e6 % (code 1) and Rdac1 C1 at +34.8 %, and the first virtual ground tied to OTA1's output at 27 C reads Rin1 C1 and Rdac1 C1 at -35.1 % (code 31). Neither virtual-ground window of the bench voided a run. The tests hold Rin1 C1 beyond 10 % and the unpatched copy within 3 %. The fault entries are not built yet (integrators) |
| DR9 | The locked pending list had no room for phase 2 | none in the project | kept by the lock |
| DR10 | A one-time calibration does not hold over temperature | the rc_drift row at -40, 27 and 85 C, on the search bench as bank_rc_drift until dsm exists | bank_rc_drift, a stretch row, is missed as the plan expects. With the codes found at 27 C the error runs from -13.7 % to +20.1 % (Rdac1 C1, ff, -40 C) in `signoff run signoff/trim.toml` at 5ee90f0. The search bench stretches every resistor body by the model card's tc1 and tc2, because ngspice applies none. Searched at its own temperature, every time constant holds bank_rc_error (DR20). rc_drift on dsm is not built yet (modulator) |
| DR11 | CI time and memory did not fit | .ci/run prints the wall time, processor time and peak memory of every stage, a CI list of 7 sizes a tiler, and all 64 sizes by `make arrays-all` outside CI | The CI list of signoff/arrays.toml holds 57 cells. They are 7 sizes of each of the six tiled leaves, the two dummies' 1x1 arrays, a 2x2 with one ring of dummies of each leaf, three shielded arrays, res_string_r8c8 and cap_plate_r8c8 for the tile benches, and res_wide_r1c1 and res_wide_r2c2. `bash .ci/run` on a clean clone of 1ac1e22 (trim switches at L 0.15 um) with an empty HOME took 431 s of wall time, and the `make check` inside it 428.2 s, 29 CPU-min (1665.0 s user, 47.9 s system) and 432 MB at peak. Its signoff arrays stage took 26.0 s of wall time, 77.2 s of processor time and 432 MB. On the banks with L 0.35 um switches, `bash .ci/run` on a clean clone of 5ee90f0 took 487 s of wall time and 31.2 CPU-min, its signoff trim stage 200.6 s and 25.2 CPU-min (1480 s user, 32 s system), with a peak of 431 MB. `make arrays-all` after 744c1bd built 448 arrays, every size of the six leaves and of the parallel resistor, and passed drc, lvs and pex on all of them in 400 s of wall time |
| DR12 | The area plan undercounted capacitors and switches | area row on every landing, per-block area table in the datasheet | cap_unit is 103 fF on an 8.0 um pitch but cannot abut, because the kit's capm.2b wants 1.2 um between bottom plates and Magic's capm.11 wants 1.34 um from a capm to unrelated metal3, so the tiler sets the cap columns 8.6 um apart with strap channels between the rows (docs/tiler.md). As tiled, C1 and C2 of both sides take 16361 um2 (c1_a 5765, c1_b 5497 and c2 5099 um2, signoff's areas in docs/trim_search.md). With L 0.35 um switches the four banks take 3307 um2 a side (trim_in1 596, trim_dac1 720, trim_2 777 and trim_dac2 1214 um2) and 6613 um2 for both sides, against 6472 um2 as first drawn (signoff's areas, `signoff run signoff/trim.toml` at 5ee90f0). The dense arrays of DR33 and the area row are not built yet (integrators, modulator) |
| DR13 | The common-centroid rule was stated for odd totals | Tcl test of the residual, layout_reader.py test of an off-centre group | the tiler places every two-group split to the least residual that parity allows, and tests/tcl/tiler_arrays.test holds 1:7 in 2x4, 4:5 in 3x3, 7:7 in 2x7, 1:1 in 1x2, both orders of 3:5, a swapped pair and every split of nine shapes to it. The layout reader holds every CI array's traced groups to the same bound, and its tests fail a swapped pair and an off-centre group (docs/tiler.md) |
| DR14 | No calibration can reach the four trim codes through dsm's pins | the trim search on the extracted dsm, driving only its pins (TEST, DFORCE, AT1P/N, AT2P/N) | not built yet (comparator, DAC, trim_gate, integrators, dsm). Until then the search bench reads each time constant as the calibration will, Rin1 C1 and R2 C2 from the gain at 100 kHz and 300 kHz and Rdac1 C1 and Rdac2 C2 from the step under an alternating RZ pulse, on the extracted banks and capacitor arrays with an OTA model (docs/trim_search.md) |
| DR15 | A DAC time constant can pass in AC while its bank opens under the pulse | the search bench at every corner and temperature and at the ss, -40 C, 1.08 V crossing, taking the larger of the pulse and DC errors, and the bank bench's largest closed switch under the pulse | Each DAC resistor is read at its code in DC and from the charge of one pulse with its far end at VDD and at VSS, and the larger error counts. At the crossing, which is the ss corner at -40 C, Rdac1 C1 lands at +0.33 % and Rdac2 C2 at +0.57 % (code 31), and over every corner and temperature the DAC time constants stay between -0.85 % (Rdac2 C2, tt, 85 C) and +2.25 % (Rdac1 C1, ff, -40 C). bank_switch reads 257 Ohm in trim_dac1 and 642 Ohm in trim_dac2 at ss, -40 C, against 2.0 kOhm. These figures are from `signoff run signoff/trim.toml` at 5ee90f0. At the ff, 85 C, 1.08 V crossing, the hardest for the switches, the bank bench reads the largest closed switch at 1.27 kOhm (trim_dac2) and the pulse excess at 0.117 % (`signoff sim signoff/trim.toml bank`). The DAC drivers, the measured VGT and dsm are not built yet |
| DR16 | The noise total of 50 uV sat 0.7 dB, not 10 dB, under the quantisation floor | the static noise case against .noise, and the loop bench's SNDR at ss | not built yet (noise sizing, modulator). design/dsm.tcl sizes Rin1 and Rdac1 at 330 kOhm under the 354 kOhm that 60 % of 27 uV allows at 85 C, and the resonator's arms at 2.0 MOhm for 5 % |
| DR17 | OTA2's output common mode and the comparator's input pair did not match | the comparator bench at VCM at every corner and the crossing | not built yet (comparator) |
| DR18 | The integrator outputs could not swing around VCM | the loop bench prints each OTA's output range against its linear range at every corner and the crossing | not built yet (OTA, modulator). In the numpy loop (docs/loop.md) OTA1 peaks at 0.291 V and OTA2 at 0.127 V per side over 64 records at ss and -4 dBFS, 85 % of the plan's 0.35 V and 0.15 V |
| DR19 | The DAC phase the loop needs was the phase in which test mode parked CLK | a test-mode bench showing both DAC outputs at rest during the AC readings | not built yet (RZ DAC). mocra/loop.py runs the swapped case, a pulse in the next CLK-high half, and tests/test_loop.py holds it under 50 dB |
| DR20 | The static reading of Rin1 C1 differed from the loop | the rc_error rows, read at internal nodes at the loop's common mode, on the search bench as bank_rc_error until dsm exists | R is read in DC between the far end and the virtual ground at the code found, switches included, with the far end 10 mV above its rest, and C from the AC current at 100 kHz, so the search's own error counts. The gain readings run with the DAC resting at VCM. bank_rc_error is met from -0.85 % to +2.25 % at every corner at -40, 27 and 85 C (`signoff run signoff/trim.toml` at 5ee90f0, SIGNOFF PASS). The bench keeps the resonator's T from VCM on the first virtual ground, where test mode will open it. It ties each leak resistor straight to its virtual ground, without the integrator's test switch, because with the model OTA, whose output has no rails, three mismatch runs settled at DC with the first virtual ground above VGT and the leak switch open. It also echoes both virtual grounds at every search reading and voids a run in which either sits more than 50 mV from VCM (docs/trim_search.md, Search). The test-mode logic and dsm are not built yet (DAC, integrators) |
| DR21 | Transmission gates in the DAC banks fail at temperatures that CI runs | the bank bench at every corner at -40, 27 and 85 C, printing the largest closed-switch resistance, with bank_pulse_excess | Every trim switch is an nfet_01v8_lvt of L 0.35 um, gated in the bench at the rows' floors of VDD + 0.40 V at tt and ss and VDD + 0.25 V at ff. bank_switch is 0.84 kOhm at worst (trim_dac2, ss, 85 C) against 2.0 kOhm, and bank_pulse_excess 0.066 % at worst (trim_dac1, ff, 85 C, code 16) against the locked 0.2 % (`signoff run signoff/trim.toml` at 5ee90f0). At the ff, 85 C, 1.08 V crossing they read 1.27 kOhm and 0.117 % (DR37) |
| DR22 | The trim rows did not fit their processor budget | CI's per-stage processor time | In `make check` at 5ee90f0 one search of the four codes took 5.5 s to 7.5 s of processor time against 30 s, and the 129 search runs of the rows 22.3 CPU-min, against the 50 CPU-min that the budget now gives rc_error, rc_error_mc and the two trim faults (DR40). The search runs with an OTA model, and the transistor-level OTAs are not built yet |
| DR23 | The SNDR definition read high | spectrum.py's test against white noise of known power | tests/test_spectrum.py holds the SNDR of a tone in white noise to its known value within 0.2 dB, averaged over 256 seeded records, with the 27 counted bins scaled to 33 |
| DR24 | The test-mode reading of a time constant is biased by the OTA | the rc_error rows, read at internal nodes | The search removes the OTA's term with the w^2 slope of Re(1/H). In the tt, 27 C run of `signoff run signoff/trim.toml` at 5ee90f0 the readings land against R C at internal nodes at -0.46 % (Rin1 C1, gain), -0.58 % (R2 C2, gain), -1.33 % (Rdac1 C1, pulse) and +0.20 % (Rdac2 C2, pulse). With the L 0.15 um switches they were -0.28 %, -0.24 %, -1.03 % and +0.04 % (`make check` at 2dd5ba0). The longer switches' capacitance grew every bias, and only the reading of Rdac2 C2 now holds the 0.3 % share (DR34). The pulse term's noise gain is a listed miss (test_the_pulse_term_takes_the_dac_resistors_noise_gain, tests/misses.md). bank_rc_error counts the error as it stands and is met (DR20) |
| DR25 | The extracted loop run did not fit its time budget | the first extracted integrator transient, then CI's per-stage processor time | not built yet (integrators). The timing deck of the third round (DR40) is the review's own, and it has not been repeated in the project |
| DR26 | Fixed common-mode resistors pulled the second virtual ground off VCM | the loop bench prints each virtual ground's common-mode range at every corner and the crossing | not built yet (OTA2, modulator). The search bench has no input common-mode loop. A probe that sank 0.241 uA at the second virtual ground moved every reading by less than 0.01 % and left the codes (tt, 27 C deck of `make check` at 2dd5ba0) |
| DR27 | VGT had no value in an operating point or an AC analysis | the trim_gate bench at every corner and crossing, and the search's readings through the pins | not built yet (trim_gate). The benches drive VGT from a source meanwhile, at the rows' floors in the bank bench (VDD + 0.40 V at tt and ss, VDD + 0.25 V at ff) and at VDD + 0.45 V in the search bench |
| DR28 | Nothing held VGT inside its window | the trim_gate bench prints VGT's mean and ripple peak at every corner and crossing, and the bank bench's pulse row at the lowest VGT | The trim_gate bench is not built yet (VGT doubler). The bank bench drives every closed gate at the lowest VGT that the trim_gate rows allow, VDD + 0.40 V at tt and ss and VDD + 0.25 V at ff (DR37). Its pulse row reads 0.066 % at worst over the rc corners (trim_dac1, ff, 85 C, code 16, `signoff run signoff/trim.toml` at 5ee90f0) and 0.117 % at the ff, 85 C, 1.08 V crossing, against 0.2 %. The search bench still gates at VDD + 0.45 V, the pump's level |
| DR29 | The instance budget contradicted the banks as described | a test of every resistor's device count against the design table, the timed integrator pair, then CI's per-stage processor time | design/dsm.tcl sets six res_xhigh_po devices a trimmed resistor, three a T-network and one a leak resistor, 58 for both sides, which tests/test_loop.py holds. The banks as redrawn with L 0.35 um switches still have six devices each, 24 a side (tests/tcl/bank.test). tests/test_schematics.py holds each bank schematic to six resistors and five switches, and the bank reader finds one resistor body in each part's cell and fails a second. The timed integrator pair and the modulator's count are not built yet (integrators, modulator) |
| DR30 | OTA2 had no output margin at ss and -4 dBFS, and OTA1 little | the loop bench prints each OTA's output range against its linear range at every corner and the crossing | not built yet (OTA, modulator). C1 is 41 cap_unit and the second integrator's scale 7.6, chosen by `python3 -m mocra.loop --size` for 85 % of both ranges at ss |
| DR31 | No 5-bit binary bank fits the 2.0 % share that the plan gave quantisation with segment mismatch | `make spreads` and the drawn banks' mismatch study for the shares, `make mc SAMPLES=300` for the sampled worst | The window is split into 2.2 % of quantisation, 0.3 % of segment mismatch at the 99th percentile, 0.3 % for the search method and 0.2 % for the switches, and the banks stay plain series. `make spreads` at 5ee90f0 puts the drawn banks' exact matched worst at 2.192 % to 2.219 % (DR38), against 2.150 % for the best shunt arrangement of the four that `python3 -m mocra.studies.arrangement` studied (nested shunts, 16.3 R in all its elements against 1.55 R for the series bank). Its study of 4000 drawn banks (seed 1) puts the 99th percentile at 2.37 % to 2.47 %, against a matched worst of 2.18 % to 2.22 % on the study's grid, inside the 0.3 % share. The switches take 0.066 % of pulse excess at the rc corners and 0.117 % at the ff, 85 C, 1.08 V crossing (DR21). The search method misses its share, with readings up to 1.33 % off R C at tt, 27 C (DR24, DR34). `make mc SAMPLES=300` at 5ee90f0 measured all 900 runs and gives 3600 errors from -2.43 % to +2.91 %, the worst Rdac1 C1 in tt sample 226 |
| DR32 | MiM plates over other blocks break capm.10, and no check that signoff runs would see it | the layout reader's test of a plate drawn over a resistor, and its check of every cell that holds capm | not built yet. The layout reader does not yet check for capm over nwell, diff, tap, poly, li1 or met1 (pending row plan:proof:mim_clear). The cells that hold capm today are the cap_unit arrays of the CI list and c1_a, c1_b and c2, and none has been read for it |
| DR33 | The capacitor arrays take twice the area that the plan gave them | signoff's area of the integrators' capacitor arrays against 9500 um2 for both sides, and the modulator's area row | The dense arrays are not built yet (integrators). C1 and C2 as tiled, with strap channels and a ring per array, take 16361 um2 for both sides (c1_a 5765 um2, c1_b 5497 um2, c2 5099 um2, signoff's areas in docs/trim_search.md). The area row is not built yet (modulator) |
| DR34 | The pulse reading of a DAC time constant is biased by more than the search method's share | the trim search on the extracted integrators with the real OTAs, every reading against R C at internal nodes within 0.3 %, under the pending row plan:proof:search_method | not built yet (OTAs, integrators), and the pending row plan:proof:search_method stays. On the extracted banks and arrays with the OTA model, the tt, 27 C run of `signoff run signoff/trim.toml` at 5ee90f0 reads Rdac1 C1 1.33 % low by the pulse, against 1.03 % with the L 0.15 um switches (`make check` at 2dd5ba0). A copy with trim_dac1's switches at W 12 um read -1.20 %, so 0.17 % of the growth comes with the longer gates and 0.13 % with the wider ones. The split of the 1.03 % into 0.38 % of pulse-charge shortfall and 0.65 % of delay in the w^2 slope has not been repeated on the redrawn banks. The near ties that the bias decides leave Rdac1 C1 at +2.25 % at ff, -40 C (code 13), +1.99 % at ff, 27 C and +1.85 % at tt, 85 C in the same run, +2.74 % in tt sample 36 of the rows and +2.91 % in tt sample 226 of `make mc SAMPLES=300`. None of the three corrections is made yet, and the noise-gain term is a listed miss (DR24) |
| DR35 | The order of work landed the integrators' search and the trim faults before the blocks that they run on | the integrators' issue, with the search's share on the extracted integrators and the two trim faults caught by the bank rows | not built yet (comparator, DAC, trim_gate, integrators). The two faults exist so far only as patches of the search bench, run by tests/test_search_faults.py (DR8), and signoff/trim.toml holds neither as a fault entry |
| DR36 | model_gap compared a loop with finite OTAs against a numpy loop with ideal ones | the loop bench's model_gap row, with the numpy loop's OTAs at the DC gain and unity-gain frequency that the ota bench measures at each corner | not built yet (OTAs, modulator). mocra/loop.py already models a finite OTA. At ss and -4 dBFS with 27 uV in band, a 50 dB, 10 MHz OTA gives a median of 71.31 dB against 72.55 dB with ideal OTAs (`python3 -m mocra.loop --doc docs/loop.md`). Neither the ota bench's figures nor extracted R and C reach it yet (pending row plan:proof:behavioural_loop) |
| DR37 | The VGT rows left an 80 mV window at ff, 1.32 V | the trim_gate bench's rows at each corner and temperature, and the bank bench at the lowest VGT that trim_gate measures | The trim_gate bench is not built yet. The switches are redrawn at L 0.35 um, the specification's least length, and the bank bench gates every closed switch at the rows' floors, VDD + 0.40 V at tt and ss and VDD + 0.25 V at ff. It reads bank_pulse_excess at 0.066 % at worst (trim_dac1, ff, 85 C, code 16) and bank_switch at 0.84 kOhm at worst (trim_dac2, ss, 85 C) (`signoff run signoff/trim.toml` at 5ee90f0), and 0.117 % and 1.27 kOhm at the ff, 85 C, 1.08 V crossing, where VGT is 1.33 V. The device check that `make check` runs on netlist/, cells/ and signoff's extracted netlists (mocra/readers/device_check.py) failed the banks as first drawn with 40 offences, every trim switch at l=0.15 in netlist/ and in build/signoff/trim/netlists, and passes on the redrawn banks |
| DR38 | The plan's sizing formula for the banks leaves 2.38 %, not 2.2 %, and the worst lies between the rows' corners | `make spreads`, which prints the worst over the range and where it falls | The banks are sized with both ends placed for equal worst error. `make spreads` at 5ee90f0 takes each drawn bank's matched worst exactly, at both ends of its p range and at every tie of neighbouring codes, and prints the p where it falls. It gives 2.212 % at p 1.5201 for trim_in1, 2.208 % at 1.5885 for trim_dac1, 2.219 % at 0.6327 for trim_2 and 2.192 % at 1.5173 for trim_dac2. Near p 1.52 the worst sits between the p of the rows' corners, where no rc row runs |
| DR39 | ota2_range was locked at OTA2's whole output room | the ota bench's range rows, then the loop bench's swing against the range | not built yet (OTAs, modulator). ota2_range is locked at 0.125 V. design/dsm.tcl still sets the second integrator's scale (7.6) for 85 % of the earlier 0.15 V at ss, where the numpy loop peaks at 0.127 V per side (docs/loop.md). That is above 85 % of 0.125 V (0.106 V), so the scale waits on OTA2's measured range |
| DR40 | The CI budget assumed an 8-core machine, while CI may run on 2 cores | CI's per-stage processor time on every landing, and the timed integrator pair | `bash .ci/run` on a clean clone of 1ac1e22, with the trim switches at L 0.15 um, took 29 CPU-min (1665.0 s user, 47.9 s system) and 431 s of wall time, against 200 CPU-min. On the banks with L 0.35 um switches the 129 search runs of the rows took 22.3 CPU-min in `make check` at 5ee90f0, and `bash .ci/run` on a clean clone of 5ee90f0 took 31.2 CPU-min (1820 s user, 55 s system) and 487 s of wall time. `make mc SAMPLES=300` took 169 CPU-min and 1291 s of wall time outside CI. No run on 2 cores is recorded. The loop runs, the block benches and the timed integrator pair are not built yet (OTAs, comparator, DAC, trim_gate, integrators, modulator) |
| issue 32 | The OTAs' common-mode feedback oscillated near 2 MHz at every corner | 10 fC common-mode kick, row ota_cm_settle | holds: CMG moves a sixth to a third of each load; at most 0.0028 % left (`signoff run signoff/dsm.toml`) |
| issue 33 | The phase margins were read by voltage injection alone, which overstates the loop's margin where the gate loads the network | docs/ota.md and the pending rows say so | narrowed; no reading of the return ratio yet |
| issue 36 | The two OTAs alone drew the modulator's 80 uA at ff, -40 C | row supply_current_otas, at most 80 uA | holds: OTA2's sensing shares a 2 uA tail from IBIAS; 67.0 uA at ff, -40 C (`signoff run signoff/dsm.toml`) |
| issue 37 | The documents left out where the DAC rests between pulses, the OTAs' gain at ff, 85 C, 1.08 V and that the drawn blocks exceed the area row | docs/loop.md, docs/ota.md, pending rows | stated |
