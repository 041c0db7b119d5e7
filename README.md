# Olarect

Olarect sizes threshold-compensated CMOS rectifiers for batteryless 13.56 MHz sensor tags and
delivers them as signed-off analog IP. The tag's coil gives a few hundred millivolts: the
rectifier must work from a 500 mV RF amplitude and work the same from -40 to +60 C. The kit's
standard-threshold devices have a threshold above that amplitude, so a plain diode-connected
MOSFET barely conducts. Each diode is therefore a threshold-compensated diode (TCD): a bias
branch (resistor, diode-connected bias transistor and decoupling capacitor) holds the gate a bias
voltage VB above the anode of an n-TCD, or below the cathode of a p-TCD, and so lowers the
effective threshold.

The macro `rect5` is a five-stage Greinacher (Dickson) multiplier with ports `RF VDD VSS`. Each
stage has a flying capacitor from RF, an n-TCD and a p-TCD in series, and a storage capacitor to
VSS. With interstage compensation (ISC) the n-TCD bias resistors connect to VDD and the p-TCD
bias resistors to VSS instead of to the stage's own nodes, so each bias branch has more voltage
available than an own-stage branch. Every NMOS sits in an isolated p-well over a deep n-well that
the parent ties to VDD, and bulk switches tie the p-well to the lower and a p-TCD's n-well to the
higher of the diode's two terminals. On SKY130 a high-resistance poly tie of about 10 MOhm also
holds each switched well at its storage terminal, because the switches alone leave it without a DC
level. The
circuit follows "A Temperature and Process Compensated Ultralow-Voltage Rectifier in Standard
Threshold CMOS for Energy-Harvesting Applications" (Xu and Ortmanns).

The Python tool `olarect` holds the kit data, the design record `designs/KIT.toml` (the one
source of every size) and the layout, drawn with our own `klayout.db` primitives. Built so far:
the central cells `tcd_n`, `tcd_p` and `rbias` on both kits, each clean in DRC, LVS and
extraction through `signoff` (doc/cells-sky130.md, doc/cells-sg13g2.md), with the project's own isolation, tap,
resistor implant and 5 V marker checks on their layouts (doc/isolation.md); the wells' junctions, added to
every simulated deck from one generated model file, the settle rule on VDD and every well, and the
well-preset test (doc/wells.md); the half-wave TCD sweep that gives each kit's optimum gate bias
against VT (doc/sweep-sky130.md, doc/sweep-sg13g2.md); and release 1's bias sizing, `olarect size`
and `olarect verify`, with the four-stage proof of each kit (doc/release1-sky130.md,
doc/release1-sg13g2.md, and the recorded attempts in doc/release1-attempts.md); and the rect5
macro at schematic level with its load and vmin testbenches (doc/benches-sky130.md,
doc/benches-sg13g2.md). rect5 has no layout yet; `signoff/pending` lists every part until it is
built, and each figure not met yet.

## Commands

    make         set-up, then the main job: every netlist and layout built from source
                 into build/sky130/... and build/sg13g2/..., and the wells' junction models
    make test    set-up, then every test: the build, the isolation, tap, implant and marker checks, pytest,
                 `signoff run` on signoff/rect5_sky130.toml (with its planted faults) and rect5_sg13g2.toml,
                 then prints signoff/pending

The cell schematics and Magic's extraction carry no well junction, so `olarect wells --kit K`
writes them from the kit's own model files into build/K/models/wells.spice, which the signoff
configuration includes (at tt) and whose models every `olarect` deck carries at its own corner,
sized from the drawn wells (doc/wells.md).

`make` also writes the stage and rect5 schematics from the design record (`olarect schematic --kit
K`, committed under xschem/K/), netlists them for LVS into build/K/netlist/ and for simulation, with
every transistor's junction geometry, into build/K/sim/, and netlists the kit-neutral testbenches
xschem/tb/tb_NAME.sch with the record's solved state into the committed decks benches/K/NAME.spice.
`olarect bench load|vmin --kit K --corner C` runs a deck on the simulation netlist at one corner of
the locked table and says plainly when a run did not settle, and whether its windows head for the
dead state or settle slowly. `olarect state --kit K --load 500k` settles the record's rect5 into
another load and prints the state for the record.

`make sweeps` runs `olarect sweep` on both kits (doc/ci-budget.md gives its runs and time)
and rewrites doc/sweep-K.md, its plot and the copies in tests/cases, whose optimum points the
tests run again. The sweep drives each TCD at the terminal that the chain drives (the n-TCD at its
cathode, the p-TCD at its anode), gives the release optimum at tt 27 C and the optimum at ss -40 C
and ff +60 C for the design, and prints the anode-driven n-TCD of the earlier sweeps for comparison
only. Commit the tool first, so that the documents name a commit that holds it.

`make release1` runs, for each kit, `olarect size --kit K --stages 4 --load 500k` from the
sweep summary in tests/cases and then `olarect verify` with the same arguments, and rewrites
doc/release1-K.md. `olarect size` solves the node voltages with ideal gate sources, sizes every
bias branch (target, capped flag and resistor) and repeats with the real branches until no node
moves 5 mV, in at most 5 rounds; it raises instead of sizing a chain that falls out of its
operating state. `olarect verify` measures each TCD's bias against its target (limit 30 mV) and
prints ISC and own-stage side by side; it exits 1 when a TCD misses. `make attempts` sizes
and verifies the record variants in designs/attempts/ into build/attempts/, each at the optimum
that doc/release1-attempts.md gives for it. `make test` also runs the
well-preset test on the release-1 multiplier at ss -40 C (olarect/presets.py, doc/wells.md).

Set-up makes the Python environment `.venv` with the pins of `requirements.txt` and the
`olarect` package. `make test` is what CI runs, through `.ci/run`; it fails when a test fails or
a signoff run ends FAIL or ERROR.

`signoff` is the project's sign-off. It is a tool the project needs, preinstalled on the
machine and not part of this repository. Only its last line `SIGNOFF PASS` means signed off.
`SIGNOFF OPEN` means that every item that fails is listed in `signoff/pending`, which is the one
list of what is not met or not built yet.

## Tools

On PATH: ngspice 45, xschem 3.4, magic, netgen, klayout, openvaf and signoff, with Python 3.11,
make, patch and git. `PDK_ROOT` must hold sky130A and ihp-sg13g2. The pip `klayout` module comes with set-up.
xschem needs a `~/.xschem` folder; `.ci/run` makes it.

## Repository

    olarect/          the tool; kits/ (kit data), layout/ (primitives and cell drawing),
                      templates/ (ngspice decks), spice.py (the ngspice runner)
    designs/          design records, one per kit: the one source of every size;
                      designs/attempts/ holds the variants of the recorded attempts
    xschem/sky130     schematics drawn with the SKY130 symbols
    signoff/          signoff configurations, copies of the locked limits, pending
    tests/            pytest; tests/cases (own inputs), tests/fixtures, tests/faults (fault patches)
    doc/              datasheets, studies and the CI budget; every figure names the run that made it
    .ci/run           installs what CI uses and runs `make test`

Everything built lands under `build/KIT/...`; no built file, GDS included, is committed.
