"""Post-script of signoff's latch_p0 and latch_p1 benches (signoff/isophase.toml): judges the run
that signoff made in $SIGNOFF_DIR with isophase.studies.latch.judge and prints its figures as
'name = value'. A missing or garbled output is an error (exit 1), never a pass."""
from __future__ import annotations

import sys

from isophase.studies.latch import LatchError, post
from isophase.studies.shmoo_post import run_post
from isophase.studies.spice import SimError


def main() -> int:
    return run_post("latch_post", post, (LatchError, SimError))


if __name__ == "__main__":
    sys.exit(main())
