"""Post-script of signoff's latch_p0 and latch_p1 benches (signoff/isophase.toml): judges the run
that signoff made in $SIGNOFF_DIR with isophase.studies.latch.judge and prints its figures as
'name = value'. A missing or garbled output is an error (exit 1), never a pass."""
from __future__ import annotations

import os
import sys
from pathlib import Path

from isophase.rules import load
from isophase.studies.latch import LatchError, post
from isophase.studies.spice import SimError


def main() -> int:
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as e:
        print(f"latch_post: ERROR: SIGNOFF_DIR and SIGNOFF_VDD needed ({e})", file=sys.stderr)
        return 1
    try:
        figs = post(folder, load(), vdd)
    except (LatchError, SimError) as e:
        print(f"latch_post: ERROR: {e}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
