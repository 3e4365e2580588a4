import os
import sys
from pathlib import Path

from coqslope.measure import extract_codes, read_wrdata, rundown_counts

LSB_CURRENT = 39.0625e-9
TCLK = 100e-9
CHANNELS = ["drdy", "ovr"] + [f"d{bit}" for bit in range(7, -1, -1)]


def frame_codes(path, vdd):
    time, columns = read_wrdata(path, CHANNELS)
    bits = [columns[f"d{bit}"] for bit in range(8)]
    return extract_codes(time, columns["drdy"], bits, columns["ovr"], vdd)


def frame_counts(path, vdd, tclk=TCLK, level=0.0):
    """Unrounded rundown count of each frame, OUT against VCM + level (see rundown_counts)."""
    time, columns = read_wrdata(path, ["outvcm", "sigs"])
    return rundown_counts(time, columns["outvcm"], columns["sigs"], vdd, tclk, level)


def print_counts(counts):
    """The count of every rundown that the run holds, numbered from 0.

    A frame cut by power-down still starts its rundown, so these numbers need not be
    those of the codes. A rundown without a count (see rundown_counts) prints nothing.
    """
    for index, count in enumerate(counts):
        if count is not None:
            print(f"rundown{index}_count = {count:.4f}")


def ideal_code(current):
    return min(max(round(current / LSB_CURRENT), 0), 255)


def environment_number(name):
    text = os.environ.get(name)
    if text is None:
        raise ValueError(f"{name} is not set")
    return float(text.lower().replace("u", "e-6").replace("n", "e-9"))


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    current = environment_number("SIGNOFF_IIN")
    vdd = environment_number("SIGNOFF_VDDD")
    name = sys.argv[1] if len(sys.argv) > 1 else "conv.txt"
    frame = int(sys.argv[2]) if len(sys.argv) > 2 else 0
    codes = frame_codes(run / name, vdd)
    counts = frame_counts(run / name.replace(".txt", "_out.txt"), vdd)
    if len(counts) != len(codes):
        raise ValueError(f"{len(counts)} rundowns against {len(codes)} completed frames, so counts and codes do not pair")
    for index, (_, code, over) in enumerate(codes):
        print(f"frame{index}_code = {code}")
    print_counts(counts)
    _, code, over = codes[frame]
    count = counts[frame]
    if count is not None:
        print(f"rundown_count = {count:.4f}")
    print(f"code = {code}")
    print(f"ovr = {int(over)}")
    print(f"error_codes = {abs(code - ideal_code(current))}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print(f"conv: {error}", file=sys.stderr)
        sys.exit(1)
