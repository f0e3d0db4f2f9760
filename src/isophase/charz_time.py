"""The characteriser's time per cell and corner on the machine kind's cores (architecture, section
11; design review R10), and the projection for the planned library.

    taskset -c 0,1 python -m isophase.charz_time      (make charz-time; never in CI)

Characterises every logic cell of the rule table at every signed corner with as many workers as
the process may use (2 under taskset -c 0,1), into a scratch folder, and writes
reports/charz_time.csv: one row a cell and corner (seconds, runs, workers), and a header naming
the run. `projection()` turns it into the planned library's time (ci.planned_bases x 2 variants x
ci.planned_corners x the mean time a cell and corner), which tests/test_charz.py holds to the
characteriser's share of CI (ci.share_charz_min).
"""
from __future__ import annotations

import csv
import os
import sys
import tempfile
from pathlib import Path

from isophase.rules import ROOT, load

REPORT = ROOT / "reports" / "charz_time.csv"


class TimeError(Exception):
    pass


def read(path: Path = REPORT) -> tuple[list[str], list[dict]]:
    """(header lines, rows) of the time report. Missing, empty or garbled: TimeError."""
    if not path.is_file():
        raise TimeError(f"{path}: missing; run `make charz-time`")
    lines = path.read_text().splitlines()
    head = [l[2:] for l in lines if l.startswith("# ")]
    body = [l for l in lines if not l.startswith("#")]
    rows = list(csv.DictReader(body))
    if not rows:
        raise TimeError(f"{path}: no rows")
    for i, r in enumerate(rows, start=2):
        try:
            if not (float(r["seconds"]) > 0 and int(r["workers"]) >= 1 and int(r["runs"]) >= 1):
                raise ValueError
        except (KeyError, TypeError, ValueError):
            raise TimeError(f"{path}: row {i}: seconds, runs and workers must be positive numbers") from None
    return head, rows


def projection(rules, rows: list[dict], cores: int) -> dict:
    """The planned library's characterisation time (minutes) on `cores` workers, from the measured
    rows: all rows must have been measured with that many workers."""
    other = [r for r in rows if int(r["workers"]) != cores]
    if other:
        raise TimeError(f"time report: {len(other)} rows measured with other than {cores} workers")
    per = sum(float(r["seconds"]) for r in rows) / len(rows)
    n_cells = 2 * len(rules["ci.planned_bases"])
    n_corners = len(rules["ci.planned_corners"])
    minutes = per * n_cells * n_corners / 60
    return {"per_cell_corner_s": per, "cells": n_cells, "corners": n_corners, "minutes": minutes,
            "share_min": rules["ci.share_charz_min"]}


def main(argv=None) -> int:
    from isophase import charz
    from isophase.studies import spice
    from isophase.studies.shmoo import run_tag
    rules = load()
    C = spice.corners(rules)
    workers = len(os.sched_getaffinity(0))
    rows = []
    with tempfile.TemporaryDirectory() as tmp:
        charz.RUNS = Path(tmp)
        for c in rules["corners.signed"]:
            try:
                res = charz.characterise(rules, list(rules["cells.logic"]), C[c], workers)
            except (charz.CharzError, spice.SimError) as e:
                print(f"charz_time: ERROR at {c}: {e}", file=sys.stderr)
                return 1
            rows += [{"cell": r.cell, "corner": c, "seconds": round(r.seconds, 1), "runs": r.runs,
                      "workers": workers} for r in res]
    p = projection(rules, rows, workers)
    head = [f"characteriser time a cell and corner (python -m isophase.charz_time), {workers} workers",
            f"run: {run_tag()}",
            f"projection: {p['cells']} cells x {p['corners']} corners x {p['per_cell_corner_s']:.1f} s = "
            f"{p['minutes']:.1f} min on {workers} cores; share {p['share_min']:g} min"]
    text = "".join(f"# {h}\n" for h in head)
    text += "cell,corner,seconds,runs,workers\n"
    text += "".join(f"{r['cell']},{r['corner']},{r['seconds']},{r['runs']},{r['workers']}\n" for r in rows)
    REPORT.write_text(text)
    print("\n".join(head))
    return 0


if __name__ == "__main__":
    sys.exit(main())
