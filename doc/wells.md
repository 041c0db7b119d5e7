# Wells and their junctions

Every NMOS of a TCD stands in an isolated p-well. In tcd_n the p-well PW sits in a deep n-well DNW
(SG13G2: an n-well ring over nBuLay), which is a port of the cell and which the parent ties to VDD,
or to VX for a device whose terminals reach above VDD. Tied there, the deep n-well is reverse-biased
while VDD is the chain's highest node, even where the device's own terminals lie below VSS. When VDD
falls below the inner storage nodes (a collapse, a load step or a falling RF amplitude), the p-wells
of the upper stages pass forward of it. A forward p-well is also the emitter of a vertical PNP to
the substrate, which the junction models below leave out. Two NMOS switches tie PW to the lower of
the anode and the cathode, and in tcd_p two PMOS switches tie the n-well NW to the higher. On SKY130
the switches alone leave a well without a DC level of its own, so each switched well also has a tie
of about 10 MOhm to its storage terminal: PW to the anode A, NW to the cathode K
(doc/cells-sky130.md gives the drawn ties). SG13G2 draws no tie.

Magic extracts no well junction, only linear well capacitance, and signoff cannot extract the
SG13G2 isolation box, so the junctions stay out of the cell schematics. Instead every simulated deck
adds them on the well nets, at the sizes of the drawn wells, from one generated model file.

## Junctions of each cell

| cell | well net | junction | SKY130 model | SG13G2 model |
|---|---|---|---|---|
| tcd_n | PW | p-well to deep n-well | olarect_pw2dn | dpwdnw (PW, DNW) |
| tcd_n | DNW | deep n-well and its ring to the substrate | olarect_ps2dn | ddnwpsub (DNW, VSS) |
| tcd_p | NW | n-well to the substrate | olarect_ps2nw | ddnwpsub (NW, VSS) |

The sizes are those of the drawn wells on both kits. PW is the isolation layer (SKY130 deep n-well,
SG13G2 nBuLay) less the ring's n-well, DNW is the isolation layer and the ring together (its whole
footprint faces the substrate), and NW is tcd_p's n-well. One function, `wells.cell_wells`, reads
them from the same drawing that `olarect layout` writes, and tests/test_wells.py compares them with
KLayout's area and perimeter of the built GDS within 1 %.

The kit's isolbox subcircuit joins dpwdnw and ddnwpsub, but it takes only the outer box and works
the p-well out as (w - 2.1 um) x (l - 2.1 um), a ring of 1.05 um. The drawn ring is 1.64 um wide, so
isolbox would give PW 255.7 um2 where 216.4 um2 is drawn. Each half is therefore placed alone, with
the drawn area and perimeter passed as dpwdnw's aw and pw and ddnwpsub's ab and pb. The figures
below come from `.venv/bin/python -m pytest -q -s tests/test_wells.py` at commit 2499b72, on the
record's sizes.

| kit | cell | well | area (um2) | perimeter (um) | box (um) |
|---|---|---|---|---|---|
| SKY130 | tcd_n | PW | 141.94 | 48.65 | 14.61 x 9.72 |
| SKY130 | tcd_n | DNW | 261.74 | 65.45 | 18.81 x 13.92 |
| SKY130 | tcd_p | NW | 71.85 | 38.15 | 13.91 x 5.17 |
| SG13G2 | tcd_n | PW | 216.40 | 64.27 | 22.53 x 9.61 |
| SG13G2 | tcd_n | DNW | 332.56 | 77.39 | 25.81 x 12.89 |
| SG13G2 | tcd_p | NW | 124.60 | 55.73 | 22.27 x 5.60 |

Until commit 2499b72 the SG13G2 wells were estimated from the device row and the enclosure rules,
with isolbox on the estimated box (PW 102.2 um2, DNW 21.60 x 7.34 um, NW 101.7 um2), because no
SG13G2 cell was drawn.

## The model file

`olarect wells --kit K` writes build/K/models/wells.spice, and `make` runs it for both kits. The
SKY130 signoff configuration names the SKY130 file under `[spice] include`, so every signoff bench
can add the junctions on the labelled well nets. That file holds the corner multipliers of tt, which
its header states. Every deck that `olarect` writes (the half-wave sweep, and the multipliers of
`olarect size` and `olarect verify`) carries the same models at its own run's corner.

On SKY130 the three cards come from libs.tech/ngspice/parasitics: pw2dn in its rs = 0 form
(sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor), ps2dn and ps2nw, with the area and
perimeter multipliers of corners/C/nonfet.spice written in as numbers. The combined library's pw2dn
and ps2dn give 0 A at 0.4 V forward in ngspice 45 (design review V1), and the combined library holds
subcircuits under the kit's names, so the generated models are named olarect_pw2dn, olarect_ps2dn
and olarect_ps2nw. On SG13G2 the file holds the kit's dpwdnw and ddnwpsub subcircuits from
libs.tech/ngspice/models/diodes.lib as they are. The kit gives them no corners.

Each SKY130 card is split in two: NAME for the bottom wall, sized by area, and NAME_sw for the
sidewall written as a bottom wall of its own (cj, mj, pb, cta, tpb and js taken from cjsw, mjsw, php,
ctp, tphp and jsw), sized by the perimeter. This works round a fault of ngspice 45: past fc x php of
forward bias (0.27 V for pw2dn) it integrates the sidewall charge wrongly, and the current rings. A
ramp from 0.2 to 0.45 V forward on the card in one piece draws a current that swings down to
-1.35 uA, where the split card never drops below 21 nA. In a trial of `olarect size` on SKY130 before
the split (its run folder was not kept), ISC round 1, whose upper p-wells pass 0.27 V forward of a
collapsing VDD, stopped with "timestep too small" at 23 us, and runs with the sidewall capacitance
of pw2dn set to zero did not. In reverse bias the split card has the small-signal capacitance of the card in one piece
(44.993, 52.432 and 71.819 fF at 2, 1 and 0 V reverse, and 82.090 fF at 0.2 V forward, both ways,
tests/test_wells.py at commit 82b0842).

The same fault acts on SG13G2. Every rect5 bench run in which the chain collapsed, so that p-wells
passed forward of their isolation at VDD, stopped with "Timestep too small" (load at ss and -40 C,
vmin trials at tt), and the same run without dpwdnw's capacitance diode dincaparea ran through. So the
generated file writes dpwdnw with that diode's sidewall as a diode of its own (cj, mj and vj taken from
cjsw, mjsw and php, sized by the perimeter that the kit gave as pj). It keeps the kit's small-signal
capacitance (150.370, 236.017 and 282.921 fF at 2 V and 0 V reverse and 0.3 V forward) and its current
at 0.5 V forward (6.915 nA), both ways alike (tests/test_wells.py at commit 1b1bf02). ddnwpsub is left
as the kit ships it, because an n-well or the isolation body never passes forward of the substrate.

## Well ties (SKY130)

Each tie is 10.0011 MOhm at tt, 27 C (doc/cells-sky130.md). Its time constant is set by the whole
capacitance of the well node, which an AC run measures with every other node of one placed TCD at
0 V, where the junctions are widest: the well junctions and the devices' own source and drain
junctions to the well all count.

| cell | well | capacitance at 0 V (fF) | of it the well junction (fF) | R x C (us) | R x C (RF cycles) |
|---|---|---|---|---|---|
| tcd_n | PW | 102.3 | 71.5 | 1.02 | 13.9 |
| tcd_p | NW | 60.3 | - | 0.60 | 8.2 |

A bench window of 50 RF cycles is 3.69 us. Both ties settle their wells well inside it, but tcd_n's
13.9 cycles is above the quarter window (12.5 cycles) that tests/test_wells.py holds them to, so that
case is a listed miss (`olarect:test:well_tie_time_constant_tcd_n_sky130`). The capacitance grows
with the devices, so a wider MN needs a shorter tie. The figures come from the same pytest run at
commit 82b0842.

## Settle rule

A run is settled only when VDD's window mean moves less than 0.5 % and every well's window mean less
than 2 mV between its last two windows (olarect/settle.py). The decks measure each switched well over
both windows, so a run that does not print them raises instead of passing. `olarect size` and
`olarect verify` hold VDD to 0.1 %, because their rounds converge to 5 mV. The sweep holds its output
to 0.1 % (of at least 5 mV) and its switched well to 2 mV. A run that does not settle is run once
more four times longer, and one that still has not settled stops the sweep or the sizing with the
drifts it saw. Every well is also a node of the solved operating state: the sizing writes each well's
mean with the chain nodes, and the next run starts from them (`.ic`).

## Second opinions

| figure | check | result |
|---|---|---|
| pw2dn forward current | 567.6 um2 and 97.2 um at 0.4 V, tt 27 C, against (js A + jsw P) scaled from tref = 30 C by eg and xti, times exp(V / n Vt) | 9.750 nA by ngspice, 9.750 nA from the closed form, within 5 % |
| pw2dn as a capacitance | the n-TCD's optimum half-wave point, then the same point with a linear capacitor of the junction's value at its mean reverse bias (62.1 fF at 0.331 V) in its place, and with twice that | PCE 25.093 % with the junction, 25.096 % with the capacitor (within 1 %), 24.465 % with twice it |
| junction sizes | `wells.cell_wells` against KLayout's area and perimeter of the built GDS | equal within 1 % |
| tie resistance | ngspice on each cell's tie against the kit model's closed form | 10.0011 MOhm both ways |

## What moved

The sweep, size and verify decks carry the junctions and ties since commit 4f0c8e2, and tcd_n's deep
n-well is tied to the highest DC node instead of being switched. `make sweeps` and `make release1`
were run again (the sweep at 4f0c8e2, release 1 at edd11ea).

| kit | figure | before (commit) | with the wells |
|---|---|---|---|
| SKY130 | n-TCD optimum VB, PCE | 0.720 V, 39.3 % (7ccaedb) | 0.672 V, 25.1 % |
| SKY130 | p-TCD optimum VB, PCE | 0.895 V, 38.1 % (7ccaedb) | 0.880 V, 43.9 % |
| SG13G2 | n-TCD optimum VB, PCE | 0.523 V, 55.2 % (14bcdc0) | 0.512 V, 37.2 % |
| SG13G2 | p-TCD optimum VB, PCE | 0.533 V, 50.2 % (14bcdc0) | 0.523 V, 54.2 % |
| SKY130 | four stages into 500 kOhm: ideal sources; ISC round 1; own-stage round 1 | 1.751 V; 0.011 V; 0.089 V (9248a7a) | 1.990 V; 0.067 V; 0.182 V |
| SG13G2 | four stages into 500 kOhm: ideal sources; ISC; own-stage | 2.233 V; 2.137 V, 46.1 %; 0.302 V (14bcdc0) | 2.381 V; 2.253 V, 48.4 %; 2.266 V, 51.6 % |

The n-TCD's half-wave PCE fell by a third on both kits. In that bench the n-TCD was driven at its
anode, so its p-well followed RF through the switches, and the p-well junction's capacitance to the
deep n-well, tied to the output, was charged every cycle. The capacitor comparison above shows that
capacitance setting the PCE. In the multiplier the anode is a DC storage node. Since commit 0dd7744
the sweep drives the n-TCD at its cathode, as the chain does (design review V4). There the p-well
sits within 15 mV (SKY130) and 23 mV (SG13G2) of the anode, and the n-TCD reaches 49.9 % and
61.2 % (doc/sweep-sky130.md, doc/sweep-sg13g2.md). Driven at the anode, the p-well's mean sits 331
and 499 mV below the output. The p-TCD gained. On SKY130 its n-well, which floated at a leakage
balance before, now has its tie to the cathode, and on both kits it has its junction to the
substrate. In the four-stage chain
every VDD rose, and SG13G2's own-stage branches now hold their operating state. With the SG13G2 bias transistors at their old
8/0.5 um, n1's ISC branch needed 21.5 MOhm, so the record now holds 12/0.5 um in three fingers
(doc/release1-attempts.md). SKY130's ISC chain still falls into the bias-collapse loop.

Since commit 2499b72 the SG13G2 wells are those of the drawn cells, and since 55d3131 rhigh's
effective width is the model's 0.42 um instead of 0.46 um. `make sweeps KITS=sg13g2` at 2499b72 and
`make release1 KITS=sg13g2` at 4e8f06c were run again on them.

| figure | estimated wells, rhigh at 0.46 um (commits 0dd7744, a7d9782) | drawn wells, rhigh at 0.42 um |
|---|---|---|
| n-TCD optimum VB, PCE, cathode-driven | 0.512 V, 61.2 % | 0.512 V, 61.9 % |
| p-TCD optimum VB, PCE | 0.523 V, 54.2 % | 0.523 V, 54.5 % |
| four stages into 500 kOhm: ideal sources; ISC; own-stage | 2.381 V; 2.253 V, 48.4 %; 2.266 V | 2.404 V; 2.281 V, 48.1 %; 2.297 V |
| n1's ISC resistor | 13.08 MOhm, 4424.4 um | 12.28 MOhm, 3791.3 um |

The optimum points did not move, and the chain's VDD rose by 23 to 31 mV. The runs do not separate
the two changes. The bias resistors are now drawn at their sized values (doc/release1-sg13g2.md).

## Preset test

A switched well on SKY130 has no DC level of its own where its switches stay off, so a run started
from a wrong well level can look settled (design review V2). olarect/presets.py solves the
release-1 multiplier at ss -40 C from its solved tt state until VDD and every well have settled,
then runs it three times side by side for a fixed 500 RF cycles (300, then two windows of 100): from
the solved well levels, with every p-well 0.25 V lower and every n-well 0.25 V higher, and with the
opposite shift. The three VDDs, each the mean of the last window, must agree within 0.5 % of the
solved start's. tests/test_release1.py runs it in CI on both kits, and tests/test_presets.py holds
the comparison to its limit, to either order of two unequal results and to a run without a well
measure.

On SG13G2 the multiplier is the ISC chain with its sized bias branches. SKY130's ISC chain holds no
operating state (doc/release1-sky130.md), so there the test runs the same multiplier with ideal
gate sources at the ISC branch targets, which `olarect size` runs when the chain falls. It also
runs on SKY130 with the tie resistors left out of the netlist, the drawn junctions kept, to show
what the ties buy. Runs: `python -m pytest -s tests/test_release1.py -k presets` at commit a7d9782
for SKY130, and the same with `-k "presets and sg13g2"` at commit 4e8f06c for SG13G2, with its wells
sized from the drawn cells and rhigh at its corrected width.

| kit, multiplier | ties | solve at ss -40 C | VDD from the solved levels | p-wells low, n-wells high | p-wells high, n-wells low | worst spread |
|---|---|---|---|---|---|---|
| SG13G2, ISC with sized branches | none drawn | 2.2539 V, settled | 2.2539 V | 2.2538 V | 2.2539 V | 0.002 %, passes |
| SKY130, ideal sources at the ISC targets | 10.0 MOhm | 1.2362 V, settled | 1.2362 V | 1.2362 V | 1.2363 V | 0.004 %, passes |
| SKY130, the same | left out | 1.0832 V, not settled after 2,400 cycles (well nwp1 2.13 mV) | 1.0820 V | 0.9802 V | 1.3076 V | 20.9 %, fails |

The ties buy the DC level. With them the solve settles and the presets agree within 0.004 %,
without them the solve does not settle in 2,400 cycles, and the two shifted starts end 9.4 % low
and 20.9 % high after 500 cycles. SG13G2 passes without ties, so it draws none, as the plan
asks.

## Not run yet

- One extracted tt 27 C run with and without the junctions, to show how much they add to Magic's
  linear well capacitance: no extracted bench exists yet (`olarect:study:well_double_count_sky130`,
  `olarect:study:well_double_count_sg13g2`).
- The preset test on the load bench, which replaces the release-1 multiplier once that bench
  exists (architecture section 2, Wells).
- Corners other than tt and ss -40 C in the multiplier: the sweep runs tt 27 C, ss -40 C and ff
  +60 C, and the preset test ss -40 C; size and verify run tt 27 C only.
