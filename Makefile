MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON ?= python3

.PHONY: all layouts schematic cosim trim-table signoff test mc sample cv model gate divider divider-charge clean

all: signoff

layouts: build/mag/.done build/mag/.bias_core

# Magic's erase keeps the subcells of a cell that it loads from disk, so old views go first.
build/mag/.done: $(wildcard primitives/*.py) primitives/instances.toml
	rm -f build/mag/*.mag
	$(PYTHON) -m primitives.build --out build
	cd build/mag && magic -dnull -noconsole -rcfile $(MAGICRC) build.tcl > magic.log 2>&1 || (tail -20 magic.log; exit 1)
	@touch $@

build/mag/.bias_core: build/mag/.done $(wildcard oscillator/*.py) oscillator/design.toml
	rm -f build/mag/bias_core*.mag
	$(PYTHON) -m oscillator.bias_core --out build
	cd build/mag && magic -dnull -noconsole -rcfile $(MAGICRC) bias_core.build.tcl > bias_core.log 2>&1 \
		|| (tail -20 bias_core.log; exit 1)
	@touch $@

schematic: build/spice/ring_oscillator.spice

build/spice/ring_oscillator.spice: $(wildcard oscillator/*.py primitives/*.py) oscillator/design.toml
	$(PYTHON) -m oscillator.schematic --out build

cosim: build/cosim/trim_register.so

# Verilator starts every signal at 0, so an rst_n held low from time zero never falls and
# the register would not reset. --x-initial-edge gives it that first edge. vlnggen exits 0
# even when the build fails, so the library itself is checked for.
build/cosim/trim_register.so: rtl/trim_register.v
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- -j 1 --x-initial-edge ../../$< > vlnggen.log 2>&1 \
		|| (tail -20 vlnggen.log; exit 1)
	@test -f $@ || (tail -20 build/cosim/vlnggen.log; echo "vlnggen made no $@"; exit 1)

# The table is searched afresh on every build, and signoff holds the committed one to it.
# python3 -m oscillator.trim_table --out oscillator/trim_table.spice renews the committed table.
trim-table: build/trim_table/trim_table.spice

build/trim_table/trim_table.spice: build/spice/ring_oscillator.spice benches/search.sp \
		$(wildcard signoff/*.toml) oscillator/trim_table.py
	$(PYTHON) -m oscillator.trim_table --out $@

signoff: layouts trim-table
	signoff run signoff/primitives.toml
	signoff run signoff/bias_core.toml
	signoff run signoff/oscillator.toml

test: layouts schematic cosim divider-charge
	$(PYTHON) -m pytest -q tests

# mismatch samples of the search and trim benches at tt, 27 C and 3.3 V, outside CI
MC_SAMPLES := 300

# signoff sim exits non-zero when a row misses. The report still has to be written then,
# and it fails by itself on any run that left no figures.
mc: schematic
	mkdir -p build/mc
	signoff sim signoff/oscillator.toml search trim --schematic --samples $(MC_SAMPLES) \
		--corner tt --at vdd=3.3 --at temp=27 --out build/mc/sim > build/mc/sim.txt \
		|| echo "signoff sim exited with $$?, see build/mc/sim.txt"
	$(PYTHON) benches/mc_report.py build/mc/sim --samples $(MC_SAMPLES) \
		--commit "$$(git describe --always --dirty 2>/dev/null || echo unknown)" > build/mc/report.md
	cat build/mc/report.md

# random draw of instances over the generators' ranges, a DRC and LVS score outside CI
SAMPLE_SEED := 1
SAMPLE_COUNT := 40

sample:
	$(PYTHON) -m primitives.sample --seed $(SAMPLE_SEED) --count $(SAMPLE_COUNT) --out build/sample
	$(PYTHON) -m primitives.build --instances build/sample/instances.toml --out build/sample
	cd build/sample/mag && magic -dnull -noconsole -rcfile $(MAGICRC) build.tcl > magic.log 2>&1 \
		|| (tail -20 magic.log; exit 1)
	signoff run build/sample/sample.toml --only drc,lvs

cv:
	$(PYTHON) benches/cv.py

# the model beside ngspice on the schematic, then on the ring with the extracted stage cells
MODEL_JOBS ?= 2
CELLS := starved_inverter starved_inverter_pull mos_capacitor_vss

model: layouts schematic
	$(PYTHON) -m oscillator.model --jobs $(MODEL_JOBS)
	signoff extract signoff/primitives.toml $(CELLS) --to build/cells
	$(PYTHON) -m oscillator.netlist build/spice/ring_oscillator.spice build/cells \
		--out build/spice/ring_oscillator_cells.spice
	$(PYTHON) -m oscillator.model --jobs $(MODEL_JOBS) --netlist build/spice/ring_oscillator_cells.spice

divider: schematic
	$(PYTHON) benches/divider_reference.py

# the flip-flop bench's charge at tt, 27 C and 3.3 V beside a sum of C.V.f over the nets
# of the extracted cell
DIVIDER_CHARGE := build/divider_charge

divider-charge: build/mag/.done
	rm -rf $(DIVIDER_CHARGE)
	mkdir -p $(DIVIDER_CHARGE)
	signoff extract signoff/primitives.toml flip_flop inverter_buffer --to $(DIVIDER_CHARGE)/extracted \
		> $(DIVIDER_CHARGE)/extract.txt || { cat $(DIVIDER_CHARGE)/extract.txt; exit 1; }
	signoff sim signoff/primitives.toml flip_flop --corner tt --at temp=27 --at vdd=3.3 \
		--out $(DIVIDER_CHARGE)/sim > $(DIVIDER_CHARGE)/sim.txt || { cat $(DIVIDER_CHARGE)/sim.txt; exit 1; }
	$(PYTHON) benches/divider_charge.py $(DIVIDER_CHARGE)/extracted \
		$(DIVIDER_CHARGE)/sim/spec/flip_flop/tt_*/run.log

# centre code at the two extremes, then codes 0 and 15 at every corner, on the schematic
GATE_POINTS := ff:--at:vdd=3.6:--at:temp=125:--at:code=8 ss:--at:vdd=3.0:--at:temp=-40:--at:code=8 \
	tt:--at:code=0,15 ss:--at:code=0,15 ff:--at:code=0,15 sf:--at:code=0,15 fs:--at:code=0,15

# en falling from a running ring at the same two extremes and at tt
ENABLE_POINTS := tt ff:--at:vdd=3.6:--at:temp=125 ss:--at:vdd=3.0:--at:temp=-40

gate: schematic
	mkdir -p build/gate
	rm -f build/gate/gate.txt
	for point in $(addprefix gate:,$(GATE_POINTS)) $(addprefix enable:,$(ENABLE_POINTS)); do \
		bench=$${point%%:*}; \
		signoff sim signoff/gate.toml $$bench --schematic --corner $$(echo $${point#*:} | tr : ' ') \
			> build/gate/point.txt || { cat build/gate/point.txt; exit 1; }; \
		grep "^$$bench " build/gate/point.txt >> build/gate/gate.txt || exit 1; \
	done
	cat build/gate/gate.txt

clean:
	rm -rf build

# trim steps under mismatch on the schematic, as built and with the bank units at
# L = 4 um as they were before review R4-2, outside CI
.PHONY: bank-study
BANK_SAMPLES := 300
BANK_STUDY := build/bank_study

# signoff sim exits non-zero when a row misses. The report still has to be written then,
# and it fails by itself on any run that left no figures.
bank-study: build/mag/.bias_core
	rm -rf $(BANK_STUDY)
	mkdir -p $(BANK_STUDY)/l8 $(BANK_STUDY)/l4
	sed '/^\[bank\]/,/^\[/ s/^length = .*/length = 4.0/' oscillator/design.toml > $(BANK_STUDY)/l4/design.toml
	grep -q '^length = 4.0$$' $(BANK_STUDY)/l4/design.toml
	$(PYTHON) -m oscillator.bias_core --design $(BANK_STUDY)/l4/design.toml --out $(BANK_STUDY)/l4
	sed -e 's#"build/spice/#"$(BANK_STUDY)/l4/spice/#' \
		-e 's#"python3 benches/bias_core.py"#"python3 benches/bias_core.py --design $(BANK_STUDY)/l4/design.toml"#' \
		signoff/bias_core.toml > $(BANK_STUDY)/l4/bias_core.toml
	grep -q -- '--design' $(BANK_STUDY)/l4/bias_core.toml
	for variant in l8 l4; do \
		config=signoff/bias_core.toml; design=oscillator/design.toml; \
		if [ $$variant = l4 ]; then config=$(BANK_STUDY)/l4/bias_core.toml; design=$(BANK_STUDY)/l4/design.toml; fi; \
		signoff sim $$config bias --schematic --samples $(BANK_SAMPLES) --corner tt --at vdd=3.3 \
			--at temp=27 --out $(BANK_STUDY)/$$variant/sim > $(BANK_STUDY)/$$variant/sim.txt \
			|| echo "signoff sim exited with $$?, see $(BANK_STUDY)/$$variant/sim.txt"; \
		$(PYTHON) benches/bank_study.py $(BANK_STUDY)/$$variant/sim --samples $(BANK_SAMPLES) \
			--design $$design > $(BANK_STUDY)/$$variant/report.md || exit 1; \
	done
	cat $(BANK_STUDY)/l8/report.md $(BANK_STUDY)/l4/report.md
