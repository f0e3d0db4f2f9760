"""Chain bench post-script."""
from __future__ import annotations

import os
import sys
from pathlib import Path

from isophase.rules import load
from isophase.studies.shmoo import StudyError, post
from isophase.studies.spice import SimError


def run_post(name: str, judge, errors: tuple) -> int:
    """Judges signoff's run in $SIGNOFF_DIR at $SIGNOFF_VDD and prints its figures as 'name = value'."""
    # run folder and supply from signoff
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as e:
        print(f"{name}: ERROR: SIGNOFF_DIR and SIGNOFF_VDD needed ({e})", file=sys.stderr)
        return 1

    # judge the run
    try:
        figures = judge(folder, load(), vdd)
    except errors as e:
        print(f"{name}: ERROR: {e}", file=sys.stderr)
        return 1

    # print the figures
    for k, v in figures.items():
        print(f"{k} = {v}")
    return 0


def main() -> int:
    """Post-script of signoff's shmoo_fop and shmoo_fop15 benches."""
    return run_post("shmoo_post", post, (StudyError, SimError))


if __name__ == "__main__":
    sys.exit(main())
