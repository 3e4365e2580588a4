import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from coqslope import model
from coqslope.conv_post import frame_codes, frame_counts
from coqslope.measure import read_wrdata

BOLTZMANN = 1.380649e-23
MIDSCALE_CURRENT = 5e-6
CONVERSION_CURRENTS = {"5u": 5e-6, "9u": 9e-6}
BLOCK_DECKS_AT_ONCE = 2
SUM_HOLD = 5e-3  # V, SUM against VCM in path_integ, a few op-amp offsets
TRANSFER_POINTS = 4096
PATH_SPAN = 10e-6


class BenchError(Exception):
    pass


# DECKS
# name, source, figures that the run must print, parameters
DECKS = [
    ("path_integ", "bench/model/path_integ.spice", [], {}),
    ("path_sweep", "bench/model/path_sweep.spice", [], {}),
    ("rundown_ratio", "bench/rundown_ratio.spice", ["ird_ua"], {}),
    ("opamp_offset", "bench/opamp_offset.spice", ["vos_reset_mv", "vos_mv"], {}),
    ("comp_threshold", "bench/comp_threshold.spice", ["vth_mv"], {}),
    ("cf", "bench/model/cf.spice", ["cf_pf"], {}),
    ("inject", "bench/model/inject.spice", ["vclosed_mv", "step_start_mv", "step_rundown_mv", "count_mv"], {}),
    ("res_noise", "bench/model/res_noise.spice", ["res_ohm", "res_noise_nv"], {}),
    ("noise_path", "bench/model/noise_path.spice", [], {}),
    ("noise_rundown", "bench/model/noise_rundown.spice", [], {}),
    ("comp_noise", "bench/model/comp_noise.spice", ["comp_gain", "comp_delay_ns"], {}),
]
CONVERSION = ("conv", "bench/conv.spice", ["sum_step_mv", "out_step_mv"])
SPECTRA = {"noise_path": ["onoise"], "noise_path_fs": ["onoise"], "noise_rundown": ["onoise"], "comp_noise": ["onoise"]}

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)


def expand(lines, root, seen=()):
    out = []
    for line in lines:
        match = INCLUDE.match(line)
        if match and (root / match.group(1)).is_file():
            path = root / match.group(1)
            if path in seen:
                raise BenchError(f"{path} includes itself")
            out += expand(path.read_text().splitlines(), root, seen + (path,))
        else:
            out.append(line)
    return out


def build_deck(source, header, netlist, parameters, root):
    """Deck text with the corner's header and netlist after the title line.

    Project files that the deck includes are copied in, so nothing outside the run
    folder but the kit is read, and $ROOT is replaced as signoff would.
    """
    path = root / source
    if not path.is_file():
        raise BenchError(f"{source}: no such deck")
    lines = path.read_text().splitlines()
    if not lines:
        raise BenchError(f"{source}: empty deck")
    deck = [lines[0], f".include {header}", f".include {netlist}"]
    deck += [f".param {name}={value}" for name, value in parameters.items()]
    deck += expand(lines[1:], root)
    return "\n".join(deck).replace("$ROOT", str(root)) + "\n"


def parse_figures(text, required, name):
    """Last value printed under each required name, as a float."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    figures = {}
    for key in required:
        if key not in found:
            raise BenchError(f"{name}: {key} was not printed")
        fields = found[key].split()
        try:
            value = float(fields[0]) if fields else math.nan
        except ValueError:
            raise BenchError(f"{name}: {key} reads '{found[key]}', not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{name}: {key} is not finite")
        figures[key] = value
    return figures


def start_deck(folder, name, source, parameters, header, netlist, root):
    """ngspice on one deck in `folder`, started and left running."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(build_deck(source, header, netlist, parameters, root))
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    return process, log


def finish_deck(process, log, name, required):
    returncode = process.wait()
    text = log.read_text()
    if returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {returncode}, see {log}")
    errors = [line.strip() for line in text.splitlines() if ERROR.match(line)]
    if errors:
        raise BenchError(f"{name}: {errors[0]} (see {log})")
    return parse_figures(text, required, name)


def run_deck(folder, name, source, required, parameters, header, netlist, root):
    process, log = start_deck(folder, name, source, parameters, header, netlist, root)
    return finish_deck(process, log, name, required)


# PARAMETERS


def path_bend(iin, isum, name="path_integ"):
    """SUM current off the line through the sweep's own points at 0 and 10 uA."""
    if iin[0] > 0 or iin[-1] < PATH_SPAN:
        raise BenchError(f"{name} does not cover 0 to 10 uA")
    zero = np.interp(0.0, iin, isum)
    full = np.interp(PATH_SPAN, iin, isum)
    gain = (full - zero) / PATH_SPAN
    return zero, gain, isum - zero - gain * iin


def parameters_from(figures, sweep, sum_level):
    """Model parameters from the block benches' figures.

    The path's gain, offset and bend come from `sweep`, taken with SUM at the integrator's
    virtual ground, and the integrator must hold SUM within SUM_HOLD of VCM throughout.
    """
    iin, isum = sweep
    worst = float(np.max(np.abs(sum_level)))
    if worst > SUM_HOLD:
        raise BenchError(f"path_integ: the integrator holds SUM {worst * 1e3:.2f} mV off VCM")
    offset, gain, bend = path_bend(iin, isum)

    cf = figures["cf"]["cf_pf"] * 1e-12
    inject = figures["inject"]
    steps = (inject["step_start_mv"] + inject["step_rundown_mv"]) * 1e-3
    return model.Parameters(
        gain=gain,
        offset=offset,  # + into SUM
        rundown=figures["rundown_ratio"]["ird_ua"] * 1e-6,  # + out of SUM
        cf=cf,
        vreset=figures["opamp_offset"]["vos_reset_mv"] * 1e-3,  # + OUT above VCM
        vth=figures["comp_threshold"]["vth_mv"] * 1e-3,  # + trip above VCM
        injection=-cf * steps,  # a step up of OUT is charge taken out of SUM
        delay=figures["comp_noise"]["comp_delay_ns"] * 1e-9,  # phase lag, + late
        bend_iin=iin,
        bend=bend,
    )


# NOISE


def noise_estimate(params, spectra, comp_gain, full_scale=False):
    """Noise in LSB rms at mid-scale (5 uA, a rundown of 128 counts) or at full scale
    (10 uA, a rundown of 256 counts)."""
    charge_count = params.rundown * params.tclk
    window = model.INTEGRATE_CYCLES * params.tclk
    rundown_window = (model.DECISIONS if full_scale else model.INTEGRATE_CYCLES) * params.tclk
    freq, density = spectra["noise_path_fs" if full_scale else "noise_path"]
    frontend = math.sqrt(model.window_charge_variance(freq, density, window)) / charge_count
    freq, density = spectra["noise_rundown"]
    rundown = math.sqrt(model.window_charge_variance(freq, density, rundown_window)) / charge_count
    freq, density = spectra["comp_noise"]
    comparator = math.sqrt(model.sampled_voltage_variance(freq, density, comp_gain)) / params.count_voltage
    total = math.sqrt(frontend**2 + rundown**2 + comparator**2)
    return {"frontend": frontend, "rundown": rundown, "comparator": comparator, "total": total}


# OUTPUT


def write_csv(path, header, rows):
    lines = [header] + [",".join(row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def parameter_rows(params):
    rows = []
    for name, unit, scale, bench, _ in model.PARAMETER_TABLE:
        rows.append((name, f"{getattr(params, name) * scale:.6g}", unit, bench))
    return rows


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this through signoff")
    return value


def main():
    root = Path.cwd()
    run = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vddd = float(environment("SIGNOFF_VDDD"))
    temperature = float(environment("SIGNOFF_TEMP"))

    # TRANSISTOR CONVERSIONS, STARTED
    # Each conversion runs in a folder of its own beside the block benches, because the
    # frames set the bench's length.
    # A bench that stops early kills every ngspice it started, so none is left running.
    name, source, required = CONVERSION
    conversions = {}
    running = []
    try:
        for label in CONVERSION_CURRENTS:
            conversions[label] = start_deck(run / f"conv_{label}", name, source, {"iin": label}, header, netlist, root)
        return model_run(run, header, netlist, root, vddd, temperature, conversions, running)
    finally:
        for process, _ in list(conversions.values()) + [(entry[2], entry[3]) for entry in running]:
            if process.poll() is None:
                process.kill()
                process.wait()


def model_run(run, header, netlist, root, vddd, temperature, conversions, running):
    # BLOCK BENCHES
    # Two at a time, beside the conversions.
    figures = {}
    waiting = list(DECKS)
    while waiting or running:
        while waiting and len(running) < BLOCK_DECKS_AT_ONCE:
            name, source, required, parameters = waiting.pop(0)
            running.append((name, required) + start_deck(run, name, source, parameters, header, netlist, root))
        name, required, process, log = running[0]
        figures[name] = finish_deck(process, log, name, required)
        running.pop(0)
    try:
        iin, integ = read_wrdata(run / "path_integ.txt", ["isum", "vsum"])
        held_iin, held = read_wrdata(run / "path_sweep.txt", ["isum"])
        if not np.array_equal(held_iin, iin):
            raise ValueError("path_sweep and path_integ sweep different inputs")
        spectra = {}
        for name, vectors in SPECTRA.items():
            freq, columns = read_wrdata(run / f"{name}.txt", vectors)
            spectra[name] = (freq, columns["onoise"])
        params = parameters_from(figures, (iin, integ["isum"]), integ["vsum"])
    except ValueError as error:
        raise BenchError(str(error)) from None
    held_offset, held_gain, held_bend = path_bend(iin, held["isum"], "path_sweep")
    sum_level = integ["vsum"]

    # RESISTOR NOISE CHECK
    resistor = figures["res_noise"]
    thermal = math.sqrt(4 * BOLTZMANN * (temperature + 273.15) * resistor["res_ohm"])
    res_noise_ratio = resistor["res_noise_nv"] * 1e-9 / thermal
    if not 0.9 < res_noise_ratio < 1.1:
        raise BenchError(f"res_high_po gives {res_noise_ratio:.3f} of its thermal noise in .noise")

    # LINEARITY
    iin, code, _ = model.sweep(params)
    result = model.linearity(iin, code)

    # NOISE
    noise = noise_estimate(params, spectra, figures["comp_noise"]["comp_gain"])
    noise_fs = noise_estimate(params, spectra, figures["comp_noise"]["comp_gain"], full_scale=True)

    # FILES FOR THE DATASHEET
    transfer_iin = np.linspace(model.SWEEP_START, model.SWEEP_STOP, TRANSFER_POINTS)
    transfer_code, transfer_over = model.convert(params, transfer_iin)
    write_csv(
        run / "model_transfer.csv",
        "iin_ua,code,ovr",
        [(f"{i * 1e6:.6f}", str(c), str(int(o))) for i, c, o in zip(transfer_iin, transfer_code, transfer_over)],
    )
    write_csv(
        run / "model_linearity.csv",
        "code,transition_ua,inl_lsb,dnl_lsb",
        [
            (str(c), f"{t * 1e6:.6f}", f"{i:.5f}", "" if np.isnan(d) else f"{d:.5f}")
            for c, t, i, d in zip(result["codes"], result["transitions"], result["inl"], result["dnl"])
        ],
    )
    write_csv(run / "model_params.csv", "name,value,unit,bench", parameter_rows(params))

    # PARAMETERS AND FIGURES
    for name, unit, scale, _, _ in model.PARAMETER_TABLE:
        print(f"param_{name}_{unit.replace('/', '_per_').lower()} = {getattr(params, name) * scale:.6g}")
    print(f"bend_worst_na = {np.max(np.abs(params.bend)) * 1e9:.4f}")
    print(f"offset_held_diff_na = {(params.offset - held_offset) * 1e9:.4f}")
    print(f"gain_held_diff = {params.gain - held_gain:.3e}")
    print(f"bend_held_diff_na = {np.max(np.abs(params.bend - held_bend)) * 1e9:.4f}")
    print(f"sum_level_min_mv = {np.min(sum_level) * 1e3:.4f}")
    print(f"sum_level_max_mv = {np.max(sum_level) * 1e3:.4f}")
    print(f"count_mv = {params.count_voltage * 1e3:.5f}")
    print(f"count_mv_inject = {figures['inject']['count_mv']:.5f}")
    print(f"vclosed_mv = {figures['inject']['vclosed_mv']:.4f}")
    print(f"step_start_mv = {figures['inject']['step_start_mv']:.4f}")
    print(f"step_rundown_mv = {figures['inject']['step_rundown_mv']:.4f}")
    print(f"vos_mv = {figures['opamp_offset']['vos_mv']:.4f}")
    print(f"comp_gain = {figures['comp_noise']['comp_gain']:.4f}")
    print(f"res_noise_ratio = {res_noise_ratio:.4f}")
    print(f"count_5u_exact = {float(model.count_exact(params, MIDSCALE_CURRENT)):.4f}")
    print(f"first_code = {int(code.min())}")
    print(f"last_code = {int(code.max())}")
    print(f"inl_lsb = {result['inl_worst']:.4f}")
    print(f"dnl_lsb = {result['dnl_worst']:.4f}")
    print(f"missing_codes = {result['missing']}")
    print(f"noise_frontend_lsb = {noise['frontend']:.4f}")
    print(f"noise_rundown_lsb = {noise['rundown']:.4f}")
    print(f"noise_comp_lsb = {noise['comparator']:.4f}")
    print(f"noise_lsb = {noise['total']:.4f}")
    print(f"noise_frontend_fs_lsb = {noise_fs['frontend']:.4f}")
    print(f"noise_rundown_fs_lsb = {noise_fs['rundown']:.4f}")
    print(f"noise_fs_lsb = {noise_fs['total']:.4f}")
    sys.stdout.flush()

    # TRANSISTOR CONVERSIONS, FINISHED
    # The transistors' count is where OUT crosses the trip level. The model's own count also
    # holds its decision lag, and count_diff_level leaves the lag out.
    name, _, required = CONVERSION
    rows = []
    for label, current in CONVERSION_CURRENTS.items():
        process, log = conversions[label]
        swing = finish_deck(process, log, f"{name} at {label}", required)
        try:
            codes = frame_codes(log.parent / "conv.txt", vddd)
            counts = frame_counts(log.parent / "conv_out.txt", vddd, params.tclk, params.vth)
        except ValueError as error:
            raise BenchError(f"conv at {label}: {error}") from None
        _, transistor_code, transistor_over = codes[0]
        if counts[0] is None:
            raise BenchError(f"conv at {label}: OUT never crossed the trip level in the rundown")
        model_code, model_over = model.convert(params, current)
        model_count = float(model.count_exact(params, current))
        level_count = model_count - params.delay / params.tclk
        suffix = "" if current == MIDSCALE_CURRENT else f"_{label}"
        print(f"transistor_code{suffix} = {transistor_code}")
        print(f"transistor_ovr{suffix} = {int(transistor_over)}")
        print(f"model_code{suffix} = {int(model_code)}")
        print(f"model_ovr{suffix} = {int(model_over)}")
        print(f"transistor_count{suffix} = {counts[0]:.4f}")
        print(f"model_count{suffix} = {model_count:.4f}")
        print(f"count_diff{suffix} = {model_count - counts[0]:.4f}")
        print(f"count_diff_level{suffix} = {level_count - counts[0]:.4f}")
        print(f"sum_step_mv{suffix} = {swing['sum_step_mv']:.4f}")
        print(f"out_step_mv{suffix} = {swing['out_step_mv']:.2f}")
        if current == MIDSCALE_CURRENT:
            print(f"midscale_diff_codes = {abs(int(model_code) - transistor_code)}")
        rows.append((f"{current * 1e6:g}", str(transistor_code), str(int(model_code)), f"{counts[0]:.4f}", f"{model_count:.4f}"))
    write_csv(run / "model_conversion.csv", "iin_ua,transistor_code,model_code,transistor_count,model_count", rows)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
