# Review table

Each finding of the design review (DR1 to DR13) is listed with the test or run that answers it and where that stands. A row that says "not built yet" names the part of the work that will answer it. The cases of the second review are in docs/second_review.md.

| id | finding | test or run that answers it | status |
| --- | --- | --- | --- |
| DR1 | Virtual grounds near mid-supply leave lvt switches with no overdrive at ss, -40 C, 1.08 V | thresholds of the transistor leaves at 100 nA per square, then the loop bench's common-mode range of each virtual ground, and the trim bench at ss, -40 C | first evidence from `make char` (docs/leaf_characterisation.md): at ss, -40 C, 1.08 V the nfet pair finger (W 2 um, L 0.5 um) reaches 100 nA per square at 0.551 V and the pfet pair finger at 0.598 V, and the nfet finger's on-resistance at 0.54 V of gate voltage is 128 kOhm against 4.2 kOhm at 0.78 V; the trim bank and loop benches are not built yet |
| DR2 | DAC-bank switches lose gate drive during each pulse | trim bench with a transient RZ pulse at the real drive levels for every code the search visits | not built yet (trim bank and integrators) |
| DR3 | Flicker noise left out, and trnoise does not repeat | static case of the first integrator against .noise, with trrandom sources and a trnoise second simulation | not built yet (noise sizing, with the modulator) |
| DR4 | The Hann window spreads DC into the noise bins | spectrum.py test with a -40 dBFS DC offset | not built yet (modulator) |
| DR5 | Quantisation noise is the largest term | loop.py's ideal floor, the loop bench's model_gap row | not built yet (modulator) |
| DR6 | Block schematics must not come from the tilers, and LVS does not compare resistor bodies | hand-written block schematics, and layout_reader.py's test of a segment one unit short | not built yet (tilers and trim bank); every leaf's netlist in cells/ is written by hand |
| DR7 | One shared 5-bit code cannot hold 3 % | make spreads, and rc_error_mc over 40 samples at every corner | not built yet (trim bank). A first study of segment mismatch with an own code per time constant, `python3 -m mocra.unit_mismatch`, puts the worst of 4000 banks at 2.84 % for the 0.35 um unit as 2 LSB of 1 MOhm (docs/primitives.md) |
| DR8 | The trim faults could void runs instead of failing rows | the trim bench run on an open segment and a shorted capacitor, printing a number in both | not built yet (integrators) |
| DR9 | The locked pending list had no room for phase 2 | none in the project | kept by the lock |
| DR10 | A one-time calibration does not hold over temperature | rc_drift row at -40, 27 and 85 C | not built yet (trim bank) |
| DR11 | CI time and memory did not fit | .ci/run prints the wall time, processor time and peak memory of every stage; the resistor unit is sized for 18 to 27 units a resistor | stage lines printed on every run. A CI-equivalent run on a clean clone (bash .ci/run, empty HOME) after the transistor leaves and their characterisation landed took 43 s of wall time and about 47 s of processor time, with a peak of 411 MB in the signoff stage |
| DR12 | The area plan undercounted capacitors and switches | area row on every landing, per-block area table in the datasheet | cap_unit is 103 fF on an 8.0 um pitch, so C1 of 1.1 pF takes 11 units (704 um2); the area row is not built yet (modulator) |
| DR13 | The common-centroid rule was stated for odd totals | Tcl test of the residual, layout_reader.py test of an off-centre group | not built yet (tilers) |
