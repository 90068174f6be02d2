"""The search's Icarus reset test: outputs with an x or z bit after reset."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))  # the lugsail package at the root

import os

from lugsail import logic


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", logic.ROOT / "build" / "sar_reset"))
    log = logic.icarus(logic.ROOT / "tb" / "sar_reset.sv", folder)
    unknown = logic.count(log, "unknown_outputs")
    if logic.checked(log, "samples") == 0:
        raise logic.BenchError("the reset test checked no outputs")
    print("\n".join(logic.bench_lines(log, [])))
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (logic.BenchError, OSError) as error:
        print(f"sar_reset: {error}", file=sys.stderr)
        sys.exit(1)
