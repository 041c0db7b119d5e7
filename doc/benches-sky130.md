# rect5 benches on SKY130

rect5 is drawn at schematic level from the design record designs/sky130.toml by `olarect schematic
--kit sky130` (xschem/sky130/stage.sch and rect5.sch): five stages of tcd_n, tcd_p, Cf and Cs, and
ten res_xhigh_po_0p35 bias resistors in plain ISC, RBN_i from VDD and RBP_i to VSS. Every n-TCD's deep
n-well is tied to VDD, and each switched well keeps its 10 MOhm tie. The devices are the record's
first estimate: MN and MP 8/0.5 um in two fingers, MBN and MBP 4/0.5 um, CB 12 x 12 um, Cf and Cs
70 x 70 um. The branch lengths are round 1 of `olarect size --kit sky130 --stages 5 --load 180k` at
commit ae90d89, after which that chain fell to 0.017 V. The state that the benches start from is the
same run's solve with ideal gate sources at VBN 0.708 V and VBP 0.880 V (VDD 1.778 V), because plain
ISC holds no state on this kit. The half-stage rails are not drawn yet, and the record's devices are
not yet at the 32/0.5 um of the probe runs in the plan.

You run a bench with `olarect bench load|vmin --kit sky130 --corner C`, as on SG13G2
(doc/benches-sg13g2.md): the committed deck benches/sky130/NAME.spice on the simulation netlist
build/sky130/sim/rect5.spice, which gives every transistor its junction geometry, with the wells'
junctions on the hierarchical well nets. The passive corners swap the kit's res and cap parameter
files into the transistor corner's library section.

## Load: 500 mV into 180 kOhm

Runs: `olarect bench load --kit sky130 --corner C` for each locked corner at commit 8398ff1, 900
cycles a temperature, windows of 200 cycles. The wells moved 56 to 95 mV between the last two windows
in every run.

| corner | -40 C vout (V), drift (%) | 27 C vout (V), drift (%) | +60 C vout (V), drift (%) | PCE at 27 C (%) |
|---|---|---|---|---|
| tt | 0.0163, 3.1 | 0.0161, 4.0 | 0.0165, 4.8 | 0.31 |
| ss_low | 0.0197, 4.6 | 0.0196, 1.1 | 0.0200, 0.11 | 0.60 |
| ss_high | 0.0160, 19.1 | 0.0155, 24.9 | 0.0161, 29.5 | 0.30 |
| ff_low | 0.0180, 2.4 | 0.0178, 1.4 | 0.0188, 0.22 | 0.37 |
| ff_high | 0.0141, 2.1 | 0.0139, 8.0 | 0.0149, 13.8 | 0.20 |

Every run left the seeded state at once and ended in the dead state, about 14 to 20 mV, with its
wells still moving, so none settled, and the window fits head for 5 to 20 mV. No figure of this
table meets a row. This is the collapse that the plan's probe runs found for plain ISC on this kit:
MP_1 and MN_5 cannot be compensated from VSS and VDD, and the chain falls.

## vmin: least amplitude for 1.0 V into 500 kOhm

Run: `olarect bench vmin --kit sky130 --corner tt` at commit 3fcbed0, with the 150-cycle windows of
that commit. Each trial starts from the
record's [state_500k], the ideal-source solve at 500 kOhm (VDD 2.440 V), since plain ISC holds no
state here.

| temperature | trials (mV: VDD in V, drift in %) | vin_mv |
|---|---|---|
| -40 C | 400: 0.048, 12.3; 450: 0.043, 4.8; 475: 0.044, 2.7; 487.5: 0.045, 2.4 | none printed |
| 27 C | 400: 0.046, 12.2; 450: 0.043, 3.5; 475: 0.044, 1.1; 487.5: 0.044, 0.61 | none printed |
| +60 C | 400: 0.046, 11.8; 450: 0.044, 1.9; 475: 0.045, 0.29; 487.5: 0.046, 0.56 | none printed |

Every trial fell to the dead state, so no trial reached 1.0 V and the deck printed no vin_mv, as its
rule says. The other corners were not run, since the load bench already shows the collapse there.

## Run cost

A load run of 2,700 cycles took 318 s at tt on one core with seven other runs beside it, about
118 ms a cycle at 100 steps a cycle.

## Not run yet

- The load and vmin benches in signoff: rect5 has no layout, so signoff has no extracted netlist to
  run them on, and its spec rows stay listed.
- The half-stage rail network, which the plan gives as this kit's answer to the collapse
  (`olarect:study:rails_network_sky130`), and the record at MN and MP 32/0.5 um.
