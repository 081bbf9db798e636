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

At the codes found, each resistor is read in DC between its far end and the virtual ground, switches included, with the far end 10 mV above its rest, and each capacitor from the AC current through it at 100 kHz. A DAC resistor is also read from the charge of one pulse, with its far end at VDD and at VSS, and its rc_error_pct takes the larger error of the two. rc_drift_pct is the error at the run's temperature with the codes found at 27 C. At tt, 27 C the bench holds Rin1 C1 at its code against a hand value from the extracted devices and units by the kit's model cards, and stops beyond 1 %.

## Method error

The gain reading lands within 0.3 % of the internal reading at tt, 27 C, where an ideal OTA leaves it 0.16 % high. The pulse reading lands about 1 % low. Both errors come from the OTA correction. The w^2 slope of Re(1/H) holds the input bank's own delay, its resistance times its internal capacitance over six, about 3 ns against the OTA's 16 ns, so the slope overstates the OTA's term by about a fifth. The gain reading carries that error at its small noise gain, and the pulse reading, whose OTA term is the whole noise gain over the unity-gain frequency, carries more of it. The calibration cannot tell the two delays apart from two frequencies, so the error stays, and the rc rows count it.
