#!/usr/bin/env python3
# ==============================================================================
# selector.py     selector and divider figures from the bench's waveforms
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from luzrc import selector  # noqa: E402


def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("selector: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        runs = [selector.run_figures(selector.read_run(Path(folder) / name, step))
                for name, step in zip(selector.RUN_FILES, selector.STEPS)]
        missing = [name for name in selector.CPU_FILES if not (Path(folder) / name).is_file()]
        if missing:
            raise ValueError(f"{', '.join(missing)} missing")
        cpu = selector.run_cpu("".join((Path(folder) / name).read_text()
                                       for name in selector.CPU_FILES))
        lines = selector.report(runs, cpu)
    except ValueError as error:
        print(f"selector: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
