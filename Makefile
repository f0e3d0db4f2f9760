# isophase-sync-cells. `make`: set-up, draw, views, sign-off. `make test`: set-up, pytest.
# Every build writes only under build/; `make views` copies built views into lef/ (never in CI).
SHELL := /bin/bash
VENV  := build/venv
PY    := $(VENV)/bin/python
export PYTHONPATH := $(CURDIR)/src

.PHONY: all setup cells schematics lefs views signoff test report clean extracted studies shmoo-check specify lib charz-time deck
all: deck signoff shmoo-check

# Python 3.11 venv with the project and the packages it imports (pyproject.toml); cell lists
# come from the rule table (--all)
$(VENV)/.done: pyproject.toml
	python3.11 -m venv $(VENV) || python3 -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e .
	touch $@
setup: $(VENV)/.done
	@command -v signoff >/dev/null || { echo "signoff: required tool not on PATH"; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "PDK_ROOT: ihp-sg13g2 kit missing"; exit 1; }

# p1 schematics and Verilog models are generated from p0 (committed; tests keep them equal)
schematics: setup
	$(PY) -m isophase.variants --all

# specify blocks of verilog/*.v from the committed typical-corner Liberty, lib/ (issue 4; after
# `make schematics`, which keeps p1's own block)
specify: setup
	$(PY) -m isophase.specify --all

cells: setup
	$(PY) -m isophase.draw --all

# the own rule deck (rules/isophase.lydrc, numbers from the rule table) on every drawn cell: guard
# rings closed, tied and contacted, Q/QB diffusion separation per pair, PHI/PHIB rails per
# variant and on their diodes, VDD/VSS use, template; exits non-zero on any violation
deck: cells
	$(PY) -m isophase.deck --all

lefs: cells
	$(PY) -m isophase.lef --all

# never run by CI: copy built views into the committed folders, then the Verilog specify blocks
# from the committed Liberty
views: lefs lib
	mkdir -p lef lib && cp build/lef/*.lef lef/ && cp build/lib/*.lib lib/
	$(PY) -m isophase.specify --all

# netlists that the studies characterise: signoff's own extraction (build/extracted/CELL.spice)
extracted: lefs
	signoff extract signoff/isophase.toml

# the full studies (never in CI): shmoo sizing search (its result is read, and sizes chosen, from
# reports/shmoo.md), confirmation on the extracted cells, which writes f_op and the levels into the
# rule table, the grid, the report; their CSV and report are committed
studies: extracted
	$(PY) -m isophase.studies.shmoo search
	$(PY) -m isophase.studies.shmoo confirm
	$(PY) -m isophase.config
	$(PY) -m isophase.studies.shmoo grid
	$(PY) -m isophase.studies.shmoo_report

# CI: the reduced shmoo (typical corner, f_op and margin x f_op) against reports/shmoo.csv, and
# the rule table's operating point against reports/shmoo_confirm.csv
shmoo-check: extracted
	$(PY) -m isophase.studies.shmoo check

# the characteriser on signoff's extraction: build/lib/isophase_CORNER.lib at every signed corner
# of the rule table (one ngspice thread a run, nproc workers; time per cell and corner printed)
lib: extracted
	$(PY) -m isophase.charz --all --signed

# never run by CI: the characteriser's time on 2 cores (architecture, section 11; design review
# R10), written to reports/charz_time.csv, which the projected-time test reads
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
