# rect5 benches on SG13G2

rect5 is drawn at schematic level from the design record designs/sg13g2.toml by `olarect schematic
--kit sg13g2` (xschem/sg13g2/stage.sch and rect5.sch): five stages of tcd_n, tcd_p, Cf and Cs, and
ten rhigh bias resistors in plain ISC, RBN_i from VDD and RBP_i to VSS. Every n-TCD's isolation is
tied to VDD. The devices are the record's: MN and MP 32/0.5 um in eight fingers, MBN and MBP
12/0.5 um in three, CB 14 x 14 um, Cf and Cs 82 x 82 um. The branch lengths and the solved state come
from the last ISC round of `olarect size --kit sg13g2 --stages 5 --load 180k` at commit ae90d89
(VDD 2.038 V, PCE 40.8 % at tt, 27 C). The half-stage rails are not drawn yet.

You run a bench with `olarect bench load|vmin --kit sg13g2 --corner C`. It runs the committed deck
benches/sg13g2/NAME.spice, netlisted by `make` from the kit-neutral testbench xschem/tb/tb_NAME.sch,
on the simulation netlist build/sg13g2/sim/rect5.spice (one ngspice thread, one run folder), with
the corner's transistor and passive models. The deck adds the wells' junctions on the hierarchical
well nets and starts from the record's state (.ic on the schematic net names).

## Load: 500 mV into 180 kOhm

Runs: `olarect bench load --kit sg13g2 --corner C` for each locked corner at commit 1b1bf02, 900
cycles a temperature, windows of 200 cycles. vout is in V, PCE and drift in %.

| corner | -40 C vout, PCE, drift | 27 C vout, PCE, drift | +60 C vout, PCE, drift | tempdev_pct | state |
|---|---|---|---|---|---|
| tt | 1.022, 20.2, 5.895 | 2.012, 40.3, 0.000 | 1.990, 39.4, 0.000 | 49.2 | -40 C not settled |
| ss_wcs | 0.009, 0.1, 222 | 0.811, 17.3, 19.8 | 1.114, 23.1, 2.05 | 98.9 | collapses at -40 C, none settled |
| ss_bcs | 0.002, 0.05, 289 | 1.043, 20.6, 0.000 | 1.189, 23.1, 0.017 | 99.9 | collapses at -40 C |
| ff_wcs | 2.326, 47.5, 0.000 | 2.217, 44.0, 0.000 | 2.148, 41.6, 0.000 | 4.92 | settled |
| ff_bcs | 2.294, 45.7, 0.000 | 2.201, 42.3, 0.000 | 2.138, 39.9, 0.000 | 4.23 | settled |

At tt and -40 C the chain falls from the 27 C state and is still falling 5.9 % a window when the
run ends. The bench fits its three windows with one exponential and calls it a slow settle towards
0.994 V with a time constant of 175 cycles. A 3,000-cycle run of the same -40 C block (the tt deck of
`olarect bench load --kit sg13g2 --corner tt` at commit a6dbfee with the 27 and +60 C blocks cut out
and the run lengthened, a one-off whose folder was not kept) settled at 1.0006 V after about 1,500
cycles, within 0.7 % of the fit. So at -40 C plain ISC holds an operating state, but at 1.0 V, below
the 1.5 V of vout_180k. At ss the chain collapses to the dead state at -40 C, and at 27 and +60 C it
holds 0.8 to 1.2 V, also below the row. Only ff meets vout_180k and pce_180k at every temperature.

Until commit 1b1bf02 the ss runs and every collapsing vmin trial stopped in ngspice with "Timestep too
small" at xdut.gp1, because of the sidewall charge of the kit's dpwdnw junction in forward bias
(doc/wells.md gives the fault and the split that ends it).

## vmin: least amplitude for 1.0 V into 500 kOhm

Runs: `olarect bench vmin --kit sg13g2 --corner C` at commit 1b1bf02 for every locked corner. Each trial
starts from the record's state settled at 500 mV into 500 kOhm (`olarect state --kit sg13g2 --load
500k` at commit a6dbfee, VDD 2.801 V), and runs 900 cycles and two windows of 200.

| corner, temperature | trials (mV: VDD in V, drift in %) | vin_mv, drift_pct |
|---|---|---|
| tt, -40 C | 400: 0.036, 92; 450: 2.335, 0.000; 425: 1.099, 0.017; 412.5: 0.010, 92 | 425, 0.017 |
| tt, 27 C | 400: 0.779, 0.11; 450: 2.309, 0.000; 425: 1.994, 0.002; 412.5: 1.168, 0.016 | 412.5, 0.016 |
| tt, +60 C | 400: 1.087, 0.018; 300: 0.022, 90; 350: 0.043, 74; 375: 0.039, 67 | 400, 0.018 |
| ss_wcs, -40 C | 400: 0.028, 93; 450: 0.027, 62; 475: 1.596, 0.000; 462.5: 1.137, 0.068 | 462.5, 0.068 |
| ss_wcs, 27 C | 400: 0.052, 81; 450: 1.204, 0.019; 425: 0.039, 71; 437.5: 0.769, 0.55 | 450, 0.019 |
| ss_wcs, +60 C | 400: 0.070, 44; 450: 1.427, 0.076; 425: 0.724, 0.35; 437.5: 1.107, 0.010 | 437.5, 0.010 |
| ss_bcs, -40 C | 400: 0.010, 110; 450: -0.001, 287; 475: 1.638, 0.001; 462.5: 1.220, 0.054 | 462.5, 0.054 |
| ss_bcs, 27 C | 400: 0.021, 92; 450: 1.281, 0.008; 425: 0.003, 169; 437.5: 0.881, 0.016 | 450, 0.008 |
| ss_bcs, +60 C | 400: 0.015, 88; 450: 1.476, 0.003; 425: 0.831, 0.013; 437.5: 1.189, 0.008 | 437.5, 0.008 |
| ff_wcs, -40 C | 400: 1.912, 0.26; 300: 0.020, 110; 350: 0.032, 91; 375: 0.030, 52 | 400, 0.258 |
| ff_wcs, 27 C | 400: 1.921, 0.005; 300: 0.032, 89; 350: 0.036, 64; 375: 1.068, 0.083 | 375, 0.083 |
| ff_wcs, +60 C | 400: 1.912, 0.002; 300: 0.051, 70; 350: 0.690, 0.012; 375: 1.615, 0.020 | 375, 0.020 |
| ff_bcs, -40 C | 400: 1.718, 9.8; 450: 2.574, 0.000; 425: 2.271, 0.000; 412.5: 2.105, 0.000 | 412.5, 0.000 |
| ff_bcs, 27 C | 400: 1.935, 0.000; 300: 0.008, 135; 350: 0.006, 72; 375: 1.129, 0.009 | 375, 0.009 |
| ff_bcs, +60 C | 400: 1.927, 0.000; 300: 0.018, 84; 350: 0.777, 0.004; 375: 1.641, 0.002 | 375, 0.002 |

The search worked as written: 400 mV first, bisection between the last pass and the last miss, and
vin_mv from a trial that settled at 1.0 V or more with its own drift. The operating branch ends
abruptly: at tt and 27 C, 400 mV falls to 0.78 V while 412.5 mV holds 1.17 V and 425 mV 1.99 V. The row
vin_1v_500k (at most 400 mV) is met at ff_wcs, at ff_bcs at 27 and +60 C and at tt +60 C. It is
missed at tt by 25 mV at -40 C and 12.5 mV at 27 C, at both ss corners by 37.5 to 62.5 mV, and at
ff_bcs and -40 C by 12.5 mV. There the 400 mV trial was still falling 9.8 % a window at 1.72 V after
900 cycles, so it counted as collapsed: the step response at that corner is longer than the trial,
and a longer trial may yet find 400 mV. Before commit 1b1bf02 every collapsing trial stopped in
ngspice (doc/wells.md); the same runs at commit 3fcbed0 gave the same vin_mv where they ran through.

## Time constants and run cost

The slowest decay of a window mean on the operating branch is 175 cycles (tt, -40 C, load, fitted
over 200-cycle windows; 157 cycles over 150-cycle windows), so the windows are 200 cycles. The dead
state on SKY130 decays more slowly still, up to 839 cycles (doc/benches-sky130.md), but that state is
no operating state to measure. The step response of the vmin trials was measured once at tt and
27 C, from the 500 mV state to 425 mV: the window mean moved 0.6 % between cycles 500 and 600 after
the step and 0.23 % between 600 and 700, with a time constant of 102 cycles, so a trial runs 900
cycles before its two windows. It was not measured at the other corners.

A load run of 2,700 cycles took 218 s at tt on one core with seven other runs beside it, about 81 ms
a cycle at 100 steps a cycle. A vmin run at one temperature is 4 x 1,300 cycles.

## Second opinions

- The load deck's pce_pct against a numpy integration of the same run's v(RF) i(RF) and v(VDD)^2 /
  180 kOhm over its last window: 40.256 % and 40.253 %, vout 2.0120 V both ways
  (tests/test_bench_pce.py, run in `make test`).
- The settled vout against the exponential fit of a shorter run's windows: 1.0006 V against
  0.994 V from the 200-cycle windows (above).
- The vmin search on a scripted stand-in for rect5 (a source at 1.5 V above a threshold and 0.3 V
  below, or still falling), run by ngspice with the committed control block: a collapsed lower trial
  makes it bisect, an unsettled trial counts as collapsed, and the printed amplitude is a settled
  trial's (tests/test_bench.py).

## Not run yet

- The load and vmin benches in signoff: rect5 has no layout, so signoff has no extracted netlist to
  run them on, and its spec rows stay listed.
- The half-stage rail network (`olarect:study:rails_network_sg13g2`).
