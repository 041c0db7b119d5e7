# CI budget

Measured with `bash .ci/run` (CI=true, an empty HOME, a fresh clone) on this project's own machine.
Each figure names its run. The per-part simulation budget of the plan (architecture section 8: benches
in ngspice processes and RF cycles, 45 core-minutes per kit at most) is not measured yet, because no
bench exists; it stays open in signoff/pending as `olarect:ci:budget` until the rect5 issue measures it.

| run | cores | commit | wall time | parts |
|---|---|---|---|---|
| `bash .ci/run` | 8 | 5742915 | 57 s | venv and pip install about 30 s; build (xschem netlists, layouts, pictures) and pytest (38 tests, 0.6 s); signoff: drc 5 s, lvs 1 s, pex 1 s |
| `taskset -c 0,1 bash .ci/run` | 2 | ca1c9f4 | 69 s | pytest 42 tests in 13.6 s (two ngspice runs of the rbias netlist); signoff: drc 6 s, lvs 2 s, pex 2 s |
| `bash .ci/run`, with the locked files beside the clone as CI has them | 8 | 0309b13 | 61 s | pytest 56 tests in 13.5 s; signoff: lock PASS, drc 4 s, lvs 1 s, pex 1 s |
| `taskset -c 0,1 bash .ci/run`, the same | 2 | 0309b13 | 63 s | pytest 56 tests in 14.7 s; signoff: lock PASS, drc 6 s, lvs 2 s, pex 2 s |
| `bash .ci/run`, the same | 8 | 973eced | 58 s | pytest 58 tests in 13.3 s; signoff: lock PASS, drc 4 s, lvs 1 s, pex 1 s |
| `bash .ci/run`, the same | 8 | 95bb86f | 43 s | isolation and tap checks under 1 s each; pytest 107 tests in 8.9 s; signoff: lock PASS, drc 3 s, lvs 0 s, pex 0 s, faults 2 s (two missing_isolation entries) |
| `taskset -c 0,1 bash .ci/run`, the same | 2 | ba45a12 | 43 s | pytest 107 tests in 9.0 s; signoff: lock PASS, drc 4 s, lvs 2 s, pex 2 s, faults 3 s |
| `bash .ci/run`, the same | 8 | 837fdc0 | 69 s | pytest 167 tests in 29.7 s, 22 of them ngspice runs (below); signoff: lock PASS, drc 3 s, lvs 0 s, pex 0 s, faults 3 s |
| `taskset -c 0,1 bash .ci/run`, the same | 2 | 2ac5dd6 | 72 s | pytest 167 tests in 31.5 s; signoff: lock PASS, drc 3 s, lvs 2 s, pex 2 s, faults 3 s |

Every run ended `SIGNOFF OPEN` with every open item on the pending list, and `.ci/run` exited 0. The
limit is 60 minutes on 8 and on 2 cores.

The first two runs had no copy of the locked files beside the clone, so signoff's lock check had
nothing to compare there (N/A); the later runs had one, as CI has, and lock passed.

## The half-wave TCD sweep

CI does not run the whole sweep. It runs the committed optimum of each TCD type again, with its VT,
and compares them with the sweep tables in tests/cases (tests/test_sweep.py). Those are 4 ngspice
processes per kit of at most 600 RF cycles each, beside 2 rbias runs and 10 small runner tests of
well under a second each, 20 ngspice processes in all.

The whole sweep is `make sweeps`, outside CI:

| run | commit | ngspice processes | wall time, 8 cores | core time |
|---|---|---|---|---|
| `make sweeps` (`olarect sweep` on sky130, then sg13g2) | 7ccaedb | 55 on SKY130 (5 of them points run again with 1,600 cycles), 50 on SG13G2 | 93 s | 10.6 core-minutes of user time |
| `olarect sweep --kit sky130 --out /tmp/sw20`, the n-TCD driven at its cathode, tt 27 C, ss -40 C and ff +60 C, with the comparison form (the code of 0dd7744 before its commit) | 06796f0 with local changes | 174 | 191 s | 22.9 core-minutes of user time |
| `make sweeps`, the same on both kits | 0dd7744 | 174 on SKY130, 185 on SG13G2 (11 points run again with 1,600 cycles) | not timed | not timed |

In that run's own ngspice logs, with 8 runs side by side, a point of 600 RF cycles took 6.2 s on
average (7.5 s at most) on SKY130 and 6.3 s (8.4 s at most) on SG13G2, model loading included, and a
SKY130 point run again with 1,800 cycles took 9.4 s. Both sweeps together stay well inside the 45
core-minutes per kit of the plan. With three corners and the comparison form the SKY130 sweep took
22.9 core-minutes, still inside it.

## Release 1: the four-stage proof

CI runs the proof of both kits in tests/test_release1.py: `olarect size` and `olarect verify` for four
stages into 500 kOhm at tt, 27 C, with the two second opinions on SG13G2. Counted from the sizing's own
run folders (one ngspice process each, single-threaded, 100 time steps per RF cycle):

| kit | ngspice processes | RF cycles |
|---|---|---|
| SKY130 | 7: two I-V sweeps of the bias transistors, the ideal run (800 cycles), ISC and own-stage round 1 (600 each), and the ideal run at the capped targets (600, then once more with 1,800 as it had not settled) | 4,400 |
| SG13G2 | 13: two I-V sweeps, the ideal run (800), five ISC rounds and one own-stage round (600 each), two verify runs (600 each), the verify run again at 200 steps per cycle (600), and one operating-point deck of ten points for the hand check | 6,800, the finer run counting twice |

The ISC and own-stage rounds of one kit run side by side, and so do the two verify runs; the kits run
one after the other. The plan's budget (architecture section 8) gives pytest with the release-1
proof about 10 processes per kit: SKY130 stays inside it, and SG13G2 is 3 over with its two second
opinions. The sweep and runner tests add their 20 short processes (above).

| run | cores | commit | wall time | parts |
|---|---|---|---|---|
| `bash .ci/run` | 8 | cff7de5 | 563 s, exit status 2 | pytest 210 tests in 530 s; one test failed (test_sweep.py still held the SG13G2 width at 8 um), so signoff did not run |
| `taskset -c 2-7 bash .ci/run`, beside the next run | 6 | 4f406a9 | 545 s | pytest 211 tests in 503 s (208 passed, 3 SKY130 release-1 cases expected to fail as listed misses); signoff: lock PASS, drc 4 s, lvs 1 s, pex 1 s, faults 2 s; 11.2 core-minutes of user time |
| `taskset -c 0,1 bash .ci/run`, beside the run before | 2 | 4f406a9 | 551 s | pytest 211 tests in 508 s; signoff: lock PASS, drc 4 s, lvs 2 s, pex 2 s, faults 2 s; 11.2 core-minutes of user time |

| `bash .ci/run`, with the wells' junctions and ties in every deck | 8 | 45c0e50 | 388 s | pytest 273 tests in 353 s (269 passed, 4 listed misses expected to fail: the three SKY130 release-1 cases and tcd_n's tie time constant); signoff: lock PASS, drc 4 s, lvs 1 s, pex 1 s, faults 2 s |
| `taskset -c 0,1 bash .ci/run`, the same | 2 | 05ca0a8 | 368 s | pytest 273 tests in 328 s (269 passed, 4 listed misses); signoff: lock PASS, drc 4 s, lvs 1 s, pex 1 s, faults 2 s |

Two cores do as well as six here because the proof never runs more than two ngspice processes at a
time (ISC and own-stage side by side) and the kits run one after the other. Both runs ended
`SIGNOFF OPEN` with every open item listed, and `.ci/run` exited 0, well inside the 60 minutes.
| `bash .ci/run`, with the cathode-driven sweep tables and the well-preset test | 8 | 0df9c7b | 516 s | pytest 305 tests in 484 s (300 passed, 5 listed misses expected to fail: the three SKY130 release-1 cases, tcd_n's tie time constant and SG13G2's n-TCD shape at ss -40 C); signoff: lock PASS, drc 3 s, lvs 1 s, pex 1 s, faults 2 s |
| `taskset -c 2-7 bash .ci/run`, with the implant check, beside the next run | 6 | 7903215 | 506 s | the implant check under 1 s a cell; pytest 327 tests in 475 s (322 passed, 5 listed misses); signoff: lock PASS, drc 3 s, lvs 1 s, pex 1 s, faults 2 s |
| `taskset -c 0,1 bash .ci/run`, beside the run before | 2 | 7903215 | 554 s | pytest 327 tests in 522 s (322 passed, 5 listed misses); signoff: lock PASS, drc 3 s, lvs 2 s, pex 2 s, faults 2 s |

The well-preset test adds, per kit, one solve at ss -40 C of 800 RF cycles (SKY130 without its ties:
once more with 2,600, as it does not settle) and three preset runs of 500 cycles side by side, 4
ngspice processes on SG13G2 and 9 on SKY130 with and without the ties. The sweep tests run the
release curves' optimum points again as before. All three runs ended `SIGNOFF OPEN` with every open
item listed, and `.ci/run` exited 0, inside the 60 minutes on 8, 6 and 2 cores.

With the SG13G2 cells drawn and signoff/rect5_sg13g2.toml in `make test`, `bash .ci/run` on 8 cores at
55d3131 took 607 s and exited 0. Both configurations ended `SIGNOFF OPEN`, and SG13G2's drc, lvs and pex
passed. With the SG13G2 missing_isolation fault, the drawn SG13G2 wells and the SG13G2 primitive, tap and
isolation tests, both were measured on a clean clone with an empty HOME:

| run | cores | commit | wall time | parts |
|---|---|---|---|---|
| `bash .ci/run`, with two `olarect size` runs and four `olarect bench` runs on cores 4 to 7 for part of the time | 8 | ae90d89 | 676 s, exit status 0 | pytest 374 tests in 620 s (369 passed, 5 listed misses); signoff SKY130: drc 4 s, lvs 1 s, pex 1 s, faults 3 s; SG13G2: drc 6 s, lvs 0 s, pex 0 s, faults 3 s |
| `taskset -c 0,1 bash .ci/run`, with `olarect bench` runs on cores 2 to 7 | 2 | ae90d89 | 821 s, exit status 0 | pytest 374 tests in 752 s; signoff SKY130: drc 5 s, lvs 3 s, pex 3 s, faults 3 s; SG13G2: drc 10 s, lvs 4 s, pex 4 s, faults 3 s |

Both ended `SIGNOFF OPEN` on both configurations with every open item listed, inside the 60 minutes.

With the rect5 schematics and the bench tests (the vmin search on its stand-in, the reader cases and one
27 C load run whose PCE is integrated again with numpy), `bash .ci/run` on 8 cores at c2ed909 took 906 s
and exited 0: pytest 436 tests in 834 s (431 passed, 5 listed misses), both configurations `SIGNOFF OPEN`.
It was not measured on 2 cores at that commit.
