# Release 1: attempts at other device sizes

The four-stage proof (500 mV at 13.56 MHz into 500 kOhm, tt, 27 C) runs at the design record's
sizes. The attempts in the first two tables were run before the decks carried the wells' junctions
and the SKY130 well ties, and before tcd_n's deep n-well was tied to VDD; the last section gives the
attempt made with them. Where the ISC chain holds no operating state there, architecture section 3 has MN and MP
widened first. This page records each variant that was tried, with the runs that gave its figures.
The variants are design records of their own in designs/attempts/. You rerun them with
`make attempts`, which sizes each into build/attempts/NAME/ and writes its document there.

Each variant needs the optimum bias of its own devices, so each was swept first with
`olarect sweep --kit K --record designs/attempts/NAME.toml --out build/attempts/NAME`. The widened
SKY130 sweeps stop at their shape check: points far below the optimum do not settle within 1,600
cycles, at VB = 0.367 V (p-TCD, 32 um), 0.28 V (p-TCD, 32 um in 1 um fingers), and 0.18 V (n-TCD)
with 0.073 and 0.147 V (p-TCD) at 64 um. Their tables are complete, so the optimum was read off the
table (the point of highest PCE) and given to `olarect size` with `--vb-opt`. Each of those
optimum points settled. The sizing's document names it as given, not as taken from a summary.

| attempt | devices (MN and MP; bias transistors) | sweep run | optimum VBN / VBP (V) |
|---|---|---|---|
| sg13g2-mn8 | 8/0.5 um in 2 fingers; 4/0.5 um in 1 | `--cores 6`, commit ef6b433, passed | 0.576 / 0.587 |
| sky130 record | 8/0.5 um in 2 fingers; 4/0.5 um in 1 | `make sweeps`, commit 7ccaedb, passed | 0.720 / 0.895 |
| sky130-mn32 | 32/0.5 um in 8 fingers; 4/0.5 um in 1 | `--cores 6`, commit ef6b433, stopped at the shape check | 0.648 / 0.821 |
| sky130-mn32-f1 | 32/0.5 um in 32 fingers of 1 um; 1/0.5 um in 1 | `--cores 6`, commit ef6b433, stopped at the shape check | 0.636 / 0.756 |
| sky130-mn64 | 64/0.5 um in 16 fingers; 4/0.5 um in 1 | `--cores 4`, commit 3fdd04e, stopped at the shape check | 0.612 / 0.792 |

The sizing runs are `make attempts` at commit 76dc5d9. Each runs
`olarect size --kit K --stages 4 --load 500k --record designs/attempts/NAME.toml --vb-opt VBN,VBP
--out build/attempts/NAME --doc build/attempts/NAME`. The record's own SKY130 run is
`olarect size --kit sky130 --stages 4 --load 500k --sweep tests/cases/sweep_sky130.toml`
(doc/release1-sky130.md names its commit).

| attempt | ideal gate sources: VDD, PCE | ISC, round 1 | ideal sources at the same per-branch targets | own-stage, round 1 | outcome |
|---|---|---|---|---|---|
| sg13g2-mn8 | 1.852 V, 44.2 % | 1.100 V, then MN_4's branch had -0.027 V (V6 above VDD) | not run | fell to 0.340 V | raised: R <= 0 for n4 |
| sky130 record | 1.751 V, 39.5 % | fell to 0.011 V | 1.288 V | fell to 0.089 V | raised: dead chain |
| sky130-mn32 | 1.978 V, 44.4 % | fell to 0.052 V | 1.679 V | fell to 0.108 V | raised: dead chain |
| sky130-mn32-f1 | 1.942 V, 43.4 % | not run | not run | fell to 0.105 V | raised: n1 needs 58.1 MOhm, above the largest drawable 40 MOhm |
| sky130-mn64 | 2.041 V, 45.4 % | fell to 0.197 V | 1.798 V | fell to 0.114 V | raised: dead chain |

SG13G2 met the proof after the record's MN and MP were widened to 32/0.5 um in 8 fingers and its
bias transistors to 8/0.5 um in 2 fingers (doc/release1-sg13g2.md). With one finger, MP_4's ISC
branch needed 39 MOhm at the 32 um optimum, above the largest drawable 20 MOhm. That figure was
computed with the sizing's own functions from the ideal run's node voltages, not by a recorded
command.

On SKY130 no width holds plain ISC. The diagnostic column tells why. With ideal sources at the
same targets the chain holds 1.29 to 1.80 V. So the targets are not the limit: the real chain-end
branches are. MP_1 and MN_4 are capped at about 0.44 to 0.51 V, their gates tied to VSS and VDD
through the least resistor. Their bias therefore falls one for one with VDD, and the chain falls
into the bias-collapse loop of architecture section 2. Widening MN and MP raises the capped bias by
about 70 mV from 8 to 64 um, and the diagnostic VDD by 0.5 V, but round 1 still collapses. The
planned answer is the half-stage bias rails of the rect5 issue, which give the chain ends their
own headroom. The three SKY130 rows stay in signoff/pending with these figures.

## With the wells' junctions

Once every deck carried the wells' junctions (doc/wells.md), the SG13G2 sweep's optimum moved from
0.523 / 0.533 V to 0.512 / 0.523 V, and the ideal four-stage chain rose from 2.233 V (commit
14bcdc0) to 2.381 V. With the bias transistors the record held until then, 8/0.5 um in 2 fingers
(the variant sg13g2-mb8), the sizing raised: n1's ISC branch needed 21.5 MOhm, above the largest
drawable 20 MOhm. The run was
`olarect size --kit sg13g2 --stages 4 --load 500k --record designs/attempts/sg13g2-mb8.toml --vb-opt
0.512,0.523 --out build/attempts/sg13g2-mb8 --doc build/attempts/sg13g2-mb8` at commit edd11ea. Own-stage
compensation held there at 2.264 V. The record's bias transistors were then widened to 12/0.5 um in 3
fingers, and the proof holds again (doc/release1-sg13g2.md).

| attempt | devices (MN and MP; bias transistors) | optimum VBN / VBP (V) | ideal gate sources: VDD, PCE | outcome |
|---|---|---|---|---|
| sg13g2-mb8 | 32/0.5 um in 8 fingers; 8/0.5 um in 2 | 0.512 / 0.523 (`make sweeps`, commit 4f0c8e2) | 2.379 V, 58.0 % | raised: n1 needs 21.5 MOhm, above the largest drawable 20 MOhm |
| sg13g2 record | 32/0.5 um in 8 fingers; 12/0.5 um in 3 | the same | 2.381 V, 58.0 % | ISC held at 2.253 V, worst TCD -7.9 mV |

## With the cathode-driven sweep

The half-wave sweep now drives the n-TCD at its cathode, as the chain does (design review V4,
doc/sweep-sky130.md). On SKY130 this moved VBN_opt from 0.672 V to 0.708 V, while VBP_opt stayed at
0.880 V, and release 1 was run again at the record's sizes: `make release1` at commit a7d9782, with
the sweep of `make sweeps` at 0dd7744. The ideal chain rose from 1.990 V to 2.057 V and, with ideal
sources at the capped targets, from 1.696 V to 1.763 V, but ISC round 1 still fell, to 0.064 V.
MP_1 and MN_4 stay capped at 0.515 and 0.514 V, 0.37 and 0.19 V short of their optimum, so the
chain ends fall into the bias-collapse loop as before. Own-stage compensation fell to 0.195 V. On
SG13G2 the cathode-driven n-TCD peaks at the same 0.512 V, so its release 1 did not change.

| attempt | devices (MN and MP; bias transistors) | optimum VBN / VBP (V) | ideal gate sources: VDD, PCE | ISC, round 1 | ideal sources at the same per-branch targets | own-stage, round 1 | outcome |
|---|---|---|---|---|---|---|---|
| sky130 record, cathode-driven sweep | 8/0.5 um in 2 fingers; 4/0.5 um in 1 | 0.708 / 0.880 (`make sweeps`, commit 0dd7744) | 2.057 V, 47.5 % | fell to 0.064 V | 1.763 V | fell to 0.195 V | raised: dead chain |

The three SKY130 rows stay in signoff/pending with these figures. The half-stage bias rails of the
rect5 issue remain the planned answer.
