# Olarect build
# Every built file lies under build/KIT/, because both kits use the same cell names. `make` and `make test`
# take both kits in turn; KIT=... picks one for the per-kit targets.
KITS := sky130 sg13g2
KIT ?= sky130
CELLS := tcd_n tcd_p rbias
# Cells that hold isolated NMOS.
ISOLATED := tcd_n
# Cells that hold a res_xhigh_po body (the bias resistor and the well ties), whose implant enclosures the
# project checks on SKY130 (olarect implants); SG13G2's rhigh enclosures are in signoff's deck.
RESISTORS_sky130 := rbias tcd_n tcd_p
RESISTORS_sg13g2 :=
# Cells whose devices are all 5 V, whose every diffusion and tap the project holds inside the 5 V marker by
# diff/tap.22 on SKY130 (olarect marker); SG13G2's thick-oxide marker is not checked here.
MARKED_sky130 := tcd_n tcd_p
MARKED_sg13g2 :=
VENV := .venv
PY := $(VENV)/bin/python
OLARECT := $(PY) -m olarect.cli
B := build/$(KIT)
HOME ?= $(CURDIR)/build/home

LAYOUT_SOURCES := $(wildcard olarect/layout/*.py) olarect/kits/$(KIT).toml designs/$(KIT).toml olarect/design.py olarect/kit.py
XSCHEM_RUN := xschem --rcfile $(CURDIR)/xschem/$(KIT)/xschemrc --tcl 'set undo_type memory'
# LVS netlists leave out the junction geometry; the simulation netlists (build/K/sim/) carry it.
XSCHEM := $(XSCHEM_RUN) --tcl 'set lvs_netlist 1; set top_subckt 1' -r -n -s -q -x
XSCHEM_SIM := $(XSCHEM_RUN) --tcl 'set lvs_netlist 0; set top_subckt 1' -r -n -s -q -x
# The sized schematics that `olarect schematic` writes from the design record, and what they instantiate.
MACRO := stage rect5
LEAVES := $(CELLS:%=xschem/$(KIT)/%.sch) $(CELLS:%=xschem/$(KIT)/%.sym)

.PHONY: all kit setup models netlists layouts pictures checks sweeps release1 attempts test pytest signoff pending clean
.DELETE_ON_ERROR:

all: models | $(VENV)/.installed
	set -e; for kit in $(KITS); do $(MAKE) --no-print-directory kit KIT=$$kit; done

# One kit's netlists, layouts and pictures
kit: netlists layouts pictures

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	$(VENV)/bin/pip install --quiet --disable-pip-version-check --no-deps -e .
	touch $@

$(HOME)/.xschem:
	mkdir -p $@

# The benches' junctions in it are sized from the drawn wells, so the layout code is a source too.
$(B)/xschem/sizes.tcl: olarect/schematic.py olarect/macro.py olarect/wells.py $(LAYOUT_SOURCES) | $(VENV)/.installed
	$(OLARECT) sizes --kit $(KIT)

# xschem writes the netlist only on success; a missing size stops it in the rc file.
$(B)/netlist/%.spice: xschem/$(KIT)/%.sch $(B)/xschem/sizes.tcl xschem/$(KIT)/xschemrc | $(HOME)/.xschem
	mkdir -p $(B)/netlist
	$(XSCHEM) -o $(B)/netlist $<
	test -s $@
	! grep -q '=?' $@

# The generated schematics are committed; a changed record or kit file writes them again.
xschem/$(KIT)/stage.sch xschem/$(KIT)/stage.sym xschem/$(KIT)/rect5.sch xschem/$(KIT)/rect5.sym &: \
		designs/$(KIT).toml olarect/macro.py olarect/kits/$(KIT).toml $(LEAVES) | $(VENV)/.installed
	$(OLARECT) schematic --kit $(KIT)

$(B)/netlist/stage.spice $(B)/sim/stage.spice: $(LEAVES)
$(B)/netlist/rect5.spice $(B)/sim/rect5.spice: $(LEAVES) xschem/$(KIT)/stage.sch xschem/$(KIT)/stage.sym

$(B)/sim/%.spice: xschem/$(KIT)/%.sch $(B)/xschem/sizes.tcl xschem/$(KIT)/xschemrc | $(HOME)/.xschem
	mkdir -p $(B)/sim
	$(XSCHEM_SIM) -o $(B)/sim $<
	test -s $@
	# Outside LVS mode xschem comments out the top cell's own .subckt and .ends; take them back in
	sed -i 's/^\*\*\.subckt /.subckt /; s/^\*\*\.ends$$/.ends/' $@
	grep -q '^\.subckt $* ' $@
	! grep -q '=?' $@

# Testbench decks: the kit-neutral testbench netlisted with the kit's solved state, committed under benches/K/.
benches/$(KIT)/%.spice: xschem/tb/tb_%.sch xschem/tb/rect5_dut.sym $(B)/xschem/sizes.tcl xschem/$(KIT)/xschemrc \
		olarect/bench.py | $(HOME)/.xschem
	mkdir -p $(B)/tb
	$(XSCHEM_RUN) --tcl 'set lvs_netlist 0; set top_subckt 0' -r -n -s -q -x -o $(B)/tb $<
	$(OLARECT) deck --kit $(KIT) --bench $* --netlist $(B)/tb/tb_$*.spice --out $@

$(B)/gds/%.gds: $(LAYOUT_SOURCES) | $(VENV)/.installed
	$(OLARECT) layout --kit $(KIT) --cell $*

$(B)/png/%.png: $(B)/gds/%.gds | $(VENV)/.installed
	klayout -zz -r olarect/render.py -rd gds=$< -rd png=$@

# Junction models of the wells, for both kits: the cell netlists leave the junctions out, and every bench
# and olarect run adds them.
build/%/models/wells.spice: olarect/wells.py olarect/kits/%.toml | $(VENV)/.installed
	$(OLARECT) wells --kit $*

models: $(KITS:%=build/%/models/wells.spice)
BENCHES := load vmin
netlists: $(CELLS:%=$(B)/netlist/%.spice) $(MACRO:%=$(B)/netlist/%.spice) $(B)/sim/rect5.spice \
	$(BENCHES:%=benches/$(KIT)/%.spice)
layouts: $(CELLS:%=$(B)/gds/%.gds)
pictures: $(CELLS:%=$(B)/png/%.png)

# Isolation of every NMOS, a tied tap in every well and the substrate of every cell, the implants round
# every SKY130 poly resistor body, and the 5 V marker round every diffusion and tap of a SKY130 5 V cell.
checks: layouts
	set -e; for cell in $(ISOLATED); do $(OLARECT) isolation $(B)/gds/$$cell.gds --kit $(KIT) --cell $$cell; done
	set -e; for cell in $(CELLS); do $(OLARECT) taps $(B)/gds/$$cell.gds --kit $(KIT) --cell $$cell; done
	set -e; for cell in $(RESISTORS_$(KIT)); do $(OLARECT) implants $(B)/gds/$$cell.gds --kit $(KIT) --cell $$cell; done
	set -e; for cell in $(MARKED_$(KIT)); do $(OLARECT) marker $(B)/gds/$$cell.gds --kit $(KIT) --cell $$cell; done

# Half-wave TCD sweep of each kit: doc/sweep-K.md with its plot, and the copies whose optimum the tests run again.
sweeps: | $(VENV)/.installed
	set -e; for kit in $(KITS); do \
	  $(OLARECT) sweep --kit $$kit --doc doc; \
	  cp build/olarect/$$kit/sweep.csv tests/cases/sweep_$$kit.csv; \
	  cp build/olarect/$$kit/summary.toml tests/cases/sweep_$$kit.toml; \
	done

# Release 1: each kit's four-stage proof into 500 kOhm, sized from the committed sweep summary, and
# doc/release1-K.md. A kit whose sizing raises or whose biases miss still writes its document; the
# target fails at the end if any kit did.
release1: | $(VENV)/.installed
	status=0; for kit in $(KITS); do \
	  $(OLARECT) size --kit $$kit --stages 4 --load 500k --sweep tests/cases/sweep_$$kit.toml --doc doc \
	    && $(OLARECT) verify --kit $$kit --stages 4 --load 500k --doc doc || status=1; \
	done; exit $$status

# The recorded attempts of release 1: design record variants in designs/attempts/, each sized in its own
# folder build/attempts/NAME/ (with its document there) at the optimum VBN,VBP of its own half-wave
# sweep (doc/release1-attempts.md gives the sweep runs; the widened SKY130 sweeps stop at their shape
# check, so their optimum points are read from their tables).
ATTEMPTS := sg13g2:sg13g2-mn8:0.576,0.587 sky130:sky130-mn32:0.648,0.8214 sky130:sky130-mn32-f1:0.636,0.756 \
            sky130:sky130-mn64:0.612,0.792 sg13g2:sg13g2-mb8:0.512,0.523
attempts: | $(VENV)/.installed
	status=0; for attempt in $(ATTEMPTS); do \
	  kit=$${attempt%%:*}; rest=$${attempt#*:}; name=$${rest%%:*}; vb=$${rest#*:}; \
	  out=build/attempts/$$name; record=designs/attempts/$$name.toml; \
	  $(OLARECT) size --kit $$kit --stages 4 --load 500k --record $$record --vb-opt $$vb --out $$out --doc $$out \
	    && $(OLARECT) verify --kit $$kit --stages 4 --load 500k --record $$record --out $$out --doc $$out \
	    || status=1; \
	done; exit $$status

pytest: all
	$(PY) -m pytest -q tests

# signoff's verdict is its last line; OPEN passes only because every open item is listed in signoff/pending.
signoff: all
	signoff run signoff/rect5_$(KIT).toml

pending:
	@echo "signoff/pending (what is not met or not built yet):"
	@cat signoff/pending

# Every kit's checks, then pytest, then both sign-off runs; it fails when either run fails.
test: all
	set -e; for kit in $(KITS); do $(MAKE) --no-print-directory checks KIT=$$kit; done
	$(PY) -m pytest -q tests
	status=0; for kit in $(KITS); do signoff run signoff/rect5_$$kit.toml || status=$$?; done; \
	  $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
