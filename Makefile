PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CORNER ?= tt
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

cells := $(patsubst cells/%.sch,build/cells/%.spice,$(wildcard cells/*.sch))

.PHONY: all netlist layout bench lock lock-full lock-hold lock-held model model-recorded vco test plots plot-full clean

all: netlist

netlist: $(cells) build/cells/div2.spice build/cells/div2_wired.spice

# the drawn divide-by-two's schematic, with the leaf cells that it places, for LVS and the benches
build/cells/div2.spice: build/cells/div2_latch.spice build/cells/div2_bias.spice build/cells/div2_inv.spice cells/div2.spice
	cat $^ > $@

# the same with the drawn cell's wiring targets, each block of cells/div2_wires.spice ahead of the .ends
# of the subcircuit that it names; the loop simulates it until the extraction takes its place
build/cells/div2_wired.spice: build/cells/div2.spice cells/div2_wires.spice
	awk 'FNR == NR { if ($$1 == "*" && NF == 2) block = $$2; else if (/^x/) wires[block] = wires[block] $$0 "\n"; next } \
	  tolower($$1) == ".subckt" { current = $$2 } tolower($$1) == ".ends" { printf "%s", wires[current] } { print }' \
	  cells/div2_wires.spice $< > $@
	grep -q xw_gate_regen $@ && grep -q xw_dref $@ && grep -q xw_ckp $@

# xschem wants a writable HOME with its own folder, and many at once need the undo stack in memory
build/cells/%.spice: cells/%.sch | build/home/.xschem
	@mkdir -p build/cells
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o $(CURDIR)/build/cells -N $*.spice $<
	@test -s $@

build/home/.xschem:
	mkdir -p $@

# Magic writes rppd without EXTBlock and pSD, which mark_gds.py adds to the GDS that signoff reads
layout: build/layout/div2.gds

build/layout/div2.gds: layout/div2.tcl layout/mark_gds.py
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/div2.tcl </dev/null
	$(KLAYOUT_PYTHON) layout/mark_gds.py build/layout/div2_magic.gds $@

# one bench at one corner while designing: make bench B=cp_tb CORNER=ss
bench: netlist
	signoff sim signoff/alcove.toml $(B) --corner $(CORNER)

vco: netlist
	signoff sim signoff/alcove.toml vco --corner $(CORNER)

lock: netlist
	signoff sim signoff/alcove.toml lock --corner $(CORNER)

model: netlist
	signoff sim signoff/alcove.toml model --corner $(CORNER)

# the model against the figures of the recorded 600 ns transistor run at tt, about 6 CPU minutes
model-recorded: netlist
	signoff sim signoff/alcove.toml model_recorded --corner tt

# the whole 600 ns on transistors after the warm-up, about three hours of one core at tt
lock-full: netlist
	signoff sim signoff/alcove.toml lock_full --corner $(CORNER)

# the chain with vtune held for 250 ns, about 25 CPU minutes at tt
lock-hold: netlist
	signoff sim signoff/alcove.toml lock_hold --corner $(CORNER)

# the whole IP for 40 ns with the detector held in reset, about 10 CPU minutes at tt
lock-held: netlist
	signoff sim signoff/alcove.toml lock_held --corner $(CORNER)

test: netlist layout
	$(PYTHON) -m pytest -q tests
	for config in signoff/*.toml; do case $$config in *.limits.toml) ;; *) signoff run $$config || exit 1;; esac; done

# the committed plots, from the typical-corner runs that make test leaves in build/signoff
plots:
	$(PYTHON) -m pip install -q --disable-pip-version-check ".[plots]"
	$(PYTHON) doc/plots.py tuning build/signoff/alcove/spec/vco/tt/tuning.csv doc/tuning_tt.png \
	  "vco bench at tt, band edges"
	$(PYTHON) doc/plots.py lock build/signoff/alcove/spec/lock/tt/settle/wave.txt doc/lock_tt.png \
	  "lock settling run at tt, model oscillator"

# the plot of the 600 ns transistor run, from the run that make lock-full leaves
plot-full:
	$(PYTHON) -m pip install -q --disable-pip-version-check ".[plots]"
	$(PYTHON) doc/plots.py lock build/signoff/alcove.sim.lock_full/spec/lock_full/tt/loop/wave.txt doc/lock_full_tt.png \
	  "make lock-full at tt, whole IP on transistors"

clean:
	rm -rf build
