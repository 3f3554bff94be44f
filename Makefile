SIGNOFF ?= signoff
PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := build/signoff/ladder_bpf.sim
GDS := build/gds/resonator.gds

.PHONY: sim check test signoff pending gds layout_png im3-breakdown crossings model-records model-montecarlo clean

# main job: filter response and transient at the typical corner
sim: $(GDS)
	$(SIGNOFF) sim signoff/ladder_bpf.toml filter_ac --corner tt --samples 0
	$(SIGNOFF) sim signoff/ladder_bpf.toml filter_tran --corner tt
	PYTHONPATH=. $(PYTHON) tools/plot_response.py $(SIM).filter_ac/spec/filter_ac/tt/response.dat --out build/response.png

check: test signoff pending

test:
	$(PYTHON) -m pytest -q tests

signoff: $(GDS)
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# resonator layout, and its picture for the documents
gds: $(GDS)

$(GDS): layout/resonator.py layout/nauta_ota.py
	$(LAYOUT_PYTHON) layout/resonator.py --out $@

layout_png: doc/resonator_layout.png

doc/resonator_layout.png: $(GDS) tools/layout_png.py
	$(LAYOUT_PYTHON) tools/layout_png.py $(GDS) --out $@

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# two-tone breakdown of one integrator, outside the sign-off loop
im3-breakdown: $(GDS)
	$(SIGNOFF) sim records/im3_breakdown.toml ota_im3 --corner tt,ff_cold,fs_hot -j 3 --out build/im3_breakdown

# each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSINGS := ss_cold,ff_hot,ss_hot_lowpass,ff_cold_highpass

crossings: $(GDS)
	$(SIGNOFF) sim crossings/crossings.toml filter_ac resonator ota switch pin_grid test_mode \
	  --corner $(CROSSINGS) --samples 0 -j 3 --out build/crossings

# records with the model, outside CI: its parameters at the five corners come from the model
# bench of a sign-off run (RUN), the mismatch spread from the model bench over 20 samples
RUN ?= build/signoff/ladder_bpf
CORNERS := tt ss_hot ff_cold sf_cold fs_hot
MODEL_PARAMS = $(foreach corner,$(CORNERS),$(corner)=$(RUN)/spec/model/$(corner)/params.txt)

model-records:
	$(PYTHON) -m model.records im3 --out build/records $(MODEL_PARAMS)
	$(PYTHON) -m model.records noise --out build/records $(MODEL_PARAMS)

model-montecarlo: $(GDS)
	$(SIGNOFF) sim records/model_mismatch.toml model --corner tt --samples 20 -j 3 --out build/model_mismatch
	$(PYTHON) -m model.records montecarlo --nominal build/model_mismatch/spec/model/tt/params.txt \
	  --out build/records/montecarlo.csv build/model_mismatch/spec/model/tt_sample_*/params.txt

clean:
	rm -rf build
