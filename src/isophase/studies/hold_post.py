"""Held-clock bench post-script."""
from __future__ import annotations

import sys

from isophase.studies.hold import post
from isophase.studies.latch import LatchError
from isophase.studies.shmoo_post import run_post
from isophase.studies.spice import SimError


def main() -> int:
    """Post-script of signoff's hold_p0 and hold_p1 benches."""
    return run_post("hold_post", post, (LatchError, SimError))


if __name__ == "__main__":
    sys.exit(main())
