# SG13G2 central cells: tcd_n, tcd_p, rbias

The same three cells as on SKY130, drawn on ihp-sg13g2 by `olarect layout --kit sg13g2` with the
project's own klayout.db primitives (olarect/layout/sg13g2.py, no kit PCell) and placed by the same
cell assembly (olarect/layout/cells.py). The sizes come from the design record designs/sg13g2.toml,
and the netlists from xschem/sg13g2/*.sch with the kit's symbols. Every transistor is a 3.3 V
thick-oxide device (sg13_hv_nmos, sg13_hv_pmos), every capacitor a cap_cmim between Metal5 and
TopMetal1, and every resistor an rhigh.

The ports and the structure match the SKY130 cells. The isolation body of tcd_n (nBuLay and the
n-well ring over its edge) is the port DNW, which the parent ties to VDD. The p-well of tcd_n and the
n-well of tcd_p keep their bulk switches. SG13G2 draws no well tie, because the well-preset test
passes without one (doc/wells.md).

## Sign-off

`signoff run signoff/rect5_sg13g2.toml -v` at commit 2499b72 gave drc, lvs and pex PASS on all three
cells and caught both missing_isolation entries, and ended SIGNOFF OPEN with only the listed spec
rows open. drc is the kit's KLayout deck and Magic, lvs is Magic's extraction and netgen's compare,
and pex is Magic's extraction with coupling capacitance. The SKY130 run at the same commit gave the
same items PASS. The sizes are the bounding boxes of that build's GDS, as KLayout reads them:

    .venv/bin/python -c "import klayout.db as d; l=d.Layout(); l.read('build/sg13g2/gds/tcd_n.gds'); print(l.top_cell().dbbox())"

Antenna and density rules were not run, since signoff runs neither on these cells.

| cell | ports | size (um) | area (um2) | wiring (fF) |
|---|---|---|---|---|
| tcd_n | A K G DNW VSS | 26.55 x 30.32 | 804.9 | 36.4 |
| tcd_p | A K G VSS | 23.59 x 26.26 | 619.4 | 32.8 |
| rbias | P N VSS | 27.42 x 79.10 | 2168.9 | 426.6 |

| port | tcd_n | tcd_p |
|---|---|---|
| A | anode: drain of MN, source of MBN, bottom plate of CBN | anode: source of MP |
| K | cathode: source of MN | cathode: drain of MP, source of MBP, bottom plate of CBP |
| G | gate of MN, fed by the bias resistor outside the cell | gate of MP, fed by the bias resistor outside the cell |
| DNW | nBuLay and its n-well ring, tied to VDD in the parent | - |
| VSS | the substrate: the p-tap row along the bottom | the same |

The well nets PW and NW are labelled on the Activ of their contacted tap (Activ has no label purpose
in the kit, so the label sits on 1/0). Magic extracts them as the inner nets `pw` and `nw`, which lvs
matches to the schematic's PW and NW.

## tcd_n: the n-type threshold-compensated diode

- MN, the diode from A to K: sg13_hv_nmos, W/L 32/0.5 um in eight fingers of 4 um, gate on G.
- MBN, the bias transistor matched to MN (same L and finger width), 12/0.5 um in three fingers,
  diode-connected from G (drain and gate) to A (source).
- CBN across MBN: cap_cmim 14 x 14 um (about 0.29 pF at 1.5 fF/um2), top plate on G, bottom plate on
  A, placed above the isolation ring.
- MSN1 and MSN2 (W/L 0.42/0.45 um, the least hv NMOS length of Gat.a3) switch PW to the lower of A and K.
- Isolation: all thirteen NMOS gates stand in one p-well over nBuLay (32/0), 23.97 x 11.05 um. An
  n-well ring 1.64 um wide overlaps the nBuLay edge by more than nmosi.d and carries a contacted
  n-tap row, taken up to the DNW track. The p-well holds a contacted p-tap beside MBN. The isolation
  check finds every gate at least 1.875 um inside nBuLay (NW.d1 needs 0.62 um).
- The p-well's farthest n-diffusion lies 19.930 um from its p-tap, 70 nm inside LU.b's 20 um, so a
  wider MN needs a second p-tap.

## tcd_p: the p-type threshold-compensated diode

- MP, the diode from A to K: sg13_hv_pmos, W/L 32/0.5 um in eight fingers, gate on G.
- MBP, matched to MP, 12/0.5 um in three fingers, diode-connected from K (source) to G.
- CBP across MBP: cap_cmim 14 x 14 um, top plate on G, bottom plate on K.
- MSP1 and MSP2 (0.42/0.40 um, Gat.a4) switch NW to the higher of A and K. One n-well holds the four
  PMOS and a contacted n-tap, whose farthest p-diffusion lies 19.830 um away (LU.a allows 20 um).

## rbias: one bias resistor

- rhigh, 0.5 um wide, 40 segments of 77.2 um (3088 um in all) side by side at a 0.68 um pitch (Gat.b
  and M1.b 0.18 um), joined in series by Metal1 at alternate ends. P and N are the two free heads, and VSS is the contacted substrate
  p-tap along the top.
- Every layer of the rhigh device is drawn: the body on PolyRes between two contacted GatPoly heads,
  SalBlock over the bodies, and one shape each of pSD, nSD and EXTBlock over the whole array. Rhi.b
  wants pSD and nSD alike, and Magic takes the poly for an rhigh only under all three.
- Its resistance: ngspice on the schematic netlist gives 9.9996 MOhm at typical, 27 C, 1.0 V,
  against 9.9996 MOhm from the kit model in closed form, 1360 ohm/sq over l / (w - 0.08 um) plus
  80 ohm um / w for each head. The model narrows the body by 0.04 um in the subcircuit and again by
  the r3_cmc card's xw, so the effective width is 0.42 um. Run: `.venv/bin/python -m pytest -q -s
  tests/test_rbias_resistance.py` at commit 2499b72. Magic extracts the 40 segments, and signoff
  merges them into the schematic's one device of 3088 um.

SG13G2 gets no implant check of its own (`olarect implants --kit sg13g2` exits 2 saying so), because
signoff's SG13G2 deck already holds rhigh's Rhi.c (pSD and nSD enclosure 0.18 um), Rhi.d (SalBlock to
Cont 0.20 um) and Rhi.e (EXTBlock enclosure 0.18 um).

## Tests on these cells

`make test` runs the isolation and tap checks on the built cells (`make checks KIT=sg13g2`), and
tests/test_isolation.py and tests/test_taps.py hold the same checks on generated SG13G2 layouts: an
nBuLay enclosure exactly at NW.d1 and one grid step short, a diffusion exactly at the latch-up reach
and one grid step past it, and the built tcd_p with its substrate tap deleted. The planted fault
tests/faults/missing_isolation_sg13g2.patch stops the isolation primitive from drawing nBuLay. Its
entry missing_isolation_check fails the isolation check with "outside nbulay", and its entry
missing_isolation_lvs fails lvs on tcd_n, where VSS takes the body of the four NMOS and the
schematic's pw is left unmatched. tests/test_primitives_sg13g2.py draws each primitive without one
rule value it reads and at one grid step under each least size, and each must refuse.

## What was not run

- signoff simulates nothing on these cells. The half-wave sweep and the four-stage proof of release 1
  simulate their devices, with the wells' junctions sized from these layouts (doc/wells.md).
- The stage capacitors of the record (82 x 82 um) exceed the largest cap_cmim that the kit's xschem
  size check accepts (5625 um2), so the stage cell must split each of them. No stage is drawn yet.
