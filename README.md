# isophase-sync-cells

Quasi-Static Efficient Charge Recovery Logic (QSECRL) cells for IHP SG13G2. You get the cells drawn
with klayout.db on the project's own template around the kit's SG13_dev devices, their LEF and
Verilog views, Liberty characterised with ngspice 45 on extracted netlists, and a sign-off by
`signoff`. The circuit is the single self-bias QSECRL stage of "Methods for Designing Digital
Circuits with Low-Power, High-Speed Structures" (KMITL doctoral thesis, 2008), section 4.1. The
library is measured against sg13g2_stdcell for tracker read-out chips that keep counters and
configuration through long beam-off periods. Its figures, good or bad, are in reports/.

## The two commands

| command | what it does |
|---|---|
| `make` | the main job: set-up, then every cell drawn, checked by the own rule deck, written as LEF, extracted and characterised, then `signoff run signoff/isophase.toml`, the reduced shmoo study against reports/shmoo.csv and the reduced sequential-cell study against reports/seqform_forms.csv |
| `make test` | set-up, then pytest on the product code (seconds to minutes) |

Only a last line of **SIGNOFF PASS** from `signoff run` is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending with its reason, and CI prints that list.

Both commands do all set-up on a fresh machine of the project's kind: a Python 3.11 venv under
build/ with the packages of pyproject.toml. You need on the machine, not installed by the project:
`signoff` (the sign-off command), the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Magic, Netgen,
ngspice 45 and KLayout. `.ci/run` runs `make test`, then `make`, and prints signoff/pending and the
wall time of each stage.

## Design

Each logic cell is a dual-rail QSECRL stage powered by a two-phase half-cosine power clock on PHI
and PHIB. A stage evaluates while its PHI pin rises and holds while it falls, so a single-stage cell
is a latch enabled by PHI. Every signal is a pair X/XB at reduced levels, which the rule table gives
as shares of vdd. Each logic cell comes in two variants with identical transistors: `_p0` puts PHI
on rail A and `_p1` on rail B. Every output that drives other cells (isq_buf's Q/QB and isq_srff's)
carries a junction capacitor of its own, the kit's dpantenna to its NWell, so that a lightly loaded
stage still flips after a run of equal bits (the held-run bench). Their NMOS networks are drawn longer
than the least gate length, where the kit's sg13_lv_nmos has a lower threshold, so that a stage flips
ahead of its clock's peak in the mismatch samples of that bench. doc/spec.md gives the electrical
conventions, the rule-table keys and the rules still to be built.

| cell | function | views |
|---|---|---|
| isq_buf_p0, isq_buf_p1 | Q = A, QB = !A, a latch enabled by PHI | GDS (built), LEF, Liberty at tt and ss, Verilog |
| isq_srff_p0, isq_srff_p1 | Q+ = !RST & (S \| (!R & Q)), a flip-flop on PHI falling (set wins over R, RST over both) | GDS (built), LEF, Liberty at tt and ss, Verilog; signoff/pending lists what it misses |
| isq_tap | NWell and substrate ties | GDS, LEF |
| isq_fill1, isq_fill2, isq_fill4 | rail continuity | GDS, LEF |

The SR flip-flop's form and sizes come from the sequential-cell form study, which runs the SR and
the T flip-flop on schematics at both signed corners and writes the chosen sizes into the rule table
(`[sizes.isq_srff]`, `[sizes.isq_tff]`); reports/seqform.md gives its results, and doc/spec.md the
SR flip-flop's pins and benches. The T flip-flop is not drawn yet.

## Normal use

You build everything with `make`. While you work on one part, run its target alone and check it
with `signoff run signoff/isophase.toml --only drc,lvs` or `signoff sim`. Every build writes only
under build/. The committed views in lef/ and lib/ change only when you run `make views`, which CI
never runs; signoff's `rebuilt` check fails when they differ from build/.

| target | what it runs |
|---|---|
| `make cells` | `python -m isophase.draw --all`: build/gds/CELL.gds |
| `make deck` | `python -m isophase.deck --all`: the own rule deck on every drawn cell |
| `make lefs` | `python -m isophase.lef --all`: build/lef/CELL.lef and isq_site.lef |
| `make extracted` | `signoff extract signoff/isophase.toml`: build/extracted/CELL.spice |
| `make lib` | `python -m isophase.charz --all --signed`: build/lib/isophase_CORNER.lib |
| `make signoff` | `signoff run signoff/isophase.toml`, its output kept in build/signoff.txt |
| `make shmoo-check` | `python -m isophase.studies.shmoo check`: the reduced shmoo study |
| `make seqform-check` | `python -m isophase.studies.seqform check`: the chosen flip-flop sizing at tt and f_op against reports/seqform_forms.csv |
| `make views` | copies build/lef and build/lib into lef/ and lib/, then writes the Verilog specify blocks |
| `make schematics` | `python -m isophase.variants --all`: the `_p1` schematics and Verilog models |
| `make specify` | `python -m isophase.specify --all`: specify blocks from lib/ |
| `make report` | `python -m isophase.report area`: reports/area.md |
| `make redraw-CELL` | one cell drawn and extracted alone (the S/R swap fault's build) |
| `make charz-time` | the characteriser under `taskset -c 0,1`: reports/charz_time.csv |
| `make studies` | the full shmoo study (search, confirm, configuration, grid and report: 21 minutes on 8 cores in the run at commit d51ab46), then the full sequential-cell study (search, forms, map and report: 18 minutes on 8 cores in the run at commit 699b4a8); never in CI |

## Commands

Each command runs from the project's root with `PYTHONPATH=src`, which the Makefile sets.

| command | what it writes |
|---|---|
| `python -m isophase.draw CELL... \| --all` | build/gds/CELL.gds |
| `python -m isophase.deck [--rules TABLE] [-v] CELL... \| --all` | a line per violation; exit 1 on any |
| `python -m isophase.lef CELL... \| --all` | build/lef/CELL.lef and build/lef/isq_site.lef |
| `python -m isophase.charz CELL... \| --all --corner NAME \| --signed [--workers N] [--out DIR]` | build/lib/isophase_CORNER.lib |
| `taskset -c 0,1 python -m isophase.charz_time` | reports/charz_time.csv |
| `python -m isophase.config` | signoff/isophase.toml and the generated benches |
| `python -m isophase.variants CELL_p0... \| --all` | cells/CELL_p1.spice and verilog/CELL_p1.v |
| `python -m isophase.specify [--lib LIB] CELL... \| --all` | the specify block of verilog/CELL.v |
| `python -m isophase.report area \| delay` | reports/area.md or reports/delay.md |
| `python -m isophase.studies.shmoo grid [--reduced] \| search [--resume CSV] \| confirm \| check` | build/studies/shmoo/; `confirm` writes f_op and the levels into the rule table |
| `python -m isophase.studies.shmoo_report` | reports/shmoo.md, .csv and .png |
| `python -m isophase.studies.latch [--corner NAME]... [--cell CELL]` | the latch bench on build/extracted, printed |
| `python -m isophase.studies.hold [--corner NAME]... [--cell CELL] [--netlist FILE]` | the flip-flop's held-clock bench on build/extracted (or a netlist), printed |
| `python -m isophase.studies.heldrun [--corner NAME]... [--bench NAME]... [--netlists DIR]` | the held-run benches on build/extracted (or the netlists in DIR), each run in build/studies/heldrun/BENCH_CORNER/, printed; exit 1 on a FAIL |
| `python -m isophase.studies.seqform search \| forms \| map \| drawn \| check [--workers N]` | reports/seqform_search.csv, seqform_forms.csv, seqform_map.csv or seqform_drawn.csv (the drawn isq_srff's schematic and extracted netlists on the form bench); `check` prints the reduced run's differences from reports/seqform_forms.csv |
| `python -m isophase.studies.seqform_report` | reports/seqform.md and seqform_map.png |

## Repository

| path | what |
|---|---|
| rules/isophase.toml | the one rule table: template, rails, rings, hardening rules, pin phases, variants, operating point, levels, sizes |
| rules/isophase.lydrc | the own rule deck (KLayout Ruby DRC) with every number from the rule table: guard rings, X/XB Activ separation, PHI/PHIB per variant and on their diodes, VDD/VSS use, template |
| cells/NAME.spice | schematics, the source of truth; `_p1` generated from `_p0` |
| cells/BASE.recipe.py | placement and wiring of a cell on the template |
| src/isophase/ | rule loader, kit PCell loader, own PCells, draw, rule deck runner, LEF writer, characteriser, Liberty, specify generator, sign-off configuration, reports |
| src/isophase/studies/ | the shmoo and sizing study, the latch, held-clock and held-run benches, their signoff post-scripts, the sequential-cell form study, ngspice runs |
| lef/, lib/ | committed LEF and Liberty, with the walk steps each cell was characterised at (lib/*.steps), copied from build/ by `make views` |
| verilog/ | behavioural models with a specify block generated from lib/ |
| benches/ | SPICE benches and the templates of the studies, and the flip-flop forms of the sequential-cell study (seqform_cells.spice); the signoff benches are generated by `python -m isophase.config` |
| signoff/ | isophase.toml (generated), the locked limits file, pending |
| doc/ | the specification notes (doc/spec.md) and the review table (doc/design_review.rst) |
| reports/ | short reports, each naming the run that made it |
| tests/ | pytest; tests/cases/ holds the project's own inputs, tests/faults/ the planted faults |
