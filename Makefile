# isophase-sync-cells build
SHELL := /bin/bash
VENV  := build/venv
PY    := $(VENV)/bin/python
export PYTHONPATH := $(CURDIR)/src

.PHONY: all setup cells schematics lefs views signoff test report clean extracted studies shmoo-check seqform-check specify lib charz-time deck
all: deck signoff shmoo-check seqform-check

# venv and required tools
$(VENV)/.done: pyproject.toml
	python3.11 -m venv $(VENV) || python3 -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e .
	touch $@
setup: $(VENV)/.done
	@command -v signoff >/dev/null || { echo "signoff: required tool not on PATH"; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "PDK_ROOT: ihp-sg13g2 kit missing"; exit 1; }

# p1 schematics and models from p0
schematics: setup
	$(PY) -m isophase.variants --all

# Write the specify blocks from lib/. Run it after `make schematics`, which regenerates
# the p1 models around their own block.
specify: setup
	$(PY) -m isophase.specify --all

cells: setup
	$(PY) -m isophase.draw --all

# own rule deck on every cell
deck: cells
	$(PY) -m isophase.deck --all

lefs: cells
	$(PY) -m isophase.lef --all

# Copy built views into lef/ and lib/, then the specify blocks and the signoff benches, whose
# heavy held-run load comes from lib/. CI never runs this, so that signoff's rebuilt check compares
# the committed views with fresh ones.
views: lefs lib
	mkdir -p lef lib && cp build/lef/*.lef lef/ && cp build/lib/*.lib build/lib/*.steps lib/
	$(PY) -m isophase.specify --all
	$(PY) -m isophase.config

# signoff's extraction
extracted: lefs
	signoff extract signoff/isophase.toml

# Full studies, never in CI. `shmoo confirm` writes f_op and the levels into the rule table,
# and the buffer's sizes are chosen from reports/shmoo.md. The flip-flops' sizes are copied from
# the seqform search's best row into the rule table before `seqform forms`, which refuses a
# stale choice.
studies: extracted
	$(PY) -m isophase.studies.shmoo search
	$(PY) -m isophase.studies.shmoo confirm
	$(PY) -m isophase.config
	$(PY) -m isophase.studies.shmoo grid
	$(PY) -m isophase.studies.shmoo_report
	$(PY) -m isophase.studies.seqform search
	$(PY) -m isophase.studies.seqform forms
	$(PY) -m isophase.studies.seqform map
	$(PY) -m isophase.studies.seqform drawn
	$(PY) -m isophase.studies.seqform_report

# reduced shmoo study against reports/
shmoo-check: extracted
	$(PY) -m isophase.studies.shmoo check

# reduced sequential-cell study against reports/ (schematics: no extraction)
seqform-check: setup
	$(PY) -m isophase.studies.seqform check

# One cell redrawn and extracted alone, as the S/R swap fault's build does
redraw-%: setup
	$(PY) -m isophase.draw $*
	signoff extract signoff/isophase.toml $*

# Liberty at the signed corners
lib: extracted
	$(PY) -m isophase.charz --all --signed

# Time the characteriser on 2 cores, the machine kind's size. CI never runs this; the
# projected-time test reads reports/charz_time.csv.
charz-time: extracted
	taskset -c 0,1 $(PY) -m isophase.charz_time

report: lefs
	$(PY) -m isophase.report area

signoff: lefs lib
	signoff run signoff/isophase.toml | tee build/signoff.txt
	@tail -n 1 build/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "signoff: not PASS or OPEN"; exit 1; }

test: setup
	$(PY) -m pytest -q tests

clean:
	rm -rf build/gds build/lef build/lib build/signoff build/extracted build/studies
