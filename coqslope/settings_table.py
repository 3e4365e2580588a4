import argparse
import math
import re
import sys
from pathlib import Path

SETTINGS = {
    "reference": "reltol 1e-4, xtrtol 1",
    "xtrtol1": "xtrtol 1",
    "xtrtol1_klu": "xtrtol 1, KLU",
    "xtrtol3": "xtrtol 3",
    "xtrtol3_klu": "xtrtol 3, KLU",
    "xtrtol7": "xtrtol 7",
    "xtrtol7_klu": "xtrtol 7, KLU",
}
REFERENCE = "reference"
COUNT_TOLERANCE = 0.1
CORNERS = ["tt", "ss_cold", "ff_hot", "ss_cold_hv", "ff_hot_lv"]

RUN_NAME = re.compile(r"(?P<corner>.+?)_iin_(?P<iin>[^_]+)")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
DATA_ROWS = re.compile(r"No\. of Data Rows : (\d+)")
FRAME = re.compile(r"(?:frame|rundown)(\d+)_(code|count)")


def read_run(folder):
    """One run's figures, time points and run time; a run without codes has failed."""
    deck, log, post = folder / "run.sp", folder / "run.log", folder / "post.log"
    figures = dict(FIGURE.findall(post.read_text())) if post.exists() else {}
    log_text = log.read_text(errors="replace") if log.exists() else ""
    rows = DATA_ROWS.findall(log_text)
    frames = {}
    for name, value in figures.items():
        match = FRAME.fullmatch(name)
        if match:
            frames.setdefault(int(match[1]), {})[match[2]] = value

    ordered = [frames[index] for index in sorted(frames)]
    return {
        "seconds": log.stat().st_mtime - deck.stat().st_mtime if log.exists() else None,
        "points": int(rows[-1]) if rows else None,
        "codes": [int(frame["code"]) for frame in ordered if "code" in frame],
        "counts": [float(frame["count"]) if "count" in frame else None for frame in ordered],
    }


def read_cpu(path):
    """CPU seconds of each run, as lines of deck path and seconds."""
    cpu = {}
    for line in Path(path).read_text().splitlines():
        deck, seconds = line.rsplit(None, 1)
        cpu[Path(deck).resolve()] = float(seconds)
    return cpu


def collect(root, cpu=None):
    """Runs under ROOT/SETTING/BENCH/spec/BENCH/RUN, keyed by bench, corner, iin and setting."""
    runs = {}
    for deck in sorted(Path(root).glob("*/*/spec/*/*/run.sp")):
        folder = deck.parent
        match = RUN_NAME.match(folder.name)
        setting, bench = folder.parts[-5], folder.parts[-2]
        if not match or setting not in SETTINGS:
            continue
        run = read_run(folder)
        run["cpu"] = (cpu or {}).get(deck.resolve())
        runs[(bench, match["corner"], match["iin"], setting)] = run
    return runs


def count_difference(run, reference):
    """Largest count difference over the frames, NaN where neither run has a count,
    and None where only one of them has."""
    if len(run["counts"]) != len(reference["counts"]):
        return None
    differences = []
    for count, ref in zip(run["counts"], reference["counts"]):
        if (count is None) != (ref is None):
            return None
        if count is not None:
            differences.append(abs(count - ref))
    return max(differences, default=math.nan)


def agrees(run, reference):
    difference = count_difference(run, reference)
    return (bool(run["codes"]) and run["codes"] == reference["codes"]
            and difference is not None and not difference > COUNT_TOLERANCE)


def number(value, digits):
    if value is None or math.isnan(value):
        return "-"
    return f"{value:.{digits}f}"


def iin_order(iin):
    return float(iin.replace("u", "e-6").replace("n", "e-9"))


def table(runs, bench):
    keys = sorted({(corner, iin) for (name, corner, iin, _) in runs if name == bench},
                  key=lambda key: (CORNERS.index(key[0]) if key[0] in CORNERS else len(CORNERS),
                                   key[0], iin_order(key[1])))
    lines = [f"### {bench}", "",
             "| corner | iin | setting | CPU (s) | wall (s) | time points | codes | counts | max diff | as reference |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for corner, iin in keys:
        reference = runs.get((bench, corner, iin, REFERENCE))
        for setting in SETTINGS:
            run = runs.get((bench, corner, iin, setting))
            if run is None:
                continue
            codes = " ".join(str(code) for code in run["codes"]) or "failed"
            counts = " ".join(number(count, 3) for count in run["counts"]) or "-"
            if reference is None or not reference["codes"]:
                difference, verdict = "-", "no reference"
            elif setting == REFERENCE:
                difference, verdict = "-", "-"
            else:
                value = count_difference(run, reference)
                difference = number(value, 3)
                verdict = "yes" if agrees(run, reference) else "no"
                if verdict == "yes" and math.isnan(value):
                    verdict = "codes only"
            lines.append(f"| {corner} | {iin} | {SETTINGS[setting]} | {number(run['cpu'], 0)} "
                         f"| {number(run['seconds'], 0)} "
                         f"| {run['points'] or '-'} | {codes} | {counts} | {difference} | {verdict} |")
    return lines


def ratio(runs, setting, key):
    """Sum of a figure over the runs that have it under both, against the reference."""
    total, reference_total = 0.0, 0.0
    for (bench, corner, iin, name), run in runs.items():
        reference = runs.get((bench, corner, iin, REFERENCE))
        if name == setting and reference and run[key] and reference[key]:
            total += run[key]
            reference_total += reference[key]
    return f"{total / reference_total:.2f}" if reference_total else "-"


def summary(runs):
    lines = ["### Summary", "",
             "| setting | runs | as reference | missed | largest diff | time points | CPU |",
             "|---|---|---|---|---|---|---|"]
    for setting in SETTINGS:
        if setting == REFERENCE:
            continue
        compared, missed, largest = 0, [], 0.0
        for (bench, corner, iin, name), run in sorted(runs.items()):
            reference = runs.get((bench, corner, iin, REFERENCE))
            if name != setting or reference is None or not reference["codes"]:
                continue
            compared += 1
            difference = count_difference(run, reference)
            if difference is not None and not math.isnan(difference):
                largest = max(largest, difference)
            if not agrees(run, reference):
                missed.append(f"{bench} {corner} {iin}")
        if compared:
            lines.append(f"| {SETTINGS[setting]} | {compared} | {compared - len(missed)} "
                         f"| {', '.join(missed) or 'none'} | {largest:.3f} "
                         f"| {ratio(runs, setting, 'points')} | {ratio(runs, setting, 'cpu')} |")
    lines += ["", "Time points and CPU are sums over the runs compared, against the reference's."]
    return lines


def main():
    parser = argparse.ArgumentParser(description="Codes, counts and run times of the transient settings")
    parser.add_argument("root", nargs="?", default="build/signoff/settings")
    parser.add_argument("--cpu", help="file of run deck paths and the CPU seconds of each")
    args = parser.parse_args()
    root = args.root
    runs = collect(root, read_cpu(args.cpu) if args.cpu else None)
    if not runs:
        print(f"settings_table: no runs under {root}", file=sys.stderr)
        return 1
    lines = []
    for bench in sorted({key[0] for key in runs}):
        lines += table(runs, bench) + [""]
    print("\n".join(lines + summary(runs)))
    missing = [key for key, run in runs.items() if not run["codes"]]
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
