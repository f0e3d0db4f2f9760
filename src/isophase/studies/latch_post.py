"""Latch bench post-script."""
from __future__ import annotations

import sys

from isophase.studies.latch import LatchError, post
from isophase.studies.shmoo_post import run_post
from isophase.studies.spice import SimError


def main() -> int:
    """Post-script of signoff's latch_p0 and latch_p1 benches."""
    return run_post("latch_post", post, (LatchError, SimError))


if __name__ == "__main__":
    sys.exit(main())
