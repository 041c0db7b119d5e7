# SKY130 central cells: tcd_n, tcd_p, rbias

The first cells of the rect5 macro, drawn on sky130A by `olarect layout --kit sky130` with the project's
own klayout.db primitives (olarect/layout/sky130.py; no kit PCell) from the first-estimate design record
designs/sky130.toml, and netlisted from xschem/sky130/*.sch with the kit's symbols. The sizes are the
plan's first estimate, not yet sized by the tool.

The deep n-well of tcd_n is a port of its own, DNW, which the parent ties to VDD (or to VX for a device
whose terminals reach above VDD). The p-well of tcd_n and the n-well of tcd_p keep their bulk switches,
and each well also has a DC tie of about 10 MOhm to its storage terminal, drawn inside the cell, so that
the well has a DC level of its own (architecture section 2, Wells).

Sign-off run: `signoff run signoff/rect5_sky130.toml --only drc,lvs,pex,faults -v` at commit 4f0c8e2 gave drc,
lvs and pex PASS on all three cells, and caught both missing_isolation entries (KLayout deck sky130A_mr.drc
and Magic's full rules for drc; Magic extraction and netgen's compare for lvs; Magic extraction with coupling
capacitance for pex). `signoff run signoff/rect5_sky130.toml --only drc,lvs,pex -v` at commit a4376c3 gave
drc, lvs and pex PASS again on the cells as they are drawn now. The areas and wiring capacitances below are
the second run's figures. The sizes are the bounding boxes of the same build's GDS, as KLayout reads them:

    .venv/bin/python -c "import klayout.db as d; l=d.Layout(); l.read('build/sky130/gds/tcd_n.gds'); print(l.top_cell().dbbox())"

Antenna and density rules were not run (signoff runs neither on these cells).

| cell | ports | size (um) | area (um2) | wiring (fF) |
|---|---|---|---|---|
| tcd_n | A K G DNW VSS | 72.36 x 28.50 | 2061.8 | 140.6 |
| tcd_p | A K G VSS | 68.00 x 28.36 | 1928.3 | 97.6 |
| rbias | P N VSS | 16.52 x 73.18 | 1208.9 | 14.8 |

| port | tcd_n | tcd_p |
|---|---|---|
| A | anode: drain of MN, source of MBN, bottom plate of CBN, end of the p-well tie | anode: source of MP |
| K | cathode: source of MN | cathode: drain of MP, source of MBP, bottom plate of CBP, end of the n-well tie |
| G | gate of MN, fed by the bias resistor outside the cell | gate of MP, fed by the bias resistor outside the cell |
| DNW | the deep n-well and its n-well ring, tied to VDD in the parent | - |
| VSS | the substrate: p-tap rows and the body of the tie | the same |

Each well net that is not a port carries a label in the layout: PW (tcd_n's p-well) and NW (tcd_p's
n-well), each on the li of its well's contacted tap, away from the metals that carry the ports. DNW is
labelled on its met2 track, like A, K and G. In the netlist that `signoff extract
signoff/rect5_sky130.toml tcd_n tcd_p` writes into build/extracted/, the wells are the nets `pw` and `nw`
(signoff names the inner nets after the schematic's, in lower case, which SPICE does not tell apart) and
the port `DNW` of tcd_n. A bench reaches them there by those names.

`make pictures` renders each cell with `klayout -zz` into build/sky130/png/CELL.png (not committed).

## tcd_n: the n-type threshold-compensated diode

- MN, the diode from anode A to cathode K: sky130_fd_pr__nfet_g5v0d10v5, W/L 8/0.5 um as two fingers of
  4 um; gate on G.
- MBN, the bias transistor matched to MN (same L and finger width, one 4 um finger), diode-connected from
  G (drain and gate) to A (source): the bias resistor that feeds G sets its current, and so VBN.
- CBN, the decoupling capacitor across MBN: sky130_fd_pr__cap_mim_m3_1, 12 x 12 um (about 0.3 pF), top
  plate on G, bottom plate on A, so the plate with the larger parasitic sits on the low-impedance anode.
- Bulk regulation: MSN1 and MSN2 (W/L 0.42/0.5) tie the isolated p-well PW to the lower of A and K. The
  tie RT from PW to A gives the well its DC level, which the switches alone do not hold.
- Isolation: every NMOS of the cell, switches and bias device included, stands in one p-well enclosed by
  deep n-well (64/18) and an n-well ring that overlaps the deep n-well edge (nwell.5a, nwell.6), with a
  contacted n-tap on the ring and a contacted p-tap in the p-well. The deep n-well and its ring hold no
  device. Their n-tap is taken up to the DNW track. Magic extracts PW and DNW as nodes of their own, apart
  from the substrate VSS, and lvs matches them to the schematic's PW and its port DNW.
- RT, the p-well tie: sky130_fd_pr__res_xhigh_po_0p35, 62 segments of 21.87 um (1355.94 um in all) at the
  0.83 um pitch of poly.9, from PW to A, with VSS as its body. It stands on the substrate to the right of
  the isolation ring, over the whole height of the cell, with its own contacted p-tap along its top. A
  met1 riser at its left joins that tap to the substrate row. Both of its ends lie at its bottom. The PW
  and A tracks (met2) leave the ring side by side, PW below A, and step down to the near and the far end.
- A contacted substrate p-tap row along the bottom, under the ring and the tie, carries VSS. The whole cell
  is under the 5 V marker hvi, which reaches 0.18 um (diff/tap.22) past every diffusion and tap.

## tcd_p: the p-type threshold-compensated diode

- MP, the diode from A to K: sky130_fd_pr__pfet_g5v0d10v5, W/L 8/0.5 um (two fingers of 4 um), gate on G.
- MBP, matched to MP (one 4 um finger), diode-connected from the cathode K (source) to G (drain and gate).
- CBP across MBP: 12 x 12 um MIM, top plate on G, bottom plate on K.
- MSP1 and MSP2 (0.42/0.5) tie the n-well NW to the higher of A and K. One n-well holds all four PMOS,
  with a contacted n-tap.
- RT, the n-well tie from NW to K: the same resistor as tcd_n's, drawn the same way to the right of the
  n-well, with the NW and K tracks side by side, NW below K.
- A substrate p-tap row along the bottom, under the devices and the tie, carries VSS.

## The well ties

Both ties come from the record's `[well_tie]` section, one fold for both cells. Its total length is
computed from the kit model exactly as `[rbias]` is (2000 ohm/sq body over l - 0.0592 um by the effective
width 0.2712 um, plus 111.9 ohm per head), which gives 1355.79 um for 10.0 MOhm (printed by the test
below). The record's 62 x 21.87 um is 0.01 % longer. The fold is the tallest with an even count that keeps the tie no taller than
tcd_n, and an even count puts both ends at the bottom. The schematics hold each tie as one device of the
summed length, and signoff merges the 62 extracted segments into it.

| cell | tie | body | length (um) | R, ngspice (MOhm) | R, closed form (MOhm) |
|---|---|---|---|---|---|
| tcd_n | PW to A | VSS | 62 x 21.87 | 10.0011 | 10.0011 |
| tcd_p | NW to K | VSS | 62 x 21.87 | 10.0011 | 10.0011 |

R is measured at tt, 27 C, 1.0 V on the tie of each built schematic netlist by
tests/test_well_tie_resistance.py (`.venv/bin/python -m pytest -q -s tests/test_well_tie_resistance.py`
at commit 82b0842), which also checks the record's length against the closed form within 0.5 %. The
capacitance of each well and the time constant that its tie gives it are in doc/wells.md.

The ties cost most of each cell's area. The figures before are from `signoff run
signoff/rect5_sky130.toml --only drc,lvs,pex -v` at commit 9248a7a (clean tree) and the same bounding-box
read of its GDS, and the figures after are from the sign-off run at 4f0c8e2 above.

| cell | before: size (um) | before: area (um2) | after: size (um) | after: area (um2) | growth (um2) |
|---|---|---|---|---|---|
| tcd_n | 24.47 x 28.44 | 695.93 | 72.25 x 28.44 | 2054.6 | 1358.7 |
| tcd_p | 14.70 x 23.19 | 340.89 | 67.89 x 28.25 | 1917.8 | 1576.9 |

The growth of tcd_n is the tie less the PMOS switches and the n-well extension that held them, which went
away with the DNW port. tcd_p also grows by 5.06 um in height, because the shared fold is set by tcd_n.

## rbias: one bias resistor

- sky130_fd_pr__res_xhigh_po_0p35, 20 segments of 67.8 um (1356 um in all) side by side at a 0.83 um pitch
  (poly.9 spacing 0.48 um), joined in series by li1 and met1 at alternate ends; P and N are the two free
  heads, VSS the contacted substrate p-tap along the top, which is the body terminal of every segment.
- Its resistance: ngspice on the schematic netlist gives 9.996 MOhm at tt, 27 C, 1.0 V, against
  10.002 MOhm calculated in closed form from the kit model's equations (2000 ohm/sq body over
  l - 0.0592 um by w - 0.056 - 0.0672 x (0.69 - w) um, plus 188.2 / (weff + 1.41) ohm per head): test
  tests/test_rbias_resistance.py, `make test` at commit 46b2000. The kit symbol's 2000 x L / 0.35 would
  have given 12.9 MOhm for 1750 um, which is why the record holds 67.8 um segments rather than 87.5 um.
- Magic extracts 20 devices of l = 67.8 um in series; signoff merges them to the schematic's one 1356 um
  device.

## What was not run

- signoff simulates nothing on these cells; the half-wave TCD sweep and the four-stage proof of
  release 1 simulate their devices, with the wells' junctions of doc/wells.md.
- The cells are not yet placed in a stage or in rect5, so nothing here is a figure of the rectifier.
