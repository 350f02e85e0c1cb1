#!/usr/bin/env python3
# =============================================================================
# stimulus.py    writes the macro benches' input sources
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from alyra import sequences  # noqa: E402


def main():
    folder = Path(__file__).resolve().parent.parent / "benches" / "stimulus"
    folder.mkdir(exist_ok=True)
    for name, make in sequences.SEQUENCES.items():
        (folder / f"{name}_stimulus.sp").write_text(sequences.stimulus(name, make()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
