import numpy as np
import pytest

from coqslope.plots import CONV_CURRENTS, CORNERS, RIN_CURRENTS, PlotError, find_run, main, read_csv, spice_number

LSB_UA = 0.0390625


def write_model(spec, corner, gain=1.0):
    folder = spec / "model" / corner
    folder.mkdir(parents=True)
    currents = np.linspace(-0.2, 10.3, 400)
    counts = np.clip(np.round(currents * gain / LSB_UA), 0, None)
    lines = ["iin_ua,code,ovr"]
    lines += [f"{current:.5f},{int(min(count, 255))},{int(count >= 256)}" for current, count in zip(currents, counts)]
    (folder / "model_transfer.csv").write_text("\n".join(lines) + "\n")

    lines = ["code,transition_ua,inl_lsb,dnl_lsb"]
    lines += [f"{code},{(code - 0.5) * LSB_UA / gain:.6f},0.0,0.0" for code in range(1, 256)]
    lines.append(f"256,{255.5 * LSB_UA / gain:.6f},0.0,")
    (folder / "model_linearity.csv").write_text("\n".join(lines) + "\n")

    (folder / "model_params.csv").write_text(f"name,value,unit,bench\ngain,{gain},,path_dc\n")
    (folder / "model_conversion.csv").write_text("iin_ua,transistor_code,model_code,transistor_count,model_count\n5,128,128,127.7,127.8\n9,230,230,229.7,229.8\n")


def write_conv(spec, corner):
    for current in CONV_CURRENTS:
        folder = spec / "conv" / f"{corner}_iin_{current * 1e6:g}u"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"frame0_code = 1\ncode = {round(current / 39.0625e-9)}\n")
        (folder / "cells.spice").write_text("* ocb2, extracted by Magic\n* bias\n")


def write_rin(spec, corner, current, peak=40.0):
    folder = spec / "fe_rin" / f"{corner}_iin_{current * 1e6:g}u"
    folder.mkdir(parents=True)
    frequency = np.logspace(0, 4, 81)
    impedance = 10.0 + (peak - 10.0) * (frequency / 1e4) ** 2
    (folder / "fe_rin.txt").write_text("".join(f" {f:.10e}  {z:.10e} \n" for f, z in zip(frequency, impedance)))
    (folder / "run.log").write_text(f"rin_ohm = {peak}\n")
    (folder / "cells.spice").write_text("* ocb2, extracted by Magic\n* mirror4, extracted by Magic\n* bias\n")
    return folder


@pytest.fixture
def rin_set(tmp_path):
    spec = tmp_path / "signoff" / "spec"
    for corner in CORNERS:
        for current in RIN_CURRENTS:
            write_rin(spec, corner, current)
    out = tmp_path / "doc"
    out.mkdir()
    return tmp_path / "signoff", out


@pytest.fixture
def model_set(tmp_path):
    spec = tmp_path / "signoff" / "spec"
    for corner in CORNERS:
        write_model(spec, corner)
        write_conv(spec, corner)
    out = tmp_path / "doc"
    out.mkdir()
    return tmp_path / "signoff", out


# NUMBERS AND FOLDERS


def test_spice_number():
    assert spice_number("0") == 0
    assert spice_number("0.0") == 0
    assert spice_number("2.5u") == pytest.approx(2.5e-6)
    assert spice_number("10u") == pytest.approx(10e-6)
    assert spice_number("1meg") == pytest.approx(1e6)
    with pytest.raises(PlotError):
        spice_number("10uA")


def test_find_run_picks_exact_corner(tmp_path):
    for name in ["ss_cold_iin_0", "ss_cold_hv_iin_0", "ss_cold_iin_0_vhold_0.30", "ss_cold_iin_10u"]:
        (tmp_path / "fe_rin" / name).mkdir(parents=True)
    assert find_run(tmp_path, "fe_rin", "ss_cold", 0.0).name == "ss_cold_iin_0"
    assert find_run(tmp_path, "fe_rin", "ss_cold_hv", 0.0).name == "ss_cold_hv_iin_0"
    assert find_run(tmp_path, "fe_rin", "ss_cold", 10e-6).name == "ss_cold_iin_10u"
    with pytest.raises(PlotError, match="no run"):
        find_run(tmp_path, "fe_rin", "ss_cold", 5e-6)


def test_find_run_ambiguous(tmp_path):
    for name in ["tt_iin_0", "tt_iin_0.0"]:
        (tmp_path / "fe_rin" / name).mkdir(parents=True)
    with pytest.raises(PlotError, match="more than one"):
        find_run(tmp_path, "fe_rin", "tt", 0.0)


# CSV FILES


def test_read_csv_last_dnl_may_be_empty(tmp_path):
    path = tmp_path / "model_linearity.csv"
    path.write_text("code,transition_ua,inl_lsb,dnl_lsb\n1,0.02,0.1,-0.2\n2,0.06,0.05,\n")
    table = read_csv(path, ["code", "transition_ua", "inl_lsb", "dnl_lsb"], last_may_be_empty=("dnl_lsb",))
    assert table["dnl_lsb"][0] == pytest.approx(-0.2)
    assert np.isnan(table["dnl_lsb"][1])


@pytest.mark.parametrize("text, message", [
    ("code,transition,inl_lsb,dnl_lsb\n1,0.02,0.1,0.1\n", "header"),
    ("code,transition_ua,inl_lsb,dnl_lsb\n1,0.02,0.1,\n2,0.06,0.05,0.1\n", "not a number"),
    ("code,transition_ua,inl_lsb,dnl_lsb\n1,0.02,0.1\n", "fields"),
    ("code,transition_ua,inl_lsb,dnl_lsb\n1.5,0.02,0.1,0.1\n", "not an integer"),
    ("code,transition_ua,inl_lsb,dnl_lsb\n", "no data"),
])
def test_read_csv_garbled(tmp_path, text, message):
    path = tmp_path / "model_linearity.csv"
    path.write_text(text)
    with pytest.raises(PlotError, match=message):
        read_csv(path, ["code", "transition_ua", "inl_lsb", "dnl_lsb"], integer=("code",),
                 last_may_be_empty=("dnl_lsb",))


# INPUT RESISTANCE FIGURE


def test_rin_figure(rin_set):
    folder, out = rin_set
    main([str(folder), "--figures", "rin", "--out", str(out)])
    assert [path.name for path in out.iterdir()] == ["rin.png"]


def test_rin_curve_must_match_printed_figure(rin_set):
    folder, out = rin_set
    (folder / "spec" / "fe_rin" / "ff_hot_lv_iin_10u" / "run.log").write_text("rin_ohm = 20\n")
    with pytest.raises(PlotError, match="printed rin_ohm"):
        main([str(folder), "--figures", "rin", "--out", str(out)])
    assert not list(out.iterdir())


def test_rin_curve_short_of_10_khz(rin_set):
    folder, out = rin_set
    path = folder / "spec" / "fe_rin" / "tt_iin_0u" / "fe_rin.txt"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-5]))
    with pytest.raises(PlotError, match="not 1 Hz to 10 kHz"):
        main([str(folder), "--figures", "rin", "--out", str(out)])


# MODEL FIGURES


def test_model_figures(model_set):
    folder, out = model_set
    main([str(folder), "--figures", "model", "--commit", "0000000", "--out", str(out)])
    assert sorted(path.name for path in out.iterdir()) == ["code_error.png", "linearity.png"]


def test_missing_model_file_writes_nothing(model_set):
    folder, out = model_set
    (folder / "spec" / "model" / "ff_hot_lv" / "model_conversion.csv").unlink()
    with pytest.raises(PlotError, match="model_conversion.csv: no such file"):
        main([str(folder), "--figures", "model", "--out", str(out)])
    assert not list(out.iterdir())


def test_missing_conversion_code_fails(model_set):
    folder, out = model_set
    (folder / "spec" / "conv" / "tt_iin_5u" / "post.log").write_text("frame0_code = 128\n")
    with pytest.raises(PlotError, match="code = N"):
        main([str(folder), "--figures", "model", "--out", str(out)])
    assert not list(out.iterdir())
