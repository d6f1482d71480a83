# Deliberate test bug for the fault check, not a fix: draws every cell's views from the technology file without
# comparing it with the kit, which python -m elkora.build refuses to do. A fault whose patched rule the technology
# check refuses (li_space_narrow) is built through this script, so that the layout reaches the check it must fail.

import argparse
import sys
from pathlib import Path

# The editable install would import the worktree's package, so the patched copy's own one goes first.
ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from elkora import build, tech, template  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 tests/faults/build_unchecked.py")
    parser.add_argument("--views", type=Path, default=ROOT / "build" / "views")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds")
    args = parser.parse_args(argv)
    cells = build.build(build.cell_names(ROOT), tech.load(ROOT / "tech" / "sky130A.json"), template.load(),
                        args.views, args.gds)
    print(f"build_unchecked: {len(cells)} cells drawn without the technology check")
    return 0


if __name__ == "__main__":
    sys.exit(main())
