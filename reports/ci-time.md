# CI wall time on 2 cores

Run: `taskset -c 0,1 bash .ci/run` on a fresh clone of main at commit 014107e (issue 4), with the
shared folder beside it, an empty HOME and CI=true, on this project's machine kind (8 cores
present, 2 used), 2026-12-20. Stage times as .ci/run printed them. The issue 3 run (commit
d1fb0db) took 83.3 s; the issue 2 run (commit ddfeac9) 37.9 s.

| stage | what | wall time |
|---|---|---|
| install | venv under build/ with klayout, numpy, matplotlib, pytest (pip, no cache) | 21 s |
| test | `make test` (pytest: 693 passed, 2 listed misses as xfail; short ngspice runs among them) | 16 s |
| main | `make`: draw 6 cells, LEF, `signoff extract`, the characteriser at two corners (89 s: 20-26 s a cell and corner), `signoff run` whole (last line SIGNOFF OPEN, open: routed), `shmoo check` | 138 s |
| whole | .ci/run | 175 s |

Budget (architecture, section 11): 60 minutes on 2 cores; used about 5% of it. The
characteriser's share is 20 minutes (rule table ci.share_charz_min): the planned library (8 cells
x 2 variants x 3 corners) projects to 18.3 min on 2 cores from reports/charz_time.csv (`make
charz-time`, issue 4), which tests/test_charz.py holds to the share. In this run the pool had 8
workers on 2 cores (the characteriser's default was os.cpu_count); it now takes the cores the
process may use. The full shmoo study (`make studies`) is not in CI (reports/shmoo.md names its
runs).
