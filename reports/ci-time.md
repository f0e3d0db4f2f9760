# CI wall time on 2 cores

Run: `taskset -c 0,1 bash .ci/run` on a fresh clone of main at commit ddfeac9 (issue 2), with a
copy of the shared folder beside it, an empty HOME and CI=true, on this project's machine kind
(8 cores present, 2 used), 2026-12-19. Stage times as .ci/run printed them; the whole run timed
with /usr/bin/time. An earlier run at commit 606e7ae took 37.7 s.

| stage | what | wall time |
|---|---|---|
| install | venv under build/ with klayout, numpy, matplotlib, pytest (pip, no cache) | 13 s |
| test | `make test` (pytest, 304 tests) | 2 s |
| main | `make`: draw 6 cells, LEF, `signoff run` whole (last line SIGNOFF OPEN) | 23 s |
| whole | .ci/run | 37.9 s (user 49.4 s) |

Budget (architecture, section 11): 60 minutes on 2 cores. Used: about 1% of it. The stages that
will take the budget (characterisation, the routed block, the studies' reduced forms) are not
built yet; their shares are set when they are (pending: plan:review:R10).
