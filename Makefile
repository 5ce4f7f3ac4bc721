# nicnotch: simulation, tests and sign-off

SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
JOBS ?= $(shell nproc)
VENV := build/venv/installed
# a python with the klayout module; a fresh clone makes its own venv
PYTHON_EXE ?= build/venv/bin/python3

.PHONY: test unit signoff sim blocks sweep-notch clean

test: unit signoff

unit:
	python3 -m pytest -q tests

# both configurations at once, so that the drawn core's few runs fill the cores that the chain's fault stage leaves
signoff: extracted
	@mkdir -p build; status=0; \
	signoff run signoff/nicnotch.toml -j $(JOBS) > build/signoff_nicnotch.log 2>&1 & chain=$$!; \
	signoff run signoff/bandstop.toml -j 2 > build/signoff_bandstop.log 2>&1 & core=$$!; \
	wait $$chain || status=1; wait $$core || status=1; \
	for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$config"; cat build/signoff_$$(basename $$config .toml).log; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

$(VENV): requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

build/venv/bin/python3: | $(VENV)

.PHONY: layout layout-png extracted

layout: build/gds/bandstop.gds

build/gds/bandstop.gds: layout/bandstop.py layout/kit.py cells/bandstop.spice | $(PYTHON_EXE)
	$(PYTHON_EXE) layout/bandstop.py $@

# the drawn core as Magic extracts it, with parallel copies folded: the netlist that the chain's benches simulate
extracted: build/extracted/bandstop.spice

build/extracted/bandstop.spice: build/gds/bandstop.gds layout/extract.toml layout/merge.py cells/bandstop.spice
	signoff extract layout/extract.toml bandstop --to build/extracted/magic
	python3 layout/merge.py build/extracted/magic/bandstop.spice $@

# the picture of the layout in doc/, from the same GDS
layout-png: build/gds/bandstop.gds
	klayout -zz -r layout/picture.py -rd gds=$< -rd out=doc/bandstop_layout.png

# one passband and one notch run at 400 MHz LO, code 16, no mismatch samples; fails when the chain does not run.
# The venv's python runs the post scripts, so that numpy is there on a fresh clone.
sim: $(VENV) extracted
	PATH="$(CURDIR)/build/venv/bin:$$PATH" python3 benches/main_job.py --corner $(CORNER)

.PHONY: blocker-seeds best-code crossed folded-mismatch

# drain-current spread of one kit device line with m, with m and mult, and of separate copies, over 40 seeds
folded-mismatch:
	python3 tests/folded_mismatch.py

# the blocker bench over the eight fixed mismatch seeds at tt, outside CI
blocker-seeds: extracted
	signoff sim benches/blocker_seeds.toml blocker --corner tt --samples 8 -j $(JOBS) --out build/blocker_seeds
	python3 benches/seed_figures.py build/blocker_seeds/spec/blocker

# the transistors' best code at a corner and temperature (TEMP=27, CENTRE=k skips the coarse pick,
# CROSSED=1 takes CORNER from benches/chain_crossed.toml), a stand-in for the tester procedure
best-code: extracted
	python3 benches/best_code.py --corner $(CORNER) $(if $(TEMP),--temp $(TEMP)) $(if $(CENTRE),--centre $(CENTRE)) \
	  $(if $(CROSSED),--crossed)

# each block bench once at each crossed corner, into build/crossed.md
crossed: extracted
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
