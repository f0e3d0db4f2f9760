# CI wall time on 2 cores

Run: `taskset -c 0,1 bash .ci/run` on a fresh clone of main at commit d46f1e7, with the
shared folder beside it, an empty HOME and CI=true, on this project's machine kind (8 cores
present, 2 used), 2026-12-20. Stage times as .ci/run printed them. Earlier runs: commit 014107e
175 s; commit d1fb0db 83.3 s; commit ddfeac9 37.9 s.

| stage | what | wall time |
|---|---|---|
| install | venv under build/ with klayout, numpy, matplotlib, pytest (pip, no cache) | 22 s |
| test | `make test` (pytest: 730 passed, 2 listed misses as xfail; short ngspice runs and 27 KLayout runs of the own rule deck among them) | 50 s |
| main | `make`: draw 6 cells, the own rule deck on each, LEF, `signoff extract`, the characteriser at two corners (135 s: 29-39 s a cell and corner), `signoff run` whole (last line SIGNOFF OPEN, open: routed; faults 4 of 4, three of them the deck's), `shmoo check` | 230 s |
| whole | .ci/run | 302 s |

Budget: 60 minutes on 2 cores; used about 8% of it. The
characteriser's share is 20 minutes (rule table ci.share_charz_min). `make charz-time` at d46f1e7
(reports/charz_time.csv) gives 30.4-35.8 s a cell and corner on 2 workers, so the planned library
(8 cells x 2 variants x 3 corners) projects to 26.5 min, over the share; the run committed with d42a626 of the same
characteriser gave 19-26 s and 18.3 min. The same code took 135 s in this CI run against 89 s in
the run at 014107e, so the machine, not the change, moved the figure. The share test is a listed miss
(signoff/pending check:test:charz_share). The full shmoo study (`make studies`) is not in CI
(reports/shmoo.md names its runs).
