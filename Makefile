# kedgegain: programmable gain amplifier IP on SKY130.
#   make          the main job: signoff run on every configuration in signoff/, then the results
#   make check    the tests (pytest), the main job, then the open items (signoff/pending)
#   make gmid     gm/ID tables and the headroom device facts into build/gmid/ (not in CI)
#   make degen    regenerates circuit/kg_degen.spice and circuit/kg_cmrep.spice from their generators
#   make layout   draws the core (layout/kg_core.py) into build/layout/kg_core.gds
#   make layout-png  renders the drawn core into doc/kg_core.png (layout/render.py, KLayout)
#   make readme   copies the last runs' results tables (build/signoff/kedgegain and kg_core) into README.md
#   make crossings  the short benches at the crossings of the ranges (crossings/run.py, signoff sim,
#                 not in CI) into build/crossings/, and doc/crossings.md
#   make offset-shares  the offset bench at tt (30 samples), then the offset's shares per device
#                 group (kedgegain/offset_shares.py, not in CI) into build/offset_shares.md
# signoff's last line decides: only SIGNOFF PASS is signed off.

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all signoff check test gmid degen generated layout layout-png readme crossings offset-shares clean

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

readme:
	$(PYTHON) -m kedgegain.results

crossings:
	$(PYTHON) crossings/run.py

offset-shares:
	signoff sim signoff/kedgegain.toml offset --corner tt --samples 30 -j 2 --out build/offset_shares/bench
	$(PYTHON) -m kedgegain.offset_shares --bench build/offset_shares/bench/spec/values.csv

clean:
	rm -rf build
