# Isolation, tap, implant and 5 V marker checks

Every NMOS of rect5 stands in an isolated p-well, and every well and the substrate under a cell must
be tied to its net by a contacted tap. signoff's drc and lvs do not hold either of these in full: a
missing deep n-well does fail lvs, but a cell whose substrate has no tap passes both when no device
of its schematic connects to the substrate. Nor does it hold the implants round SKY130's
res_xhigh_po body, or the 5 V marker round SKY130's diffusions and taps (below). Four commands of
`olarect` check these on a built layout.

    olarect isolation build/sky130/gds/tcd_n.gds --kit sky130 --cell tcd_n
    olarect taps build/sky130/gds/tcd_p.gds --kit sky130 --cell tcd_p
    olarect implants build/sky130/gds/rbias.gds --kit sky130
    olarect marker build/sky130/gds/tcd_n.gds --kit sky130 --cell tcd_n

`make checks` runs the isolation check on every cell that holds isolated NMOS, the tap check on
every cell and, on SKY130, the implant check on every cell that holds a res_xhigh_po body (rbias, and
tcd_n and tcd_p for their well ties) and the marker check on every cell whose devices are all 5 V
(tcd_n and tcd_p); `make test` runs `make checks` before pytest. Each command prints one line per
device, body, implant, diffusion or tap and a last line with the count.

| exit status | meaning |
|---|---|
| 0 | every line passes |
| 1 | at least one line fails |
| 2 | the check could not run: a missing, empty or unreadable GDS, a cell not in the file, an unknown kit, kit data missing, or nothing to check (the isolation check on a cell without NMOS, the implant check on a cell without a resistor body, the marker check on a cell without diffusion or tap, and either of these two on SG13G2) |

## What is checked

The isolation check finds every NMOS gate of the flattened cell (gate poly over n-type diffusion,
outside the n-well) and holds it inside the kit's isolation layer by the kit's enclosure. It prints
the enclosure found for each gate.

| kit | isolation layer | enclosure of the gate | rule |
|---|---|---|---|
| SKY130 | dnwell (64/18) | 1.03 um | nwell.6, the deep n-well's enclosure of the n-well hole that forms the p-well |
| SG13G2 | nBuLay (32/0) | 0.62 um | NW.d1, the ring's spacing to thick-oxide N+Activ, with nBuLay under the whole hole |

The tap check splits the cell into bodies: each n-well (joined with the isolation layer under it,
which it contacts), each isolated p-well (the isolation layer outside the n-well) and the substrate
(the rest of the cell's bounding box). Each body must hold a tap of its own type whose contact
reaches metal 1 through the kit's contact stack. The substrate's tap must also be on the net
labelled VSS. Every diffusion of the opposite type in a body must lie within the latch-up distance
of one such contact.

| kit | n-diffusion to p-tap | p-diffusion to n-tap |
|---|---|---|
| SKY130 | 15 um (LU.2, LU.2.1 in deep n-well) | 15 um (LU.3) |
| SG13G2 | 20 um (LU.b) | 20 um (LU.a) |

The distance is measured from the centre of a tap contact and grown square, as Magic grows a tap
contact for LU.2 and LU.3, and the growth is kept inside the body. The SG13G2 rules measure to the
tie's edge, so the check is stricter there by the contact's enclosure. The well nets are only held to
reach metal 1; the check does not compare them with the schematic's PW, DNW and NW, which lvs does.

The layer names, the contact stack, the label layers and the substrate net come from the `[checks]`
section of olarect/kits/K.toml, and the distances from its `[rules]`.

## Resistor implants (SKY130)

The implant check finds every res_xhigh_po body of the flattened cell as the kit's layers define it:
poly (66/20) under the poly-resistor marker (66/13), outside rpm (86/20), which would make it a
res_high_po. It measures the least enclosure of all the bodies by each implant, prints it with the
place where it is least, and holds it against the rule. A body that is not wholly inside an implant
fails with the area that lies outside.

| implant | enclosure of the body | rule |
|---|---|---|
| urpm (79/20) | 0.20 um | urpm.3, the value of rpm.3 |
| psdm (94/20) | 0.11 um | rpm.4 |
| npc (95/20) | 0.095 um | rpm.5 |

signoff's drc runs the kit's KLayout deck sky130A_mr.drc and Magic. That deck holds only urpm.1a and
urpm.2 for urpm (its lines 366 and 367) and no enclosure of a poly resistor body by any implant; the
kit's other KLayout deck, sky130A.lydrc, applies rpm.3, rpm.4 and rpm.5 to rpm only (lines 309 to
311). The kit documentation's list of error messages gives the 0.2 um enclosure for urpm as urpm.3.
A random draw of layout faults found rbias with urpm's edge moved in by 0.13 um, 0.07 um round the
outer body, passing signoff's drc, so the project checks the three enclosures itself. The gap stays
listed as `olarect:tool:drc_resistor_implants_sky130`, with this check standing in; it repeats no
rule that signoff's decks apply.

SG13G2 gets no implant check, because signoff's SG13G2 deck holds rhigh's enclosures itself
(doc/cells-sg13g2.md, design review V5).

## 5 V marker (SKY130)

The marker check takes every diffusion (65/20) and tap (65/44) of the flattened cell and holds it
wholly inside hvi (75/20), as diff/tap.21 asks, with at least the 0.18 um enclosure of diff/tap.22 of
the kit's periphery rules. It prints each shape's least enclosure with the place where it is least,
and then the worst of them. A shape that is not wholly inside hvi is worse than any enclosure and
fails with the area that lies outside. The check runs only on cells whose devices are all 5 V; a
1.8 V cell, whose shapes lie outside hvi, is not given to it, and diff/tap.23 (the spacing of such a
shape to hvi) is not checked.

signoff's drc runs sky130A_mr.drc, which has no rule on hvi's enclosure of a diffusion or tap. The
kit's other KLayout deck, sky130A.lydrc, holds it as hvdifftap.22, but only with its front-end rules
switched on. Magic's rules, as signoff runs them, did not report a tap that hvi enclosed by 0.125 um.
The layout draws hvi over the cell's outline widened to reach 0.18 um past the outline of every
diffusion and tap.

SG13G2 gets no marker check: its thick-oxide marker is drawn over the whole outline grown by the
marker's enclosure rules (olarect/layout/sg13g2.py), and no project check holds it.

## Results on the SKY130 cells

`make checks` at commit 4f0c8e2, on the layouts built from the first-estimate design record with
the deep n-well of tcd_n on its own port and the well ties (doc/cells-sky130.md):

| cell | check | result |
|---|---|---|
| tcd_n | isolation | 5 NMOS gates (MSN1, MSN2, the two fingers of MN, MBN), enclosed by 2.365 to 5.550 um |
| tcd_n | taps | n-well ring over the deep n-well: 53 n-tap contacts, no p-diffusion; isolated p-well: 3 p-tap contacts, farthest n-diffusion 12.010 um; substrate: 361 p-tap contacts on VSS |
| tcd_p | taps | n-well: 3 n-tap contacts, farthest p-diffusion 12.010 um; substrate: 349 p-tap contacts on VSS |
| rbias | taps | substrate: 47 p-tap contacts on VSS |

Every line passed.

`make checks KIT=sg13g2` at commit 2499b72, on the SG13G2 cells (doc/cells-sg13g2.md):

| cell | check | result |
|---|---|---|
| tcd_n | isolation | 13 NMOS gates (MSN1, MSN2, the eight fingers of MN, the three of MBN), inside nBuLay by 1.875 to 5.170 um |
| tcd_n | taps | n-well ring over nBuLay: 72 n-tap contacts, no p-diffusion; isolated p-well: 3 p-tap contacts, farthest n-diffusion 19.930 um (LU.b 20 um); substrate: 76 p-tap contacts on VSS |
| tcd_p | taps | n-well: 3 n-tap contacts, farthest p-diffusion 19.830 um (LU.a 20 um); substrate: 67 p-tap contacts on VSS |
| rbias | taps | substrate: 79 p-tap contacts on VSS |

Every line passed. On SG13G2 the taps and the transistors share Activ, so the check cuts the gates out
of Activ before it traces a tap's net, and it reads the well labels PW and NW on Activ.

`make checks` at commit b82f6a9 ran the implant check on the same layouts:

| cell | bodies | least urpm enclosure | least psdm enclosure | least npc enclosure |
|---|---|---|---|---|
| rbias | 20 | 0.200 um | 0.125 um | 0.095 um |
| tcd_n (well tie) | 62 | 0.200 um | 0.125 um | 0.095 um |
| tcd_p (well tie) | 62 | 0.200 um | 0.125 um | 0.095 um |

Every line passed. The primitives draw urpm and npc at their rules. psdm lies 0.125 um out, because one
psdm box covers the resistor and the substrate tap beside it, and the tap's own enclosure is 0.125 um.

`make checks` at commit a4376c3 ran the marker check:

| cell | diffusions and taps | least enclosure by hvi | where (um) |
|---|---|---|---|
| tcd_n | 8 | 0.180 um | tap at (-2.790, 5.757) |
| tcd_p | 7 | 0.180 um | tap at (-0.830, 8.690) |

Every line passed. The same commit's layouts give no hvdifftap.22 item in the kit's sky130A.lydrc
with its front-end rules switched on (run with one thread, from a copy of the deck outside the
project), where the layouts of commit 9ec2078 gave 3 on tcd_n and 4 on tcd_p, each an edge 0.125 um
from a substrate p-tap at the cell's edge.

## Faults and test cases

The planted fault missing_isolation (tests/faults/missing_isolation.patch) stops the SKY130
primitives from drawing the deep n-well, so tcd_n's NMOS stand in the substrate. It has two entries
in signoff/rect5_sky130.toml: missing_isolation_check runs the isolation check, which prints
"outside dnwell" for all five gates and exits 1, and missing_isolation_lvs fails lvs on tcd_n,
because Magic then extracts the p-well as part of VSS. `signoff run signoff/rect5_sky130.toml -v` at
commit 776d539 caught both (faults PASS, 2 of 2), with drc, lvs and pex still PASS on the clean cells,
and ended SIGNOFF OPEN. Its lvs report for the fault reads: in the layout, port VSS also has the body
of four nfet_g5v0d10v5, and the schematic's net pw is unmatched.

A random draw of layout faults on the SKY130 cells left one survivor that signoff cannot catch:
tcd_p with its substrate tap row deleted. The test generator tests/cases/layout_cases.py deletes
that tap from a copy of the built tcd_p, and tests/test_taps.py holds the tap check to fail it.

The other cases are small layouts written by the same generator into a scratch folder for each kit
(no GDS is committed): an enclosure exactly at the rule and one grid step short, one isolated and one
bare NMOS in both orders, a diffusion exactly at the latch-up distance and one grid step past it, two
diffusions at 5 and 12 um in both orders, a substrate tap on another net, and a tap with a contact but
no metal. Each distance that a case draws is compared with the figure that the check prints. The
count of unisolated gates is also compared with a plain KLayout boolean (gate AND n-diffusion NOT
isolation layer) written apart in tests/test_isolation.py.

The implant check has its own generator, tests/cases/implant_cases.py, and tests in
tests/test_implants.py. The draw's survivor is rebuilt from the built rbias with urpm's left edge
moved in by 0.13 um: the check fails it with 0.070 um at the cell's left edge, and psdm and npc still
pass. Each implant exactly at its rule passes, and urpm at 0.19 um, psdm at 0.10 um and npc at
0.09 um fail, each figure equal to the drawn one. Two bodies with urpm at 0.25 and 0.22 um, and at
0.15 and 0.18 um, in both orders, report the smaller with its place at that body. A body with no
urpm fails with its whole area outside. A cell without a body, an empty cell, a garbled, empty or
missing file, `nokit` and `sg13g2` each exit 2 with one line.

The marker check has its own generator, tests/cases/marker_cases.py, and tests in
tests/test_marker.py. The built tcd_n and tcd_p each pass with a least enclosure of 0.180 um, and
each fails at 0.125 um when its hvi's bottom edge is moved up by 0.055 um. A diffusion and a tap
each at 0.18 um pass and at 0.175 um fail, each figure equal to the drawn one. A diffusion and a tap
at 0.20 and 0.175 um, and at 0.19 and 0.22 um, in both orders, report the smaller as the worst, at
its own shape. A diffusion with half its area outside hvi is worse than the tap beside it in either
order, and fails with that area; a cell without hvi fails. A cell without diffusion or tap, a garbled
or missing file, `nokit` and `sg13g2` each exit 2 with one line.

On SG13G2 the fault missing_isolation_sg13g2 stops the primitives from drawing nBuLay. Its two
entries in signoff/rect5_sg13g2.toml were both caught by `signoff run signoff/rect5_sg13g2.toml -v`
at commit 2499b72: the isolation check prints "outside nbulay" and exits 1, and lvs on tcd_n fails
with the p-well merged into VSS. The generated cases run on both kits, and the built SG13G2 tcd_p
with its substrate tap deleted fails the tap check as the SKY130 one does.
