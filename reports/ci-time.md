# CI wall time on 2 cores

Run: `taskset -c 0,1 bash .ci/run` on a fresh clone of main at commit 606e7ae (issue 2), with an
empty HOME and CI=true, on this project's machine kind (8 cores present, 2 used), 2026-12-19.
Stage times as .ci/run printed them; whole run timed with `time`.

| stage | what | wall time |
|---|---|---|
| install | venv under build/ with klayout, numpy, matplotlib, pytest (pip, no cache) | 13 s |
| test | `make test` (pytest, 270 tests then) | 2 s |
| main | `make`: draw 6 cells, LEF, `signoff run` whole (last line SIGNOFF OPEN) | 22 s |
| whole | .ci/run | 37.7 s (user 53.1 s) |

Budget (architecture, section 11): 60 minutes on 2 cores. Used: about 1% of it. The stages that
will take the budget (characterisation, the routed block, the studies' reduced forms) are not
built yet; their shares are set when they are (pending: plan:review:R10).
