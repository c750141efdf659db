#!/usr/bin/env python3
# =============================================================================
# logic.py    Logic bench: closed-loop cases and Icarus reset test
# =============================================================================

import importlib.util
import os
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))


def tools_missing():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    missing += [module for module in ("cocotb", "cocotb_tools")
                if importlib.util.find_spec(module) is None]
    return missing


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "build/logic"))
    missing = tools_missing()
    if missing:
        print(f"logic bench cannot run: {', '.join(missing)} missing", file=sys.stderr)
        return 2

    import run
    try:
        run.bench(folder)
    except Exception as error:  # a bench that cannot finish prints no figure
        print(f"logic bench failed to run: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
