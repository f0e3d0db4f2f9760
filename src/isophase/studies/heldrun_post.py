"""Held-run bench post-script."""
from __future__ import annotations

import sys

from isophase.studies import heldrun
from isophase.studies.heldrun import BENCHES, HeldRunError
from isophase.studies.shmoo_post import run_post
from isophase.studies.spice import SimError


def main(argv=None) -> int:
    """Post-script of signoff's held-run benches; the bench's name is the one argument."""
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1 or args[0] not in BENCHES:
        print(f"heldrun_post: ERROR: one argument, the bench: {' | '.join(BENCHES)}", file=sys.stderr)
        return 1
    name = args[0]

    # Print where the least margin and the first wrong decision lie on stderr, which signoff keeps
    # in the post's log without reading it as a figure.
    def judge(folder, rules, vdd):
        j = heldrun.post(folder, rules, vdd, name)
        print(f"heldrun_post: {name}: least margin at {j.worst}", file=sys.stderr)
        if j.first:
            print(f"heldrun_post: {name}: first wrong at {j.first}", file=sys.stderr)
        return heldrun.figures(j)

    return run_post("heldrun_post", judge, (HeldRunError, SimError))


if __name__ == "__main__":
    sys.exit(main())
