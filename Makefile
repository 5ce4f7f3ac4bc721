# nicnotch: simulation, tests and sign-off

SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: test unit signoff sim blocks sweep-notch clean

test: unit signoff

unit:
	python3 -m pytest -q tests

signoff:
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

sim:
	signoff sim signoff/nicnotch.toml passband --corner $(CORNER)
	signoff sim signoff/nicnotch.toml notch --corner $(CORNER)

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
