# Review table

The project's own table for the findings of "Design review of the architecture" (findings R1-R10
and the minor ones). Each row names the test or run in this project that shows the finding, or the
row of signoff/pending (project-own key `plan:...`) that stands for it until that test is built.
Test names are given as file::function only where the test exists.

State of this table: issue 2 (template, rule table, isq_buf_p0/p1, isq_tap, isq_fill1/2/4). Only
R7 and R9 are answered in issue 2; R1 and R6 in part. Runs named below: `make` in CI (`signoff
run signoff/isophase.toml`, last line SIGNOFF OPEN) and the 2-core CI run of reports/ci-time.md.

## Findings R1-R10

| # | finding, in short | plan's answer (architecture, section) | shown by | state |
|---|---|---|---|---|
| R1 | a QSECRL stage is a latch (open while PHI is high), not a rising-edge register | single-stage cells are Liberty latches, two-stage cells ff on PHI falling (3, 5) | pending: plan:review:R1 (bench holding PHI high and stepping A; signoff `logic` on isq_srff at tt and ss) | in part: signoff `logic` runs on isq_buf_p0/p1 at typ_1p20V_25C and slow_1p08V_125C with the latch model (verilog/isq_buf_p0.v) in every `make`; it fails on held levels, not on the latch timing model: pending isophase:logic:isq_buf_* |
| R2 | parity by cell suffix is wrong for cells whose output stage is on PHIB | per-pin phases in the rule table, generator checks rails (3) | pending: plan:review:R2 (generator test; isq_sync2 into isq_srff at both parities); extended to RST by plan:case2:1 | not built; [phases.isq_buf] in rules/isophase.toml is the first pin-phase entry |
| R3 | `clocked_on_also` leaves constraints unsimulated and OpenSTA 3.1.0 keeps one clock | one `ff`, clocked_on "!PHI", arcs on PHI falling (3, 5) | pending: plan:review:R3 (signoff `liberty` and `arcs` on isq_sync2, constraints simulated) | not built |
| R4 | reset cannot assert with the clock parked; an asynchronous RST violates the evaluate window | RST a static CMOS level from isq_rst, sampled like data, acts at the first complete evaluate window (3) | pending: plan:review:R4, plan:study:reset; release across both phase variants: plan:case2:1 | not built |
| R5 | a fixed-step synchroniser sweep never lands in the metastable window | coarse scan, bisection to 1 fs, log-spaced offsets, tau and T_w fit, hand estimate, one-stage fault (9.5) | pending: plan:review:R5, plan:study:sync, plan:fault:sync_one_stage; MTBF definition: plan:case2:3 | not built |
| R6 | views written in place make `rebuilt` compare a file with itself | builds write under build/ only, `make views` copies, [[rebuilt]] pairs committed with built (6) | LEF: builds write build/lef only, `make views` copies to lef/, signoff `rebuilt` pairs lef/*.lef with build/lef/*.lef (7 items pass in `make`); Liberty: pending plan:review:R6, plan:fault:lib_edit_2pct | LEF built; Liberty not built |
| R7 | CI budget stated on the wrong core count | 60 min on 2 cores, stage shares, share test (11) | .ci/run prints each stage's wall time; reports/ci-time.md: whole CI 37.9 s under `taskset -c 0,1`; the share test of the characteriser: pending: plan:review:R10 | built (issue 2) |
| R8 | every study as a signoff bench at every corner is past the bench time limit | full studies by `make studies`, committed CSV, reduced form in CI compared with it (9) | pending: plan:review:R8 | not built |
| R9 | `make test` as the whole CI is past the foreground limit | `make test` is pytest, `make` is the main job (11, 14) | README's two commands, `make test` (pytest, 2 s) and `make` (22 s), each timed in the stage log that .ci/run prints (reports/ci-time.md) | built (issue 2) |
| R10 | phase variants double the characterised cells | arcs at most 5 x 5, scalar constraints, time per cell and corner, share enforced by test (6, 11) | pending: plan:review:R10, plan:view:liberty | not built |

## Minor findings

| finding, in short | plan's answer (architecture, section) | shown by |
|---|---|---|
| horizontal Metal2 rails block vertical Metal2 across rows | vertical signals on Metal4; strap layer chosen after a global-route trial (8) | pending: plan:block:hitflag |
| levels must hold at every signed-off corner | levels as expressions in vdd (3) | [levels] low_max and high_min in rules/isophase.toml are expressions in vdd, provisional; fixed by pending: plan:study:shmoo |
| VDD below Vpc in the shmoo above the nominal Vpc | VDD = max(vdd, Vpc), printed with each point (9.1) | pending: plan:study:shmoo |
| hitflag's SR flip-flop needs RST before the reset cell exists | RST from a block input pin, a static level (8) | pending: plan:block:hitflag |
| the S/R swap in the cell must not rebuild every cell | the fault's build redraws and re-extracts only isq_srff (8) | pending: plan:fault:sr_swap_cell |

## Second review (issue 7)

The four cases are written out in doc/design_review.rst and their rules in docs/spec.md; each
stands on the pending list as plan:case2:1 to plan:case2:4 until the part that carries it is built.

## Tests and runs of issue 2 (template, rule table, buffer, tap, fill)

| what | shown by |
|---|---|
| rule table refuses a value just past each limit, a missing key, a garbled or missing file, the wrong kit (`nokit`) | tests/test_rules.py |
| guard ring closed, at least ring.contacts_min contacts, no gap over ring.contact_gap_max; a ring with none is reported; a p+ ring never merges with the VDD rail | tests/test_pcells.py |
| Q side left, QB side right, Activ of the two halves at least harden.s_qq apart; PHI on rail A for _p0, rail B for _p1 | tests/test_pcells.py |
| _p1 schematic and Verilog generated from _p0, only PHI/PHIB port order and names change; committed files current | tests/test_variants.py |
| LEF pins on labelled metal, OBS the rest, size and site from the rule table | tests/test_lef.py |
| signoff/isophase.toml current with the rule table; half-cosine edge against hand values | tests/test_config.py |
| area report: kit LEF SIZE parser, area = width x height | tests/test_report.py |
| drc, lvs, pex, lef, original, abutment, rebuilt (LEF), spec (rails bench) on all six cells | `make` in CI: signoff run signoff/isophase.toml |
| logic on isq_buf_p0/p1 at typ_1p20V_25C and slow_1p08V_125C | `make` in CI; fails on held levels, pending isophase:logic:isq_buf_* |
