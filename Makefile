# kedgegain: programmable gain amplifier IP on SKY130.
#   make          the main job: signoff run on every configuration in signoff/, then the results
#   make check    the tests (pytest), the main job, then the open items (signoff/pending)
#   make gmid     gm/ID tables and the headroom device facts into build/gmid/ (not in CI)
#   make degen    regenerates circuit/kg_degen.spice, kg_cmrep.spice and kg_seq.spice (the
#                 sequencer synthesised by rtl/synth_seq.py) from their generators
#   make layout   draws the core (layout/kg_core.py) into build/layout/kg_core.gds
#   make layout-png  renders the drawn core into doc/kg_core.png (layout/render.py, KLayout)
#   make readme   copies the last runs' results tables (build/signoff/kedgegain and kg_core) into README.md
#   make crossings  the short benches at the crossings of the ranges (crossings/run.py, signoff sim,
#                 not in CI) into build/crossings/, and doc/crossings.md
#   make offset-shares  the offset bench at tt on the schematics (300 samples: the sum of the shares
#                 is the schematic's, and 30 samples know a sigma only to 0.80-1.34 times), then the
#                 offset's shares per device group (kedgegain/offset_shares.py, not in CI) into
#                 build/offset_shares.md
#   make psrr-samples  the psrr bench on 30 fixed-seed mismatch samples at tt (signoff sim, not in
#                 CI) into build/psrr_samples/, for the datasheet's supply-rejection spread
#                 (SIM_FLAGS=--schematic simulates the schematic of the core in place of its layout)
#   make mc       the model's long Monte Carlo at each corner (kedgegain/montecarlo.py, not in CI)
#                 into doc/montecarlo.md
#   make datasheet  doc/datasheet.md and its plots from the last runs (kedgegain/datasheet.py)
# signoff's last line decides: only SIGNOFF PASS is signed off.

PYTHON ?= python3
# simulations at a time in make crossings
CROSS_J ?= 2
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all signoff check test gmid degen generated layout layout-png readme datasheet mc crossings offset-shares psrr-samples clean

all: signoff

signoff: generated layout
	@set -e; for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); \
	  echo "== signoff run $$c"; \
	  signoff run $$c; \
	  echo "== results of $$n (build/signoff/$$n/spec/table.md)"; \
	  cat build/signoff/$$n/spec/table.md; \
	done

test:
	$(PYTHON) -m pytest -q tests

# Generated netlists must equal what their generator writes now.
generated:
	@mkdir -p build
	@set -e; for g in degen cmrep; do \
	  $(PYTHON) circuit/gen_kg_$$g.py -o build/kg_$$g.spice; \
	  cmp build/kg_$$g.spice circuit/kg_$$g.spice || \
	    { echo "circuit/kg_$$g.spice differs from circuit/gen_kg_$$g.py's output: make degen" >&2; exit 1; }; \
	done
	@$(PYTHON) rtl/synth_seq.py -o build/kg_seq.spice
	@cmp build/kg_seq.spice circuit/kg_seq.spice || \
	  { echo "circuit/kg_seq.spice differs from rtl/synth_seq.py's output: make degen" >&2; exit 1; }

layout:
	$(PYTHON) layout/kg_core.py

layout-png: layout
	$(PYTHON) layout/render.py build/layout/kg_core.gds doc/kg_core.png 700

check: test signoff
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

gmid:
	$(PYTHON) -m kedgegain.gmid
	$(PYTHON) -m kedgegain.headroom

degen:
	$(PYTHON) circuit/gen_kg_degen.py
	$(PYTHON) circuit/gen_kg_cmrep.py
	$(PYTHON) rtl/synth_seq.py -o circuit/kg_seq.spice

readme:
	$(PYTHON) -m kedgegain.results

datasheet:
	$(PYTHON) -m kedgegain.datasheet

crossings:
	$(PYTHON) crossings/run.py -j $(CROSS_J)

# The model's Monte Carlo into doc/montecarlo.md: 10 000 model samples a corner (fixed seed), with
# the parameters of the model bench at each corner and the 30-sample step bench at tt, both read
# from the signoff run (MC_RUN, written by `make signoff`), so that the figures are of the same run
# as the README's table and the datasheet.
MC_RUN ?= build/signoff/kedgegain
mc:
	@test -f $(MC_RUN)/spec/values.csv || { echo "mc: no signoff run in $(MC_RUN) (make signoff first)"; exit 1; }
	$(PYTHON) -m kedgegain.montecarlo --runs $(foreach c,tt ss_cold sf_cold fs_hot ff_hot,$(MC_RUN)/spec/model/$(c)) \
	  --step-run $(MC_RUN) --samples 10000 --seed 1 --kit-seeds 300 --work build/mc/draws --out doc/montecarlo.md

offset-shares:
	signoff sim signoff/kedgegain.toml offset --corner tt --schematic --samples 300 -j 2 --out build/offset_shares/bench
	$(PYTHON) -m kedgegain.offset_shares --bench build/offset_shares/bench/spec/values.csv

# The supply rejection's spread: signoff sim runs a bench with --samples N at seeds 1..N with the
# kit's mismatch switched on (.param MC_MM_SWITCH=1), the seeds of the offset row's samples, and
# leaves each sample's log in build/psrr_samples/spec/psrr/tt_sample_N/ (the datasheet reads them).
SIM_FLAGS ?=
psrr-samples:
	signoff sim signoff/kedgegain.toml psrr --corner tt --samples 30 -j 2 $(SIM_FLAGS) --out build/psrr_samples

clean:
	rm -rf build
