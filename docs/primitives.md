# Primitive leaves

Every leaf is drawn by hand as Magic text (cells/NAME.mag, magscale 1 2) with its netlist beside it (cells/NAME.spice). The pitch box is the leaf's FIXED_BBOX, so neighbours abut on the 0.005 um grid. Each leaf is signed off through its 1x1 array, which wraps it in its guard ring (signoff/arrays.toml).

## res_unit

| quantity | value |
| --- | --- |
| device | sky130_fd_pr__res_xhigh_po_0p35 |
| drawn width | 0.35 um |
| drawn body between the heads | 8.34 um (model length l = 8.5 um, as Magic extracts it) |
| heads | xpc 0.35 um by 2.16 um at each end, li1 and met1 over a 0.17 um mcon strip |
| pitch | 1.0 um by 13.5 um |
| pins | A (bottom head), B (top head), both met1; the body terminal is the substrate |
| resistance, extracted, tt, 27 C | 62.48 kOhm |
| hand calculation | 62.18 kOhm |

We use the narrowest width because it gives the least area for a given resistance. Area per ohm grows as the square of the width, while the mismatch of a fixed resistance only halves from 0.35 um to 0.69 um, at about 4.6 times the poly area. The kit's model narrows a 0.35 um resistor to an effective 0.271 um (0.056 um of etch bias and 0.023 um of current crowding below 0.69 um), so one drawn square is 2.58 kOhm rather than the nominal 2 kOhm.

The length makes the unit 62.5 kOhm at tt. The trim LSB is about 3.1 % of a resistor's nominal value, so the unit is 2 LSB of a 1 MOhm resistor. Its 16-LSB segment is then 8 units in series, its 1-LSB segment 2 units in parallel and its fixed part 10 units, 25 units in all instead of about 55. A longer unit would spend less area on heads (they are a third of this unit's length) but would force more units in parallel for the low bits. The second review's case 3 (docs/second_review.md) may bring Rin1 and Rdac1 down to 235 kOhm or less. The first integrator would then need a second unit, shorter and wider than this one (see the mismatch study below), while R2 and Rdac2, whose noise the first integrator's gain suppresses, keep this unit.

The kit's mismatch term for this device is 4.64 % um divided by the square root of W times L, which gives 2.7 % (one sigma) per unit. The trim code of each time constant takes out the mismatch of its resistor as a whole, but not the mismatch between segments, which makes the code's steps uneven. `python3 -m mocra.studies.unit_mismatch` draws 4000 banks with fixed seeds, finds the nearest code at every p from 0.63 to 1.60 and keeps each bank's worst error:

| width (um) | unit length (um) | unit sigma | unit in LSB | median | 99th percentile | worst |
| --- | --- | --- | --- | --- | --- | --- |
| 0.35 | 8.5 | 2.69 % | 2 | 2.45 % | 2.63 % | 2.84 % |
| 0.35 | 8.5 | 2.69 % | 4 | 2.44 % | 2.78 % | 3.34 % |
| 0.69 | 19.9 | 1.25 % | 2 | 2.43 % | 2.49 % | 2.54 % |
| 0.69 | 19.9 | 1.25 % | 4 | 2.43 % | 2.48 % | 2.50 % |

A matched bank leaves 2.43 %, so the 0.35 um unit holds the 3 % window as 2 LSB of a 1 MOhm resistor, with the worst of 4000 banks at 2.84 %. As 4 LSB of a 0.5 MOhm resistor it does not, because the 16-LSB segment is then only four units and the worst bank reaches 3.34 %. A resistor of 0.5 MOhm or less therefore needs a wider unit, for which 0.69 um at about 62 kOhm holds the window with room to spare at about 2.7 times the cell area. This study runs over every p rather than at the corners' own values, so it is pessimistic. The trim bank's rc_error_mc row will settle it.

Hand calculation at tt, 27 C, from the model card (tnom 25 C): the effective width is 0.35 - 0.056 - 0.0672 (0.69 - 0.35) = 0.2712 um and the effective length 8.5 - 0.0592 = 8.4408 um. The body is 2000 x 8.4408 / 0.2712 = 62.25 kOhm at 25 C, and with tc1 = -2.47e-3 per K it is 61.95 kOhm at 27 C. Each head adds 188.2 / (0.2712 + 1.41) = 112 Ohm. The total is 62.18 kOhm. The extracted value is 0.5 % higher because ngspice applies no tc1 to the kit's body, whose value is an expression, so the simulated unit keeps its 25 C value of 62.47 kOhm at every temperature (the SkyWater PDK report "ngspice does not apply tc1, tc2 to resistors with equation for r", and the listed miss in tests/misses.md). Simulated resistor figures away from 25 C therefore miss the body's temperature term of about -0.25 % per K.

## res_unit_wide

| quantity | value |
| --- | --- |
| device | sky130_fd_pr__res_xhigh_po_0p69 |
| drawn width | 0.69 um |
| drawn body between the heads | 2.96 um (model length l = 3.12 um, as Magic extracts it) |
| heads | xpc 0.69 um by 2.16 um at each end, li1 and met1 over a 0.51 um by 1.6 um mcon area |
| pitch | 1.34 um by 8.12 um |
| pins | A (bottom head) and B (top head), both met1, with the body on the substrate |
| resistance, extracted, tt, 27 C | 9.84 kOhm |
| hand calculation | 9.79 kOhm |

This is the wider, shorter unit for the first integrator's resistors. It is the trim bank's device cell (mocra::device_shapes in tcl/bank.tcl) at 0.69 um by 2.96 um, with the heads, margins and contacts of res_unit. tests/tcl/res_wide.test holds both resistor leaves to that cell rect for rect. It tiles in a ptap ring like res_unit, and the CI list builds it as res_wide_r1c1 and as a two-group 2x2 centroid, res_wide_r2c2.

It is drawn exactly as Rin1's and Rdac1's 1 LSB segment in design/banks.tcl.

Hand calculation at tt, 27 C: at 0.69 um there is no crowding term, so the effective width is 0.69 - 0.056 = 0.634 um and the effective length 3.12 - 0.0592 = 3.0608 um. The body is 2000 x 3.0608 / 0.634 = 9.66 kOhm at 25 C and 9.61 kOhm at 27 C. Each head adds 188.2 / (0.634 + 1.41) = 92 Ohm, for 9.79 kOhm in all. The extracted value is 0.5 % higher for the reason given under res_unit, and it equals the 25 C hand value of 9.84 kOhm.

The extracted value comes from `signoff extract signoff/arrays.toml res_wide_r1c1`, whose build/extracted/res_wide_r1c1.spice was run in ngspice against the kit's combined library at tt and 27 C, with 0.1 V across the unit and one thread. `make values` does not cover this leaf.

## cap_unit

| quantity | value |
| --- | --- |
| device | sky130_fd_pr__cap_mim_m3_1 |
| plate (capm) | 7.0 um by 7.0 um |
| bottom plate | met3, 7.4 um by 7.4 um |
| top plate contact | a 2.0 um by 2.0 um via3 patch at the centre, under a 2.2 um met4 pad |
| pitch | 8.0 um by 8.0 um |
| pins | TOP (met4), BOT (met3) |
| capacitance plate to plate, extracted, tt | 103.18 fF |
| hand calculation | 103.18 fF |

About 100 fF per unit puts C1 (at least 1.1 pF) at 11 units and C2 (about 0.5 pF) at 5. The top plate is reached through a small patch rather than a met4 plate over the whole capm. Magic counts met4 over met3 as wiring capacitance even where the capm lies between them, which with a full met4 plate added 4.5 fF (4.4 %) between the plates. The patch cuts that to 0.94 fF and keeps the cap_tile_error row's +5 % limit in reach.

Hand calculation at tt: the kit's combined model, which ngspice runs, is an area capacitance of 2.00 fF/um2 on the drawn sides grown by sw_cap_mim_dw = 0.15 um, with no perimeter term. The plate is 7.15 um square, 2.00 x 51.12 = 102.25 fF, plus 0.94 fF of extracted wiring between the plates, 103.18 fF in all, which the bench reads to within 0.01 %. An earlier form of this calculation took the met3 bias and a perimeter term from another model file and came to 103.54 fF.

The two extracted values come from `make values`, which extracts res_r1c1 and cap_r1c1 with `signoff extract` and runs benches/passive/leaf_values.sp at tt (0.1 V DC across the resistor, plate-to-plate current at 100 kHz for the capacitor) through mocra/leaf_values.py. The script works the same hand calculation from the extracted sizes and wiring and fails when a figure departs from it by more than 2 %.

## Substrate ring pieces

| leaf | size | content |
| --- | --- | --- |
| ptap_corner | 0.5 um by 0.5 um | p+ tap diffusion, li1 and met1, one licon and one mcon |
| ptap_edge | 1.0 um by 0.5 um | the same with two licons and two mcons, drawn as a horizontal edge |

The tiler places edge pieces along the four sides (turned by 90 degrees on the left and right) and a corner at each corner. The inner edge of the ring is rounded up to whole edge pieces, at least 0.5 um from the array's box, and the array is centred in it. The ring's net is VSS. A resistor's body terminal is the substrate, so it lands on the same net as the ring and no second ground taps the substrate.

## Transistor leaves

| leaf | device | W, L per finger | pitch | ports |
| --- | --- | --- | --- | --- |
| npair_unit | two nfet_01v8_lvt fingers A and B on one source | 2.0 um, 0.5 um | 2.25 um by 3.3 um | DA GA DB GB S SUB |
| ppair_unit | the same in pfet_01v8_lvt, in its own n-well | 2.0 um, 0.5 um | 2.25 um by 3.3 um | DA GA DB GB S SUB |
| nmirror_finger | one nfet_01v8_lvt finger, source on a met1 rail along the bottom edge | 2.0 um, 1.0 um | 1.96 um by 3.3 um | D G S SUB |
| pmirror_finger | the same in pfet_01v8_lvt | 2.0 um, 1.0 um | 1.96 um by 3.3 um | D G S SUB |
| ppair_long | two pfet_01v8_lvt fingers A and B on one source, in its own n-well | 2.0 um, 2.0 um | 5.25 um by 3.3 um | DA GA DB GB S SUB |
| nmirror_long | one nfet_01v8_lvt finger, source on the bottom met1 rail | 2.0 um, 4.0 um | 4.96 um by 3.3 um | D G S SUB |
| pmirror_long | the same in pfet_01v8_lvt, in its own n-well | 2.0 um, 4.0 um | 4.96 um by 3.3 um | D G S SUB |
| ndummy, pdummy | one finger with gate, source and drain on TIE | 2.0 um, 0.5 um | 1.46 um by 3.3 um | TIE SUB |

SUB is the body. In an array it is the ring's net, VSS for the nfet leaves in a ptap ring and NW for the pfet leaves in an ntap ring. The well of ppair_unit and ppair_long is brought out as NW so that the user can tie it to the pair's source, as the OTAs do.

Every transistor leaf is 3.3 um high, so rows of any of them abut. From the bottom up a leaf holds a 0.3 um met1 rail band (used by the mirrors), the diffusion from 0.5 um to 2.5 um, the poly contacts 0.25 um above the diffusion, and 0.29 um met1 gate pads. The diffusion sits 0.19 um in from the side edges, which covers the n-well's 0.18 um overlap of p diffusion and leaves 0.38 um between neighbours. The n and p leaves differ only in diffusion type and well, and a p leaf's well covers its whole box so that neighbouring wells merge.

The width of 2.0 um per finger keeps the number of fingers low for the OTA currents. With 6 uA in one finger (1.5 uA per square) the pfet pair finger sits at a gm/Id of 7 to 9, in strong inversion, while the nfet finger reaches 13 to 18 (docs/leaf_characterisation.md). OTA1's input devices will therefore take several fingers each, which also gives the gate area that the flicker noise asks for. The pair length of 0.5 um is above the 0.35 um minimum of pfet_01v8_lvt for matching and gain, and the mirror length of 1.0 um gives the mirrors output resistance and matching at the cost of area. The dummies take the pair's length, because they stand at the edges of the pair arrays, where matching matters most.

Two adjacent switches of a trim bank share a node, which is what an npair_unit provides. One finger alone is 4.6 kOhm at ss, -40 C with its source at 0.27 V (docs/second_review.md), so a switch is several fingers in parallel.

The ntap pieces have the ptap pieces' box and contact pattern, with n+ tap diffusion in n-well. Their well reaches 0.18 um past the box on every side, so an ntap ring is 0.36 um wider and taller than the size the tiler reports. For an ntap ring the tiler paints n-well over the whole ring in the top cell, so the taps and the leaves' wells are one well.

The characterisation of these leaves at each corner is in docs/leaf_characterisation.md.

### Long-channel leaves

ppair_long, nmirror_long and pmirror_long give the OTAs longer devices than the pair and mirror leaves. They are drawn from ppair_unit, nmirror_finger and pmirror_finger. Each gate is stretched to its new length, and everything beyond it is moved over by the extra length. The height, the rail band, the diffusion height and the pads stay as they were, and long and short leaves abut in rows. The poly contact and its met1 pad sit at the middle of the stretched gate (GA at 1.48 um and GB at 3.77 um in ppair_long, G at 2.48 um in the mirrors), and the strap plan starts each gate stub there. The tiler takes them as it takes their short siblings, with the same ports, groups and straps, and ndummy or pdummy as their dummies. Those dummies keep L 0.5 um, so the edge units of a long array face a shorter gate than their inner neighbours.

An array of a long leaf must stay within 4 rows or within 5 columns. The ring is its only tap, and LU.2 and LU.3 want every diffusion within 15 um of one. We ran `signoff run --only drc,lvs` on all 64 sizes from 1x1 to 8x8 of each long leaf, built by mocra::tile with the groups of tcl/build.tcl. LVS passed on all 192 arrays and DRC on 156. The 36 that failed were exactly the arrays of 5 rows or more and 6 columns or more, on LU.2 for nmirror_long and LU.3 for the pfet leaves. A larger array would need tap rows inside it, which the tiler does not draw.

The long leaves are not yet characterised in docs/leaf_characterisation.md.
