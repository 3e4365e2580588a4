import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from coqslope import model
from coqslope.conv_post import frame_codes
from coqslope.measure import read_wrdata

BOLTZMANN = 1.380649e-23
MIDSCALE_CURRENT = 5e-6
TRANSFER_POINTS = 4096
PATH_SPAN = 10e-6


class BenchError(Exception):
    pass


# DECKS
# name, source, figures that the run must print, parameters
DECKS = [
    ("path_dc", "bench/path_dc.spice", ["gain", "offset_na", "isum_5u_ua"], {}),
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
CONVERSION = ("conv", "bench/conv.spice", [], {"iin": "5u"})
SPECTRA = {"noise_path": ["onoise"], "noise_rundown": ["onoise"], "comp_noise": ["onoise"]}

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


def run_deck(run, name, source, required, parameters, header, netlist, root):
    deck = run / f"{name}.sp"
    log = run / f"{name}.log"
    deck.write_text(build_deck(source, header, netlist, parameters, root))
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    errors = [line.strip() for line in text.splitlines() if ERROR.match(line)]
    if errors:
        raise BenchError(f"{name}: {errors[0]} (see {log})")
    return parse_figures(text, required, name)


# PARAMETERS


def path_bend(iin, isum):
    """SUM current off the line through the sweep's own points at 0 and 10 uA."""
    if iin[0] > 0 or iin[-1] < PATH_SPAN:
        raise BenchError("path_sweep does not cover 0 to 10 uA")
    zero = np.interp(0.0, iin, isum)
    full = np.interp(PATH_SPAN, iin, isum)
    gain = (full - zero) / PATH_SPAN
    return zero, gain, isum - zero - gain * iin


def parameters_from(figures, sweep):
    path = figures["path_dc"]
    offset = path["offset_na"] * 1e-9
    gain = path["gain"]
    iin, isum = sweep
    zero, sweep_gain, bend = path_bend(iin, isum)
    if abs(zero - offset) > 0.2e-9 or abs(sweep_gain - gain) > 2e-5:
        raise BenchError(
            f"path_sweep ({zero * 1e9:.3f} nA, gain {sweep_gain:.6f}) disagrees with "
            f"path_dc ({offset * 1e9:.3f} nA, gain {gain:.6f})"
        )

    cf = figures["cf"]["cf_pf"] * 1e-12
    inject = figures["inject"]
    steps = (inject["step_start_mv"] + inject["step_rundown_mv"]) * 1e-3
    return model.Parameters(
        gain=gain,
        offset=offset,  # i(vsum), + into SUM
        rundown=figures["rundown_ratio"]["ird_ua"] * 1e-6,  # -i(vsum), + out of SUM
        cf=cf,
        vreset=figures["opamp_offset"]["vos_reset_mv"] * 1e-3,  # + OUT above VCM
        vth=figures["comp_threshold"]["vth_mv"] * 1e-3,  # + trip above VCM
        injection=-cf * steps,  # a step up of OUT is charge taken out of SUM
        delay=figures["comp_noise"]["comp_delay_ns"] * 1e-9,  # phase lag, + late
        bend_iin=iin,
        bend=bend,
    )


# NOISE


def noise_estimate(params, spectra, comp_gain):
    charge_count = params.rundown * params.tclk
    window = model.INTEGRATE_CYCLES * params.tclk
    freq, density = spectra["noise_path"]
    frontend = math.sqrt(model.window_charge_variance(freq, density, window)) / charge_count
    freq, density = spectra["noise_rundown"]
    rundown = math.sqrt(model.window_charge_variance(freq, density, window)) / charge_count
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

    # BLOCK BENCHES
    figures = {}
    for name, source, required, parameters in DECKS:
        figures[name] = run_deck(run, name, source, required, parameters, header, netlist, root)
    try:
        iin, columns = read_wrdata(run / "path_sweep.txt", ["isum"])
        sweep_data = (iin, columns["isum"])
        spectra = {}
        for name, vectors in SPECTRA.items():
            freq, columns = read_wrdata(run / f"{name}.txt", vectors)
            spectra[name] = (freq, columns["onoise"])
        params = parameters_from(figures, sweep_data)
    except ValueError as error:
        raise BenchError(str(error)) from None

    # RESISTOR NOISE CHECK
    resistor = figures["res_noise"]
    thermal = math.sqrt(4 * BOLTZMANN * (temperature + 273.15) * resistor["res_ohm"])
    res_noise_ratio = resistor["res_noise_nv"] * 1e-9 / thermal
    if not 0.9 < res_noise_ratio < 1.1:
        raise BenchError(f"res_high_po gives {res_noise_ratio:.3f} of its thermal noise in .noise")

    # LINEARITY
    iin, code, _ = model.sweep(params)
    result = model.linearity(iin, code)
    model_code, model_over = model.convert(params, MIDSCALE_CURRENT)

    # NOISE
    noise = noise_estimate(params, spectra, figures["comp_noise"]["comp_gain"])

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
    print(f"model_code = {int(model_code)}")
    sys.stdout.flush()

    # TRANSISTOR CONVERSION AT MID-SCALE
    name, source, required, parameters = CONVERSION
    run_deck(run, name, source, required, parameters, header, netlist, root)
    try:
        codes = frame_codes(run / "conv.txt", vddd)
    except ValueError as error:
        raise BenchError(f"conv: {error}") from None
    _, transistor_code, transistor_over = codes[0]
    write_csv(
        run / "model_conversion.csv",
        "iin_ua,transistor_code,model_code",
        [(f"{MIDSCALE_CURRENT * 1e6:g}", str(transistor_code), str(int(model_code)))],
    )
    print(f"transistor_code = {transistor_code}")
    print(f"transistor_ovr = {int(transistor_over)}")
    print(f"model_ovr = {int(model_over)}")
    print(f"midscale_diff_codes = {abs(int(model_code) - transistor_code)}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
