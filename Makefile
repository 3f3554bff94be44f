SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := build/signoff/ladder_bpf.sim

.PHONY: sim check test signoff pending clean

# main job: filter response and transient at the typical corner
sim:
	$(SIGNOFF) sim signoff/ladder_bpf.toml filter_ac --corner tt --samples 0
	$(SIGNOFF) sim signoff/ladder_bpf.toml filter_tran --corner tt
	PYTHONPATH=. $(PYTHON) tools/plot_response.py $(SIM).filter_ac/spec/filter_ac/tt/response.dat --out build/response.png

check: test signoff pending

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
