#!/usr/bin/env python3
# =============================================================================
# sleep.py                   Sleep bench of the cells beside the kit
# =============================================================================

# signoff runs this once per corner, from the project's root, with the corner
# and the extracted cells in SIGNOFF_* variables. Each cell and kit chain
# enters sleep from each history in an ngspice deck of its own, which sets
# the sleep tolerances itself.

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from jorel.characterise import CharacteriseError, bench, netlist, sleep   # noqa: E402

if __name__ == "__main__":
    try:
        lines = bench.run(os.environ)
    except (sleep.SleepError, CharacteriseError, netlist.NetlistError, KeyError, OSError) as error:
        print(f"sleep bench: {error}", file=sys.stderr)
        sys.exit(1)
    print("\n".join(lines))
