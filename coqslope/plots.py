# The PNGs that this script writes (doc/rin.png, doc/wake.png, doc/code_error.png and
# doc/linearity.png) are generated from the run folders of one signoff output folder.
# Regenerate them with `make plots` rather than editing them.
import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from coqslope.conv_post import CHANNELS, LSB_CURRENT
from coqslope.measure import extract_codes, read_wrdata, wake_delay

CORNERS = ["tt", "ss_cold", "ff_hot", "ss_cold_hv", "ff_hot_lv"]
COLORS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red",
          "ss_cold_hv": "tab:cyan", "ff_hot_lv": "tab:orange"}

RIN_CURRENTS = [0.0, 10e-6]
RIN_LIMIT_OHM = 100.0
WAKE_CURRENT = 9e-6
WAKE_LIMIT_CODES = 2
CONV_CURRENTS = [2.5e-6, 5e-6, 9e-6]
LINEARITY_LIMIT_LSB = 0.5

FIGURES = ["rin", "wake", "model"]
SIZE_IN = (6, 4)
DPI = 100

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class PlotError(Exception):
    pass


# RUN FOLDERS


def spice_number(text):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?", text.lower())
    if not match:
        raise PlotError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def find_run(spec, bench, corner, current=None):
    """The one run folder of a bench at a corner and input current, at the default hold level."""
    folder = spec / bench
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such folder")
    if current is None:
        run = folder / corner
        if not run.is_dir():
            raise PlotError(f"{run}: no such folder")
        return run

    # Names such as ss_cold_iin_0 and ss_cold_iin_0.0 are the same run. Variants with
    # vhold or sample suffixes never match the number pattern.
    pattern = re.compile(re.escape(corner) + r"_iin_([0-9.]+(?:meg|[fpnumkgt])?)")
    found = []
    for path in sorted(folder.iterdir()):
        match = pattern.fullmatch(path.name)
        if path.is_dir() and match and math.isclose(spice_number(match.group(1)), current,
                                                    rel_tol=1e-9, abs_tol=1e-15):
            found.append(path)
    if not found:
        raise PlotError(f"{folder}: no run at {corner} with iin = {current:g} A")
    if len(found) > 1:
        names = ", ".join(path.name for path in found)
        raise PlotError(f"{folder}: more than one run at {corner} with iin = {current:g} A ({names})")
    return found[0]


def required_file(path):
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    return path


def netlist_note(runs):
    """Which blocks were extracted, from the cell headers of each run's cells.spice."""
    notes = set()
    for run in runs:
        text = required_file(run / "cells.spice").read_text()
        extracted = list(dict.fromkeys(re.findall(r"^\* (\S+), extracted by Magic", text, re.MULTILINE)))
        if extracted:
            notes.add(f"Transistors, {' and '.join(extracted)} extracted, other blocks schematic")
        else:
            notes.add("Transistors, schematic")
    if len(notes) != 1:
        raise PlotError(f"the runs mix netlists: {'; '.join(sorted(notes))}")
    return notes.pop()


def supply(run):
    text = required_file(run / "run.sp").read_text()
    match = re.search(r"^\.param vddd=(\S+)", text, re.MULTILINE)
    if not match:
        raise PlotError(f"{run / 'run.sp'}: no .param vddd line")
    return spice_number(match.group(1))


def printed(path, name):
    """The number that a run printed as `name = number`."""
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", required_file(path).read_text(), re.MULTILINE)
    if len(values) != 1:
        raise PlotError(f"{path}: {len(values)} lines '{name} = N', 1 expected")
    try:
        return float(values[0])
    except ValueError:
        raise PlotError(f"{path}: '{name} = {values[0]}' is not a number") from None


def columns(path, count):
    rows = [line.split() for line in required_file(path).read_text().splitlines() if line.strip()]
    if not rows:
        raise PlotError(f"{path}: no data")
    for index, fields in enumerate(rows):
        if len(fields) != count:
            raise PlotError(f"{path}: line {index + 1} has {len(fields)} columns, {count} expected")
    try:
        table = np.array([[float(field) for field in fields] for fields in rows])
    except ValueError:
        raise PlotError(f"{path}: a line is not numeric") from None
    if not np.all(np.isfinite(table)):
        raise PlotError(f"{path}: non-finite values")
    return table


# MODEL FILES


def read_csv(path, header, integer=(), text=(), last_may_be_empty=()):
    """Columns of a CSV file with exactly the given header line, as arrays or lists of text."""
    with open(required_file(path), newline="") as handle:
        rows = [row for row in csv.reader(handle) if row]
    if not rows:
        raise PlotError(f"{path}: empty")
    if [name.strip() for name in rows[0]] != header:
        raise PlotError(f"{path}: header is {','.join(rows[0])}, expected {','.join(header)}")
    rows = rows[1:]
    if not rows:
        raise PlotError(f"{path}: no data rows")

    table = {name: [] for name in header}
    for index, row in enumerate(rows):
        line = index + 2
        if len(row) != len(header):
            raise PlotError(f"{path}: line {line} has {len(row)} fields, {len(header)} expected")
        for name, field in zip(header, row):
            field = field.strip()
            if name in text:
                table[name].append(field)
            elif field == "" and name in last_may_be_empty and index == len(rows) - 1:
                table[name].append(math.nan)
            else:
                try:
                    value = float(field)
                except ValueError:
                    raise PlotError(f"{path}: line {line}, {name} = '{field}' is not a number") from None
                if not math.isfinite(value):
                    raise PlotError(f"{path}: line {line}, {name} = '{field}' is not finite")
                if name in integer and value != round(value):
                    raise PlotError(f"{path}: line {line}, {name} = '{field}' is not an integer")
                table[name].append(value)
    return {name: values if name in text else np.array(values) for name, values in table.items()}


def read_model(folder):
    transfer = read_csv(folder / "model_transfer.csv", ["iin_ua", "code", "ovr"], integer=("code", "ovr"))
    if not np.all(np.diff(transfer["iin_ua"]) > 0):
        raise PlotError(f"{folder / 'model_transfer.csv'}: iin_ua must increase")
    if not set(transfer["ovr"]) <= {0.0, 1.0}:
        raise PlotError(f"{folder / 'model_transfer.csv'}: ovr must be 0 or 1")

    linearity = read_csv(folder / "model_linearity.csv", ["code", "transition_ua", "inl_lsb", "dnl_lsb"],
                         integer=("code",), last_may_be_empty=("dnl_lsb",))
    if not np.all(np.diff(linearity["code"]) > 0):
        raise PlotError(f"{folder / 'model_linearity.csv'}: code must increase")

    params = read_csv(folder / "model_params.csv", ["name", "value", "unit", "bench"], text=("name", "unit", "bench"))
    conversion = read_csv(folder / "model_conversion.csv",
                          ["iin_ua", "transistor_code", "model_code", "transistor_count", "model_count"],
                          integer=("transistor_code", "model_code"))
    return {"transfer": transfer, "linearity": linearity, "params": params, "conversion": conversion}


# DATA OF EACH FIGURE


def rin_data(spec):
    curves, runs = {}, []
    for corner in CORNERS:
        for current in RIN_CURRENTS:
            run = find_run(spec, "fe_rin", corner, current)
            table = columns(run / "fe_rin.txt", 2)
            frequency, impedance = table[:, 0], table[:, 1]
            if not np.all(np.diff(frequency) > 0):
                raise PlotError(f"{run / 'fe_rin.txt'}: frequency must increase")
            if frequency[0] > 1.0 * (1 + 1e-6) or frequency[-1] < 10e3 * (1 - 1e-6):
                raise PlotError(f"{run / 'fe_rin.txt'}: covers {frequency[0]:g} to {frequency[-1]:g} Hz, "
                                "not 1 Hz to 10 kHz")

            # The curve must be the one behind the printed figure.
            worst = printed(run / "run.log", "rin_ohm")
            if not math.isclose(impedance.max(), worst, rel_tol=1e-4):
                raise PlotError(f"{run}: curve peaks at {impedance.max():.4f} ohm, "
                                f"the run printed rin_ohm = {worst}")
            curves[corner, current] = (frequency, impedance)
            runs.append(run)
    return {"curves": curves, "netlist": netlist_note(runs)}


def wake_data(spec):
    frames, runs, timing = {}, [], None
    for corner in CORNERS:
        run = find_run(spec, "wake", corner, WAKE_CURRENT)
        vdd = supply(run)
        try:
            time, wave = read_wrdata(run / "wake.txt", CHANNELS + ["pd", "busy"])
            bits = [wave[f"d{bit}"] for bit in range(8)]
            codes = extract_codes(time, wave["drdy"], bits, wave["ovr"], vdd)
            delay = wake_delay(time, wave["pd"], wave["busy"], vdd)
        except ValueError as error:
            raise PlotError(f"wake at {corner}: {error}") from None
        if len(codes) < 2:
            raise PlotError(f"{run}: {len(codes)} frame(s) after the release, 2 needed")

        release = time[np.flatnonzero(wave["pd"] < vdd / 2)[0]]
        settled = codes[-1][1]
        frames[corner] = [(rise - release, code - settled) for rise, code, _ in codes]
        if corner == "tt":
            timing = {"time": time - release, "vdd": vdd, "delay": delay,
                      "traces": [("PD", wave["pd"]), ("BUSY", wave["busy"]), ("DRDY", wave["drdy"])]}
        runs.append(run)
    return {"frames": frames, "timing": timing, "netlist": netlist_note(runs)}


def model_data(spec):
    models, conversions, runs = {}, {}, []
    for corner in CORNERS:
        models[corner] = read_model(find_run(spec, "model", corner))
        conversions[corner] = []
        for current in CONV_CURRENTS:
            run = find_run(spec, "conv", corner, current)
            conversions[corner].append((current, int(printed(run / "post.log", "code"))))
            runs.append(run)
    return {"models": models, "conversions": conversions, "netlist": netlist_note(runs)}


# FIGURES


def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE_IN, dpi=DPI, sharex=True, squeeze=False)
    return figure, axes[:, 0]


def save(figure, path, footnote, source):
    lines = footnote.count("\n") + 1
    figure.text(0.01, 0.01, footnote, fontsize=6.5, color="dimgray", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.01 + 0.03 * lines, 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Description": f"Generated by coqslope.plots from {source}"})
    plt.close(figure)


def draw_rin(data, path, run_name, source):
    figure, (axis,) = new_figure()
    for (corner, current), (frequency, impedance) in data["curves"].items():
        style = "-" if current == 0 else "--"
        label = f"{corner}, {current * 1e6:g} uA"
        axis.semilogx(frequency, impedance, style, color=COLORS[corner], linewidth=1.2, label=label)
    axis.axhline(RIN_LIMIT_OHM, color="gray", linestyle=":", linewidth=1.2)
    axis.text(1.2, RIN_LIMIT_OHM + 1, "limit 100 ohm", fontsize=7, va="bottom", color="gray")
    axis.set_xlim(1, 10e3)
    axis.set_ylim(0, RIN_LIMIT_OHM * 1.1)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("|Zin| (ohm)")
    axis.set_title("Input resistance, IIN to the hold node", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6, ncol=2, loc="upper left", bbox_to_anchor=(0.0, 0.88))
    save(figure, path, f"{run_name}, fe_rin bench. {data['netlist']}.", source)


def draw_wake(data, path, run_name, source):
    figure, (traces, errors) = new_figure(rows=2)
    timing = data["timing"]
    time_us = timing["time"] * 1e6
    for offset, (name, wave) in enumerate(reversed(timing["traces"])):
        traces.plot(time_us, offset * 1.5 + wave / timing["vdd"], color="black", linewidth=0.8)
        traces.text(time_us[-1] + 0.5, offset * 1.5 + 0.5, name, fontsize=7, va="center")
    traces.set_yticks([])
    traces.set_title(f"Wake-up at {WAKE_CURRENT * 1e6:g} uA, PD released at 0 us "
                     f"(frame 0 starts {timing['delay'] * 1e6:.2f} us later)", fontsize=9)
    traces.text(0.01, 0.95, "tt", transform=traces.transAxes, fontsize=7, va="top")

    # Every corner has its DRDY edges at the same clock cycles, so the markers are spread
    # by 1 us a corner to keep them apart.
    for index, (corner, frames) in enumerate(data["frames"].items()):
        times = [rise * 1e6 + index - 2 for rise, _ in frames]
        offsets = [error for _, error in frames]
        errors.plot(times, offsets, "o", color=COLORS[corner], markersize=4, label=corner)
    for level in (-WAKE_LIMIT_CODES, WAKE_LIMIT_CODES):
        errors.axhline(level, color="gray", linestyle=":", linewidth=1.0)
    errors.text(1, WAKE_LIMIT_CODES + 0.1, "limit 2 codes", fontsize=7, va="bottom", color="gray")
    errors.set_ylim(-WAKE_LIMIT_CODES - 1, WAKE_LIMIT_CODES + 1)
    errors.set_xlabel("Time after PD release (us)")
    errors.set_ylabel("Code - settled code")
    errors.grid(True, linewidth=0.3)
    errors.legend(fontsize=6, ncol=5, loc="lower center")
    save(figure, path, f"{run_name}, wake bench. {data['netlist']}.", source)


def draw_code_error(data, path, run_name, source):
    figure, (axis,) = new_figure()
    for corner, model in data["models"].items():
        # transition_ua of a code is the input at which that code begins, so each code's
        # centre lies halfway to the next transition and the line carries no quantization.
        # A missing code has no centre, so only neighbouring codes are paired.
        linearity = model["linearity"]
        codes, transitions = linearity["code"], linearity["transition_ua"]
        pairs = np.flatnonzero(np.diff(codes) == 1)
        centres = (transitions[pairs] + transitions[pairs + 1]) / 2
        error = codes[pairs] - centres * 1e-6 / LSB_CURRENT
        axis.plot(centres, error, color=COLORS[corner], linewidth=1.0, label=corner)

        compared = model["conversion"]
        axis.plot(compared["iin_ua"], compared["transistor_code"] - compared["iin_ua"] * 1e-6 / LSB_CURRENT, "s",
                  markerfacecolor="none", color=COLORS[corner], markersize=6)

        currents = np.array([current for current, _ in data["conversions"][corner]])
        converted = np.array([code for _, code in data["conversions"][corner]])
        axis.plot(currents * 1e6, converted - currents / LSB_CURRENT, "o", color=COLORS[corner], markersize=4)

    axis.plot([], [], "ko", markersize=4, label="conv, transistors")
    axis.plot([], [], "ks", markerfacecolor="none", markersize=6, label="model bench frame")
    axis.set_xlim(0, 10)
    axis.set_xlabel("Input current (uA)")
    axis.set_ylabel("Code - Iin / 39.0625 nA (LSB)")
    axis.set_title("Code error against input, model and transistor conversions", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6, ncol=2)
    save(figure, path, f"{run_name}, model and conv benches. Lines: model, at the centre of each code.\n"
         f"Markers: {data['netlist']}, with up to 0.5 LSB of quantization.", source)


def draw_linearity(data, path, run_name, source):
    figure, (inl, dnl) = new_figure(rows=2)
    for corner, model in data["models"].items():
        linearity = model["linearity"]
        inl.plot(linearity["code"], linearity["inl_lsb"], color=COLORS[corner], linewidth=0.8, label=corner)
        dnl.plot(linearity["code"], linearity["dnl_lsb"], color=COLORS[corner], linewidth=0.8)
    for axis, name in ((inl, "INL (LSB)"), (dnl, "DNL (LSB)")):
        for level in (-LINEARITY_LIMIT_LSB, LINEARITY_LIMIT_LSB):
            axis.axhline(level, color="gray", linestyle=":", linewidth=1.0)
        axis.set_ylim(-0.75, 0.75)
        axis.set_ylabel(name)
        axis.grid(True, linewidth=0.3)
    inl.set_title("INL and DNL, endpoint fit, model", fontsize=10)
    inl.legend(fontsize=6, ncol=5, loc="lower center")
    dnl.set_xlabel("Code")
    dnl.set_xlim(0, 256)
    save(figure, path, f"{run_name}, model bench. Limits 0.5 LSB.", source)


# MAIN


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m coqslope.plots",
                                     description="Write the datasheet figures from a signoff output folder.")
    parser.add_argument("signoff_dir", type=Path, help="a configuration's output folder, such as build/signoff/coqslope")
    parser.add_argument("--commit", help="commit that the folder was made from")
    parser.add_argument("--run", help="name of the run in the footnote (default: the folder)")
    parser.add_argument("--figures", default=",".join(FIGURES), help="comma-separated subset of rin, wake, model")
    parser.add_argument("--out", type=Path, default=Path("doc"), help="folder for the PNGs")
    options = parser.parse_args(argv)

    chosen = [name.strip() for name in options.figures.split(",") if name.strip()]
    unknown = sorted(set(chosen) - set(FIGURES))
    if unknown or not chosen:
        parser.error(f"--figures takes names from {', '.join(FIGURES)}")
    spec = options.signoff_dir / "spec"
    if not spec.is_dir():
        raise PlotError(f"{spec}: no such folder")
    if not options.out.is_dir():
        raise PlotError(f"{options.out}: no such folder")

    run_name = options.run or str(options.signoff_dir)
    run_name += f" of commit {options.commit}" if options.commit else ", commit unknown"
    source = f"{options.signoff_dir}" + (f" (commit {options.commit})" if options.commit else "")

    # Every input is read before the first figure is drawn, so a bad file leaves no new PNG.
    readers = {"rin": rin_data, "wake": wake_data, "model": model_data}
    data = {name: readers[name](spec) for name in chosen}

    drawings = {"rin": [(draw_rin, "rin.png")], "wake": [(draw_wake, "wake.png")],
                "model": [(draw_code_error, "code_error.png"), (draw_linearity, "linearity.png")]}
    for name in chosen:
        for draw, file_name in drawings[name]:
            path = options.out / file_name
            draw(data[name], path, run_name, source)
            print(f"wrote {path}")


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
