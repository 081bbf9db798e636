# Tiler

`mocra::tile` builds one array of a leaf, from 1x1 to 8x8, and writes its layout (build/mag, build/gds) and its subcircuit (build/spice) from one placement list and one strap plan. LVS of the array against that subcircuit proves that the placement and the wiring agree.

    mocra::tile nmirror_finger -rows 2 -cols 4 -groups {A 1 B 7} -order centroid
    mocra::tile res_unit -rows 8 -cols 8 -connect series -name res_string

| option | default | meaning |
| --- | --- | --- |
| -rows, -cols | 1 | array size, plain decimal integers from 1 to 8 |
| -groups | one group A of every unit | group names, each with its unit count where the counts differ, for example {A 1 B 7}; the counts must fill the array |
| -order | centroid for two groups or more, row for one | centroid, interleave or row |
| -connect | series | res_unit only: series chains each group's units head to head, parallel puts them between two nets |
| -dummies | 0 | rings of dummy units around the active units, 0 to 3 |
| -shield | none | nets to run between grounded shield lines |
| -ring | the leaf's own | ptap, ntap or none (dummies and shields need a ring) |
| -name | LEAF_rRcC, with dN for N dummy rings | a plain cell name that is not a leaf or ring piece |
| -out | build | the folder that receives mag/, gds/ and spice/ |

The call returns the placement (each unit's group, orientation, nets and lower-left corner in nm), the ports, the ring, and each group's centroid residual beside its least residual in um.

## Nets and ports

With two groups or more a group's own nets take its name as a prefix. A pair leaf's units all share DA, GA, DB, GB and S, and its second group is mirrored, so that the A and B devices swap sides. The ring's net (VSS, or NW for an ntap ring) comes last.

| leaf | ports of a two-group array |
| --- | --- |
| res_unit | A_A A_B B_A B_B VSS |
| cap_unit | A_TOP A_BOT B_TOP B_BOT VSS |
| npair_unit, ppair_unit, ppair_long | DA GA DB GB S, then VSS or NW |
| nmirror_finger, pmirror_finger, nmirror_long, pmirror_long | A_D A_G B_D B_G S, then VSS or NW |

A series group is chained in serpentine order (even rows left to right, odd rows right to left). Its first unit takes the group's A net at its bottom head, each unit passes the chain to the next at alternate heads, and the last unit ends on B. The inner nodes are named s1, s2 and so on. netgen merges series resistors, so array LVS does not see a chain that skips a unit. The layout reader of the next issue counts the units.

## Orders and the centroid residual

Row order fills the rows group after group. Interleave order spreads the groups along the serpentine walk in proportion to their counts.

Centroid order pairs every cell with its point reflection through the array centre. A group that holds both cells of a pair keeps its centroid on the centre. A group of odd count must hold one cell alone: the centre cell if the array has one, otherwise one cell of the pair nearest the centre, whose partner goes to the other odd group. The pairs are then shared out along the serpentine walk in proportion to the groups' counts, the larger group first, so that A 3 B 5 and A 5 B 3 give one pattern with the names swapped.

The least residual follows from parity. In half pitches a cell's x offset from the centre is 2 col - (cols - 1), and a group of n cells sums n such odd or even numbers. Its sum is odd, and so at least 1, whenever n (cols - 1) is odd, which puts its centroid at least 1/(2n) of a pitch off in x. The same holds for rows. The construction above reaches that bound in both axes for every group, which is why centroid order takes at most two groups of odd count: three odd groups in 1x3 cannot all sit on the centre, and their true least is not the parity bound. The tiler checks every centroid placement against the bound and stops with an error naming a bug if any group misses it.

| case | placement, row 0 first | residual of each group (pitches) | least |
| --- | --- | --- | --- |
| 1:7 in 2x4 | B B B B / B B A B | A (0.5, 0.5), B (-0.0714, -0.0714) | A (0.5, 0.5), B (0.0714, 0.0714) |
| 4:5 in 3x3 | B A B / A B A / B A B | both (0, 0) | both (0, 0) |
| 7:7 in 2x7 | A B A A B A B / B A B B A B A | A (0, -0.0714), B (0, 0.0714) | both (0, 0.0714) |
| 1:1 in 1x2 | A B | A (-0.5, 0), B (0.5, 0) | both (0.5, 0) |
| 3:5 in 2x4 | B B A B / B A A B | A (0.1667, 0.1667), B (-0.1, -0.1) | A (0.1667, 0.1667), B (0.1, 0.1) |

These are the expected results of tests/tcl/tiler_arrays.test, which also holds every two-group split of 2x2, 3x3, 8x8, 1x8, 8x1, 3x5, 2x7, 5x5 and 7x8 to its least residual and shows that a hand-written 4:5 placement with one pair swapped misses it. The residual in um is the residual in pitches times the array's x pitch or row pitch, which the strap channels make uniform.

## Dummies and shields

`-dummies N` surrounds the active units with N rings of dummies: ndummy or pdummy for the transistor leaves, and a unit of the same leaf for res_unit and cap_unit. Every dummy terminal is on the ring's net, in the layout and in the emitted netlist, where LVS drops them as shorted devices. Dummy columns of a transistor array take the dummy leaf's width (1.46 um), and a dummy in an active column is centred in it, so the active units keep a uniform pitch and their residual in pitches. The mirror fingers' S rails run under the dummies' free bottom band to their trunk.

`-shield {NETS}` runs each named net's tracks and trunk between two lines of the ring's net on the same metal, one track pitch away on either side. The emitted netlist names each shielded net in a comment, because shields add no device. A net of one pin has no strap to shield and is refused, and so is the ring's net itself.

Every strap of the ring's net, dummy ties and shields alike, runs to the array's left edge, where a metal2 bar over the ring's left side takes it through a stack of vias. The bar reaches the ring through a via1 in the middle of every left edge piece, between the piece's two mcons, because Magic refuses a contact that overlaps one of a subcell. A capacitor array with ties starts 1.0 um further right, to keep the via stacks' metal3 away from the first column's capm.

## Straps

Every net with more than one pin is strapped in horizontal channels between the rows. A pin leaves its unit on a vertical stub, up into the channel above its row or down into the channel below, and lands with a via on its net's track there. A channel has a lower half for stubs from the row below and an upper half for stubs from the row above, so that no two stubs meet. A net with tracks in more than one half-channel, or with rails in several rows, is joined by a vertical trunk right of the array. Tracks and trunks are packed by the left-edge method. Every lower half is as tall as the tallest lower half, and likewise every upper half, so the row pitch is uniform and a centroid in pitches is a centroid in um.

| leaf kind | pins leave | stubs and trunks | tracks | vias |
| --- | --- | --- | --- | --- |
| res_unit | A down, B up | metal1, continuing the heads | metal2 | via1 |
| transistor leaves | up, through a via1 on a metal1 pad | metal2 | metal3 | via2 |
| cap_unit, BOT | down, off the metal3 plate | metal3 | metal4 | via3 |
| cap_unit, TOP | down, through a via4 beside the leaf's via3 patch | metal5 | metal4, 1.2 um wide | via4 |

The mirror fingers' S rails abut along each row and run on metal1 to a trunk. Each port is labelled once, halfway between the first two vias of its trunk or track, because Magic moves a label drawn on a via onto the via layer.

A capacitor array cannot abut its units. The kit's rule capm.2b wants 1.2 um between bottom plates and Magic's capm.11 wants 1.34 um between a capm and unrelated metal3, while cap_unit leaves 0.5 um around its capm. The tiler therefore sets the cap columns 8.6 um apart, keeps at least 0.6 um between rows, and starts the trunks 1.0 um right of the array. The TOP tracks sit below the BOT tracks in each channel, so that no unrelated metal3 comes near the capm of the row below.

## Area

From `signoff run signoff/arrays.toml` on the tiler's landing (area_um2 is the box of the cell, ring included):

| array | area (um2) | bare units (um2) |
| --- | --- | --- |
| res_r8c8, two series groups | 1845 | 864 |
| cap_r8c8, two groups | 8627 | 4096 |
| npair_r8c8, mirrored halves | 1354 | 475 |
| nmirror_r8c8, two groups | 1132 | 414 |

The channels cost most: a two-group cap_r8c8 has a row pitch of 13.5 um for 8.0 um units, and a pair array carries five tracks above every row. The architecture gives C1's 80 units 5200 um2, about the bare units alone, so C1 will need a larger capacitor unit, straps over the plates on metal5, or both (DR12).

## Layout reader

mocra/readers/layout_reader.py holds a GDS to what the placement file (build/place/NAME.place, written with every array) asked, on three points that extraction cannot see:

| check | how it is read from the GDS |
| --- | --- |
| guard ring | every corner and edge piece present, in line and abutting around the array |
| unit order | each unit's group traced from its pin through metal and vias to a labelled net (for the pair leaves, from its mirroring), against the requested pattern, and each group's centroid against its least residual in centroid order |
| unit count | each group's units counted along its series chain from the A label to the B label, or by their nets, with dummies left out and each dummy pin traced to the ring's net |

Poly and licon are not traced, so a resistor's heads and a transistor's terminals stay apart, and a via3 inside a capm joins the capm to metal4 only. `make check` runs it on every array of the CI list, and the fault guard_ring_edge_deleted (tests/faults/guard_ring_edge_deleted.patch, which leaves out the second edge piece of the top side) must make its ring check fail with "guard ring". DRC and LVS pass on that fault.

The reader does not catch a unit or dummy moved off its place when no other active unit is there to compare it with (a lone 1x1 unit), it tells a pair unit's group by its mirroring alone, and it accepts a series chain whatever order it takes through its group's units.

## Tile benches

signoff/arrays.toml runs two benches through mocra/benches/tile_bench.py at tt, ss and ff, each with the extracted array and a renamed copy of its emitted netlist side by side in one deck (benches/tiles). From `signoff run signoff/arrays.toml` in `make check` on the landing of this work:

| figure | tt | ss | ff | limit |
| --- | --- | --- | --- | --- |
| res_tiles.error_pct, res_string_r8c8 | 0 | 0 | 0 | -1 % to 1 % |
| cap_tiles.error_pct, cap_plate_r8c8 | 2.83 | 2.47 | 3.27 | -1 % to 5 % |

The string simulates to 3998.78 kOhm at tt against 3998.89 kOhm by hand (64 units of 62.48 kOhm from the model card, with the body at its 25 C value because ngspice applies no tc1 to it, see tests/misses.md). The driver fails at tt when the string's extracted or emitted figure is beyond 1 % from the hand value, so a string one unit short (-1.56 %) is caught. The plate's hand value is its 64 units alone, 6543.68 fF from the model card and the drawn 7 um plates, which its emitted figure must meet within 1 %. Its extracted figure carries the wiring, which the cap_tile_error row holds to the emitted one. Because resistor bodies are simulated from the same drawn l and w on both sides, the resistor row sees only an error shared by every unit; lengthening every extracted unit by 0.1 um reads +1.18 % and fails it. The plate's error is its extracted wiring between TOP and BOT, 185.3 fF on 6543.7 fF at tt. The units' own via3 patches account for 64 x 0.94 = 60 fF of it (docs/primitives.md), and the straps, the metal4 pads of the top-plate vias and the metal5 stubs over the plates for the rest.

## Area against Magic's resistor

mocra/readers/area_report.py, in `make check`, prints each resistor group of the CI list against one straight sky130_fd_pr__res_xhigh_po_0p35 of the same value drawn by Magic's device generator in the same run, with the generator's own guard ring. A group's tiled area is its share, by unit count, of the array's box with its ring and any dummies. The figure is not gated. On the landing of this work the series arrays take 1.3 to 2.3 times the generated resistor (res_r8c8 1.75, res_string_r8c8 1.51), because of the strap channels, the trunks and a ring sized in whole pieces, and parallel groups of a few units are far larger than a low-value strip (18 to 32 times). The generated box is held to its hand value, 0.35 + 2 (0.48 + 0.17 + 0.125) um wide and l + 5.71 um tall (1.90 um by 14.21 um at l = 8.5 um).

## Magic

Magic drops the urpm layer (79/20) of res_unit from every GDS after the first that one session writes, which turns the units into res_generic_po in extraction. The layout writer therefore reads every leaf afresh with `flush` before it places them.

## Checks

`make` builds the CI list: 1x1, 2x2, 3x3, 8x8, 1x8, 8x1 and 3x5 of each of the six tiled leaves, 1x1, 2x2 and 3x5 of each long-channel leaf, two groups in centroid order from two units up (the smaller group first), res_unit in series except for a parallel 3x5, a 2x2 of each of the nine leaves with one ring of dummies, three arrays with shielded nets, one-group 8x8 arrays of res_unit (res_string_r8c8) and cap_unit (cap_plate_r8c8) for the tile benches, the two dummies' 1x1 arrays, and res_wide_r1c1 and res_wide_r2c2, 69 cells. The long-channel leaves take fewer sizes to keep the arrays sign-off short. signoff/arrays.toml signs them off, with the fault res_spacing_cut (tests/faults/res_spacing_cut.patch), which moves the resistor tiler's second column 0.5 um towards the first and must fail drc.

`make arrays-all` builds every size from 1x1 to 8x8 of the six leaves and of the parallel resistor, and every size of the long-channel leaves up to 4 rows or 5 columns, 604 arrays, into build/all and runs drc, lvs and pex on them. Larger long-channel arrays fail the latch-up rules (docs/primitives.md).
