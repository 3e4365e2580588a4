import os
import sys
from pathlib import Path

from coqslope.conv_post import CHANNELS, environment_number, frame_counts, print_counts
from coqslope.measure import extract_codes, read_wrdata, wake_delay


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = environment_number("SIGNOFF_VDDD")
    name = sys.argv[1] if len(sys.argv) > 1 else "wake.txt"
    time, columns = read_wrdata(run / name, CHANNELS + ["pd", "busy"])
    bits = [columns[f"d{bit}"] for bit in range(8)]
    codes = extract_codes(time, columns["drdy"], bits, columns["ovr"], vdd)
    if len(codes) < 2:
        raise ValueError(f"{len(codes)} frame(s) completed after the release, 2 needed")

    for index, (_, code, _) in enumerate(codes):
        print(f"frame{index}_code = {code}")
    print_counts(frame_counts(run / name.replace(".txt", "_out.txt"), vdd))
    first, settled = codes[0][1], codes[-1][1]
    delay = wake_delay(time, columns["pd"], columns["busy"], vdd)
    print(f"release_to_frame_us = {delay * 1e6:.4f}")
    print(f"error_codes = {abs(first - settled)}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print(f"wake: {error}", file=sys.stderr)
        sys.exit(1)
