"""Build the co-simulation library from the command line: the logic (rtl/*.sv) inside mystrobe_cosim.sv, with
the C bring-up and the bus master, as one d_cosim shared library (the steps are model/lib/cosimbuild.py's).

    python3 model/cosim/build.py OUTDIR        # prints the library's path
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "model" / "lib"))
from cosimbuild import BuildError, build  # noqa: E402


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: build.py OUTDIR")
    try:
        print(build(sys.argv[1]))
    except BuildError as e:
        sys.exit(f"build.py: {e}")
