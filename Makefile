# kedgegain: programmable gain amplifier IP on SKY130.
#   make          the main job: signoff run on every configuration in signoff/, then the results
#   make check    the tests (pytest), the main job, then the open items (signoff/pending)
#   make gmid     gm/ID tables and the headroom device facts into build/gmid/ (not in CI)
#   make degen    regenerates circuit/kg_degen.spice from circuit/gen_kg_degen.py
#   make readme   copies the last run's results table (build/signoff/kedgegain/spec/table.md) into README.md
# signoff's last line decides: only SIGNOFF PASS is signed off.

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all signoff check test gmid degen generated readme clean

all: signoff

signoff: generated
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
	$(PYTHON) circuit/gen_kg_degen.py -o build/kg_degen.spice
	@cmp build/kg_degen.spice circuit/kg_degen.spice || \
	  { echo "circuit/kg_degen.spice differs from circuit/gen_kg_degen.py's output: make degen" >&2; exit 1; }

check: test signoff
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

gmid:
	$(PYTHON) -m kedgegain.gmid
	$(PYTHON) -m kedgegain.headroom

degen:
	$(PYTHON) circuit/gen_kg_degen.py

readme:
	$(PYTHON) -m kedgegain.results

clean:
	rm -rf build
