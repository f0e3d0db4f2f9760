# CI wall time on 2 cores

Run: `taskset -c 0,1 bash .ci/run` on a fresh clone of main at commit d1fb0db (issue 3), with a
copy of the shared folder beside it, an empty HOME and CI=true, on this project's machine kind
(8 cores present, 2 used), 2026-12-20. Stage times as .ci/run printed them; the whole run timed
with /usr/bin/time. The issue 2 run (commit ddfeac9) took 37.9 s.

| stage | what | wall time |
|---|---|---|
| install | venv under build/ with klayout, numpy, matplotlib, pytest (pip, no cache) | 19 s |
| test | `make test` (pytest, 496 tests, two short ngspice runs among them) | 8 s |
| main | `make`: draw 6 cells, LEF, `signoff run` whole (shmoo benches at f_op and 1.5 f_op at two corners included; last line SIGNOFF OPEN), `signoff extract`, `shmoo check` (two chain runs) | 56 s |
| whole | .ci/run | 83.3 s (user 127.8 s) |

Budget (architecture, section 11): 60 minutes on 2 cores. Used: about 2% of it. The full shmoo
study (`make studies`) is not in CI: 21 minutes on 8 cores (reports/shmoo.md names its run). The
stages that will take the budget (characterisation, the routed block, the other studies' reduced
forms) are not built yet; their shares are set when they are (pending: plan:review:R10).
