# SKY130 central cells: tcd_n, tcd_p, rbias

The first cells of the rect5 macro, drawn on sky130A by `olarect layout --kit sky130` with the project's
own klayout.db primitives (olarect/layout/sky130.py; no kit PCell) from the first-estimate design record
designs/sky130.toml, and netlisted from xschem/sky130/*.sch with the kit's symbols. The sizes are the
plan's first estimate, not yet sized by the tool.

Sign-off run: `signoff run signoff/rect5_sky130.toml` at commit 46b2000 gave drc, lvs and pex PASS on all
three cells (KLayout deck sky130A_mr.drc and Magic's full rules for drc; Magic extraction and netgen's
compare for lvs; Magic extraction with coupling capacitance for pex) and ended SIGNOFF OPEN, every open
item listed in signoff/pending. The sizes and wiring capacitances below are that run's figures
(`-v`, same commit). Antenna and density rules were not run (signoff runs neither on these cells).

| cell | ports | size (um) | area (um2) | wiring (fF) |
|---|---|---|---|---|
| tcd_n | A K G VSS | 24.47 x 28.44 | 695.93 | 91.0 |
| tcd_p | A K G VSS | 14.70 x 23.19 | 340.89 | 42.5 |
| rbias | P N VSS | 16.52 x 73.18 | 1208.9 | 14.8 |

`make pictures` renders each cell with `klayout -zz` into build/sky130/png/CELL.png (not committed).

## tcd_n: the n-type threshold-compensated diode

- MN, the diode from anode A to cathode K: sky130_fd_pr__nfet_g5v0d10v5, W/L 8/0.5 um as two fingers of
  4 um; gate on G.
- MBN, the bias transistor matched to MN (same L and finger width, one 4 um finger), diode-connected from
  G (drain and gate) to A (source): the bias resistor that feeds G sets its current, and so VBN.
- CBN, the decoupling capacitor across MBN: sky130_fd_pr__cap_mim_m3_1, 12 x 12 um (about 0.3 pF), top
  plate on G, bottom plate on A, so the plate with the larger parasitic sits on the low-impedance anode.
- Bulk regulation: MSN1 and MSN2 (W/L 0.42/0.5) tie the isolated p-well PW to the lower of A and K; MSP1 and
  MSP2 (sky130_fd_pr__pfet_g5v0d10v5, 0.42/0.5) tie the deep n-well NW to the higher.
- Isolation: every NMOS of the cell, switches and bias device included, stands in one p-well enclosed by
  deep n-well (64/18) and an n-well ring that overlaps the deep n-well edge (nwell.5a, nwell.6), with a
  contacted n-tap on the ring and a contacted p-tap in the p-well. The PMOS switches stand in an extension
  of the ring's n-well, so their body is NW. Magic extracts PW and NW as nodes of their own, apart from the
  substrate VSS, and lvs matches them to the schematic's PW and NW.
- A contacted substrate p-tap row along the bottom carries VSS. The whole cell is under the 5 V marker hvi.

## tcd_p: the p-type threshold-compensated diode

- MP, the diode from A to K: sky130_fd_pr__pfet_g5v0d10v5, W/L 8/0.5 um (two fingers of 4 um), gate on G.
- MBP, matched to MP (one 4 um finger), diode-connected from the cathode K (source) to G (drain and gate).
- CBP across MBP: 12 x 12 um MIM, top plate on G, bottom plate on K.
- MSP1 and MSP2 (0.42/0.5) tie the n-well NW to the higher of A and K. One n-well holds all four PMOS,
  with a contacted n-tap; a substrate p-tap row carries VSS.

## rbias: one bias resistor

- sky130_fd_pr__res_xhigh_po_0p35, 20 segments of 67.8 um (1356 um in all) side by side at a 0.83 um pitch
  (poly.9 spacing 0.48 um), joined in series by li1 and met1 at alternate ends; P and N are the two free
  heads, VSS the contacted substrate p-tap along the top, which is the body terminal of every segment.
- Its resistance: ngspice on the schematic netlist gives 9.996 MOhm at tt, 27 C, 1.0 V, against
  10.002 MOhm calculated in closed form from the kit model's equations (2000 ohm/sq body over
  l - 0.0592 um by w - 0.056 - 0.0672 x (0.69 - w) um, plus 188.2 / (weff + 1.41) ohm per head): test
  tests/test_rbias_resistance.py, same commit, `make test`. The kit symbol's 2000 x L / 0.35 would have given
  12.9 MOhm for 1750 um, which is why the record holds 67.8 um segments rather than 87.5 um.
- Magic extracts 20 devices of l = 67.8 um in series; signoff merges them to the schematic's one 1356 um
  device.

## What was not run

- No simulation of the cells themselves is part of this issue's sign-off; the half-wave TCD sweep of
  release 1 is the first one.
- The cells are not yet placed in a stage or in rect5, so nothing here is a figure of the rectifier.
