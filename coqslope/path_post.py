import os
import sys
from pathlib import Path

from coqslope.measure import inl_pct_fs, read_wrdata


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    current, columns = read_wrdata(run / "path_dc.txt", ["isum"])
    print(f"inl_pct_fs = {inl_pct_fs(current, columns['isum']):.5f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print(f"path_dc: {error}", file=sys.stderr)
        sys.exit(1)
