import os
import stat

import numpy as np
import pytest

from coqslope import model, model_bench
from coqslope.model import Parameters

IDEAL = dict(gain=0.25, offset=0.0, rundown=1.25e-6, cf=40e-12, vreset=0.0, vth=0.0, injection=0.0)
COUNT_CURRENT = 1.25e-6 / 128  # SUM current that integrates to one count
COUNT_VOLTAGE = 3.125e-3


def ideal(**changes):
    return Parameters(**{**IDEAL, **changes})


def parabola(peak):
    iin = np.linspace(model.SWEEP_START, model.SWEEP_STOP, 1051)
    u = iin / 10e-6
    return iin, 4 * peak * u * (1 - u)


def figures_of(params):
    iin, code, _ = model.sweep(params)
    return model.linearity(iin, code)


# CHARGE BALANCE


def test_ideal_scale():
    params = ideal()
    assert params.count_voltage == pytest.approx(COUNT_VOLTAGE)
    assert model.count_exact(params, 5e-6) == pytest.approx(128.0)
    assert model.count_exact(params, model.LSB_CURRENT) == pytest.approx(1.0)


def test_offset_is_at_sum():
    # One count of offset at SUM, not a quarter of one, since path_dc prints it at SUM.
    shift = model.count_exact(ideal(offset=COUNT_CURRENT), 5e-6) - model.count_exact(ideal(), 5e-6)
    assert shift == pytest.approx(1.0)


@pytest.mark.parametrize(
    "changes, shift",
    [
        (dict(vth=COUNT_VOLTAGE), 1.0),
        (dict(vth=COUNT_VOLTAGE, cf=80e-12), 2.0),
        (dict(vreset=COUNT_VOLTAGE), -1.0),
        (dict(injection=1.25e-13), 1.0),
        (dict(injection=-2.5e-13), -2.0),
        (dict(delay=50e-9), 0.5),
        (dict(offset=-2 * COUNT_CURRENT), -2.0),
    ],
)
def test_term_signs_and_scales(changes, shift):
    assert model.count_exact(ideal(**changes), 5e-6) - 128.0 == pytest.approx(shift)


def test_rundown_scales_signal_only():
    params = ideal(rundown=2.5e-6, vth=COUNT_VOLTAGE)
    # Twice the rundown halves both the signal's counts and the count of a fixed voltage.
    assert model.count_exact(params, 5e-6) == pytest.approx(64.0 + 0.5)


# ROUNDING


@pytest.mark.parametrize(
    "exact, count",
    [
        (127.49, 127),
        (127.51, 128),
        (127.5, 127),
        (0.49, 0),
        (0.51, 1),
        (-3.0, 0),
        (255.49, 255),
        (255.51, 256),
        (400.0, 256),
    ],
)
def test_logic_count(exact, count):
    assert model.logic_count(exact) == count


def test_overrange_code():
    code, over = model.code_of_count(np.array([254, 255, 256]))
    assert list(code) == [254, 255, 255]
    assert list(over) == [False, False, True]


@pytest.mark.parametrize("fraction, code", [(0.49, 128), (0.51, 129), (-0.49, 128), (-0.51, 127)])
def test_rounding_hand_worked(fraction, code):
    # 5 uA is exactly 128 counts, and the threshold moves the rundown by `fraction` of a count.
    params = ideal(vth=fraction * COUNT_VOLTAGE)
    result, over = model.convert(params, 5e-6)
    assert (int(result), bool(over)) == (code, False)


def test_full_scale_reads_overrange():
    code, over = model.convert(ideal(), [9.95e-6, 10e-6])
    assert list(code) == [255, 255]
    assert list(over) == [False, True]


# LINEARITY


def test_ideal_is_linear():
    result = figures_of(ideal())
    assert result["inl_worst"] < 1e-3
    assert result["dnl_worst"] < 1e-3
    assert result["missing"] == 0
    assert result["codes"][0] == 1
    assert result["codes"][-1] == 255
    assert result["transitions"][0] == pytest.approx(0.5 * model.LSB_CURRENT, rel=1e-3)


def test_gain_error_leaves_endpoint_inl():
    result = figures_of(ideal(gain=0.25 * 1.02, offset=3 * COUNT_CURRENT))
    assert result["inl_worst"] < 1e-3
    assert result["dnl_worst"] < 1e-3
    assert result["lsb"] == pytest.approx(model.LSB_CURRENT / 1.02, rel=1e-4)


@pytest.mark.parametrize("sign", [1, -1])
def test_parabola_inl(sign):
    # A bend of 0.3 count at mid-scale, zero at 0 and 10 uA. The fit runs through the
    # transitions at 0.5 and 254.5 counts, where the parabola already stands 0.0023 and
    # 0.0070 count high, so the middle reads 0.3 less their mean.
    iin, bend = parabola(sign * 0.3 * COUNT_CURRENT)
    result = figures_of(ideal(bend_iin=iin, bend=bend))
    ends = [4 * 0.3 * u * (1 - u) for u in (0.5 / 256, 254.5 / 256)]
    expected = 0.3 - np.mean(ends)
    assert result["inl_worst"] == pytest.approx(expected, abs=5e-4)
    middle = np.argmin(np.abs(result["codes"] - 128))
    assert result["inl"][middle] == pytest.approx(sign * expected, abs=5e-4)
    assert result["dnl_worst"] < 0.01
    assert result["missing"] == 0


def test_step_in_the_path_misses_a_code():
    # The path jumps by two counts' worth of current just below 5 uA (127.74 counts), so
    # the count goes from 128 straight to 130.
    params = ideal(bend_iin=[model.SWEEP_START, 4.99e-6, 4.99e-6, model.SWEEP_STOP], bend=[0, 0, 2 * COUNT_CURRENT, 2 * COUNT_CURRENT])
    result = figures_of(params)
    assert result["missing"] == 1
    index = np.flatnonzero(result["codes"] == 129)[0]
    assert result["dnl"][index] == pytest.approx(-1.0)


def test_offset_beyond_the_sweep_misses_end_codes():
    # 20 counts low, 10.3 uA reads 243.7 counts, code 244, so codes 245 to 255 never appear.
    result = figures_of(ideal(offset=-20 * COUNT_CURRENT))
    assert result["missing"] == 11
    assert result["codes"][-1] == 244


def test_linearity_rejects_bad_sweeps():
    with pytest.raises(ValueError, match="increasing"):
        model.linearity(np.array([0.0, 2.0, 1.0]), np.array([0, 1, 2]))
    with pytest.raises(ValueError, match="two code transitions"):
        model.linearity(np.linspace(0, 1, 10), np.zeros(10, dtype=int))
    with pytest.raises(ValueError, match="matching"):
        model.linearity(np.linspace(0, 1, 10), np.zeros(9, dtype=int))


def test_parameters_rejected():
    with pytest.raises(ValueError, match="not finite"):
        ideal(vth=np.nan)
    with pytest.raises(ValueError, match="positive"):
        ideal(cf=0.0)
    with pytest.raises(ValueError, match="bend"):
        ideal(bend_iin=[0.0, 1e-6], bend=[0.0])


# NOISE


def test_white_noise_through_window():
    # A white density S through a window W leaves a charge variance of S W / 2.
    window = 12.8e-6
    freq = np.geomspace(1.0, 1000 / window, 200)
    density = np.full(freq.size, 2e-12)
    variance = model.window_charge_variance(freq, density, window)
    assert variance == pytest.approx(4e-24 * window / 2, rel=0.01)


def test_flicker_against_direct_sum():
    # A 1/f density given at 20 points a decade, against the exact density summed on a
    # grid a hundred times finer.
    window = 12.8e-6
    freq = np.geomspace(1.0, 1e8, 161)
    variance = model.window_charge_variance(freq, 1e-10 / np.sqrt(freq), window)
    fine = np.geomspace(1.0, 1e8, 2_000_000)
    direct = np.trapezoid(1e-20 / fine * (window * np.sinc(fine * window)) ** 2, fine)
    assert variance == pytest.approx(direct, rel=0.01)
    white = model.window_charge_variance(freq, np.full(freq.size, 1e-12), window)
    twice = model.window_charge_variance(freq, np.full(freq.size, 1e-12), 2 * window)
    assert twice / white == pytest.approx(2.0, rel=0.01)


def test_sampled_voltage_noise():
    freq = np.linspace(1.0, 1e6 + 1.0, 101)
    variance = model.sampled_voltage_variance(freq, np.full(freq.size, 1e-7), 4.0)
    assert variance == pytest.approx(1e-14 * 1e6 / 16)


def test_noise_rejects_garbled_spectra():
    freq = np.geomspace(1.0, 1e6, 10)
    with pytest.raises(ValueError, match="non-finite"):
        model.window_charge_variance(freq, np.full(10, np.nan), 1e-6)
    with pytest.raises(ValueError, match="increasing"):
        model.window_charge_variance(freq[::-1], np.ones(10), 1e-6)
    with pytest.raises(ValueError, match="positive"):
        model.window_charge_variance(freq, np.zeros(10), 1e-6)
    with pytest.raises(ValueError, match="gain"):
        model.sampled_voltage_variance(freq, np.ones(10), 0.0)


# BENCH OUTPUT


def test_figures_parsed():
    text = "gain = 0.2497\noffset_na     =  -5.86\nDoing analysis\ngain = 0.2498\n"
    assert model_bench.parse_figures(text, ["gain", "offset_na"], "path_dc") == {"gain": 0.2498, "offset_na": -5.86}


@pytest.mark.parametrize(
    "text, message",
    [
        ("gain = 0.25\n", "offset_na was not printed"),
        ("gain = 0.25\noffset_na = missing\n", "not a number"),
        ("gain = 0.25\noffset_na = nan\n", "not finite"),
        ("gain = 0.25\noffset_na =\n", "not finite"),
    ],
)
def test_figures_missing_or_garbled(text, message):
    with pytest.raises(model_bench.BenchError, match=message):
        model_bench.parse_figures(text, ["gain", "offset_na"], "path_dc")


def test_deck_gets_header_after_title(tmp_path):
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench" / "fixture.spice").write_text("vdda VDDA 0 {vdd}\n")
    (tmp_path / "bench" / "deck.spice").write_text(
        "deck title\n.include bench/fixture.spice\n.model ctrl d_cosim simulation=\"$ROOT/x.so\"\n.end\n"
    )
    text = model_bench.build_deck("bench/deck.spice", "/h.spice", "/n.spice", {"iin": "5u"}, tmp_path)
    lines = text.splitlines()
    assert lines[:5] == ["deck title", ".include /h.spice", ".include /n.spice", ".param iin=5u", "vdda VDDA 0 {vdd}"]
    assert f'simulation="{tmp_path}/x.so"' in text


def fake_ngspice(tmp_path, monkeypatch, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    (tmp_path / "deck.spice").write_text("title\n.end\n")


@pytest.mark.parametrize(
    "script, message",
    [
        ("echo 'cf_pf = 40.0'\nexit 1\n", "exited with 1"),
        ("echo 'Error: measure early find(AT) : out of interval'\necho 'cf_pf = 40.0'\n", "out of interval"),
        ("echo 'cf_pf = 4O.0'\n", "not a number"),
        ("echo 'Doing analysis'\n", "cf_pf was not printed"),
    ],
)
def test_failed_run_stops(tmp_path, monkeypatch, script, message):
    fake_ngspice(tmp_path, monkeypatch, script)
    with pytest.raises(model_bench.BenchError, match=message):
        model_bench.run_deck(tmp_path, "cf", "deck.spice", ["cf_pf"], {}, "h", "n", tmp_path)


def test_good_run_reads(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'cf_pf = 40.01'\n")
    figures = model_bench.run_deck(tmp_path, "cf", "deck.spice", ["cf_pf"], {}, "h", "n", tmp_path)
    assert figures == {"cf_pf": 40.01}


FIGURES = {
    "cf": {"cf_pf": 40.0},
    "inject": {"step_start_mv": 0.0, "step_rundown_mv": 0.0},
    "rundown_ratio": {"ird_ua": 1.25},
    "opamp_offset": {"vos_reset_mv": 0.0},
    "comp_threshold": {"vth_mv": 0.0},
    "comp_noise": {"comp_delay_ns": 0.0},
}
SWEEP_IIN = np.linspace(-0.3e-6, 10.4e-6, 108)


SUM_LEVEL = np.full(SWEEP_IIN.size, 0.2e-3)


def test_integrator_sweep_sets_gain_and_offset():
    isum = 0.2497 * SWEEP_IIN - 5.86e-9
    params = model_bench.parameters_from(FIGURES, (SWEEP_IIN, isum), SUM_LEVEL)
    assert params.gain == pytest.approx(0.2497, abs=1e-9)
    assert params.offset == pytest.approx(-5.86e-9, abs=1e-15)
    assert np.max(np.abs(params.bend)) < 1e-15


@pytest.mark.parametrize("level", [6e-3, -6e-3])
def test_integrator_must_hold_sum(level):
    isum = 0.2497 * SWEEP_IIN - 5.86e-9
    sum_level = SUM_LEVEL.copy()
    sum_level[50] = level
    with pytest.raises(model_bench.BenchError, match="holds SUM"):
        model_bench.parameters_from(FIGURES, (SWEEP_IIN, isum), sum_level)


def test_integrator_sweep_must_cover_range():
    isum = 0.2497 * SWEEP_IIN - 5.86e-9
    with pytest.raises(model_bench.BenchError, match="cover"):
        model_bench.parameters_from(FIGURES, (SWEEP_IIN[5:], isum[5:]), SUM_LEVEL[5:])


def test_injection_sign():
    # OUT stepping down by one count's voltage is one count of charge into SUM.
    figures = dict(FIGURES, inject={"step_start_mv": -3.125, "step_rundown_mv": 0.0})
    params = model_bench.parameters_from(figures, (SWEEP_IIN, 0.25 * SWEEP_IIN), SUM_LEVEL)
    assert model.count_exact(params, 5e-6) == pytest.approx(129.0)


def test_bench_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(model_bench.BenchError, match="SIGNOFF_DIR"):
        model_bench.main()
