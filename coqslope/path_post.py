import os
import sys
from pathlib import Path

from coqslope.measure import inl_pct_fs, read_wrdata


def main(name="path_dc.txt"):
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    current, columns = read_wrdata(run / name, ["isum"])
    print(f"inl_pct_fs = {inl_pct_fs(current, columns['isum']):.5f}")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:2])
    except ValueError as error:
        print(f"path_post: {error}", file=sys.stderr)
        sys.exit(1)
