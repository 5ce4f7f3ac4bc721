# nicnotch: simulation, tests and sign-off

SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: test unit signoff sim blocks sweep-notch clean

test: unit signoff

unit:
	python3 -m pytest -q tests

# every configuration at once, so that the drawn core's runs overlap the chain's; each one's output in turn.
# signoff starts a configuration's runs in the order of its rows, as many at once as -j; the chain's 44 runs
# all start at once, so that its three startup runs (rows near the end, about an hour of CPU each) are not
# the tail; benches/chain.py lowers the priority of every other chain run below theirs and lets as many simulate at
# once as the machine has cores not taken by a startup run
CHAIN_JOBS := 48
signoff: extracted
	@mkdir -p build; status=0; pids=""; \
	for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  jobs=""; [ "$$name" = nicnotch ] && jobs="-j $(CHAIN_JOBS)"; \
	  signoff run $$config $$jobs > build/signoff_$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$config"; cat build/signoff_$$(basename $$config .toml).log; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# the drawn bandstop core, from its klayout.db script; PYTHON_EXE is a python with the klayout module
PYTHON_EXE ?= python3
.PHONY: layout layout-png extracted

layout: build/gds/bandstop.gds

build/gds/bandstop.gds: layout/bandstop.py layout/kit.py cells/bandstop.spice
	$(PYTHON_EXE) layout/bandstop.py $@

# the drawn core as Magic extracts it, with parallel copies folded: the netlist that signoff/bandstop.toml simulates
extracted: build/extracted/bandstop.spice

build/extracted/bandstop.spice: build/gds/bandstop.gds layout/extract.toml layout/merge.py cells/bandstop.spice
	signoff extract layout/extract.toml bandstop --to build/extracted/magic
	python3 layout/merge.py build/extracted/magic/bandstop.spice $@

# the picture of the layout in doc/, from the same GDS
layout-png: build/gds/bandstop.gds
	klayout -zz -r layout/picture.py -rd gds=$< -rd out=doc/bandstop_layout.png

# one passband and one notch transient at 400 MHz LO, no mismatch samples; fails when a simulation fails
sim:
	python3 benches/main_job.py --corner $(CORNER)

.PHONY: blocker-seeds best-code crossed

# the blocker bench over the eight fixed mismatch seeds at tt, outside CI
blocker-seeds:
	signoff sim benches/blocker_seeds.toml blocker --corner tt --samples 8 -j 2 --out build/blocker_seeds
	python3 benches/seed_figures.py build/blocker_seeds/spec/blocker

# the transistors' best code at a corner and temperature (TEMP=27, CENTRE=k skips the coarse pick,
# CROSSED=1 takes CORNER from benches/chain_crossed.toml), a stand-in for the tester procedure
best-code:
	python3 benches/best_code.py --corner $(CORNER) $(if $(TEMP),--temp $(TEMP)) $(if $(CENTRE),--centre $(CENTRE)) \
	  $(if $(CROSSED),--crossed)

# each block bench once at each crossed corner, into build/crossed.md
crossed:
	python3 benches/crossed.py

blocks:
	signoff sim benches/blocks/clocking.toml clkbuf --corner $(CORNER)
	signoff sim benches/blocks/clocking.toml bpf_in --corner $(CORNER)
	signoff sim benches/blocks/clocking.toml bpf_out --corner $(CORNER)
	signoff sim benches/blocks/gm_stage.toml gm_stage --corner $(CORNER)
	signoff sim benches/blocks/bandstop.toml gmbias --corner $(CORNER)

sweep-notch:
	signoff sim benches/blocks/bandstop.toml bandstop --corner $(CORNER) --at code=0,16,31

clean:
	rm -rf build spec
