"""Post-script of signoff's shmoo_fop and shmoo_fop15 benches (signoff/isophase.toml): judges the
chain run that signoff made in $SIGNOFF_DIR with isophase.studies.shmoo.judge and prints its
figures as 'name = value'. A missing or garbled output is an error (exit 1), never a pass."""
from __future__ import annotations

import os
import sys
from pathlib import Path

from isophase.rules import load
from isophase.studies.shmoo import StudyError, post
from isophase.studies.spice import SimError


def run_post(name: str, judge, errors: tuple) -> int:
    """A signoff bench's post-script: judge(folder, rules, vdd) on the run in $SIGNOFF_DIR at
    $SIGNOFF_VDD, its figures printed as 'name = value'; any error exits 1."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as e:
        print(f"{name}: ERROR: SIGNOFF_DIR and SIGNOFF_VDD needed ({e})", file=sys.stderr)
        return 1
    try:
        figs = judge(folder, load(), vdd)
    except errors as e:
        print(f"{name}: ERROR: {e}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v}")
    return 0


def main() -> int:
    return run_post("shmoo_post", post, (StudyError, SimError))


if __name__ == "__main__":
    sys.exit(main())
