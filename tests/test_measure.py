import numpy as np
import pytest

from coqslope.measure import extract_codes, inl_endpoint, inl_pct_fs, read_wrdata, rundown_counts, wake_delay

VDD = 1.8


def waveform(t, points):
    times, values = zip(*points)
    return np.interp(t, times, values)


def logic(t, edges, start=0.0, ramp=1e-9):
    """Rail-to-rail waveform toggling at each edge time, with linear ramps centred on it."""
    points = [(t[0], start)]
    level = start
    for edge in edges:
        points += [(edge - ramp / 2, level), (edge + ramp / 2, VDD - level)]
        level = VDD - level
    points.append((t[-1], level))
    return waveform(t, points)


# READ_WRDATA

ROWS = [
    (0.0, 0.5, -1e-6),
    (1e-9, 0.7, -2e-6),
    (2e-9, 0.9, -3e-6),
]


def write_pairs(path, rows, header=None):
    lines = [header] if header else []
    lines += [f" {x:.8e}  {a:.8e}  {x:.8e}  {b:.8e}" for x, a, b in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("header", [None, " time  v(out)  time  i(vdd)"])
def test_read_wrdata_pairs(tmp_path, header):
    path = write_pairs(tmp_path / "run.txt", ROWS, header)
    x, data = read_wrdata(path, ["out", "supply"])
    assert x == pytest.approx([0.0, 1e-9, 2e-9])
    assert data["out"] == pytest.approx([0.5, 0.7, 0.9])
    assert data["supply"] == pytest.approx([-1e-6, -2e-6, -3e-6])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt", ["out"])


def test_read_wrdata_empty(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(ValueError, match="no data"):
        read_wrdata(path, ["out"])
    path.write_text(" time  v(out)\n")
    with pytest.raises(ValueError, match="no data"):
        read_wrdata(path, ["out"])


def test_read_wrdata_wrong_columns(tmp_path):
    path = write_pairs(tmp_path / "run.txt", ROWS)
    with pytest.raises(ValueError, match="columns"):
        read_wrdata(path, ["out"])
    with pytest.raises(ValueError, match="columns"):
        read_wrdata(path, ["out", "supply", "extra"])


def test_read_wrdata_single_scale_rejected(tmp_path):
    path = tmp_path / "single.txt"
    path.write_text("0 0.5 -1e-6\n1e-9 0.7 -2e-6\n")
    with pytest.raises(ValueError, match="columns"):
        read_wrdata(path, ["out", "supply"])


def test_read_wrdata_garbled(tmp_path):
    path = write_pairs(tmp_path / "run.txt", ROWS)
    path.write_text(path.read_text().replace("7.00000000e-01", "7.0000OOOOe-01"))
    with pytest.raises(ValueError, match="not numeric"):
        read_wrdata(path, ["out", "supply"])


def test_read_wrdata_garbled_first_row(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0.0O 0.5\n1e-9 0.7\n")
    with pytest.raises(ValueError, match="not numeric"):
        read_wrdata(path, ["out"])


def test_read_wrdata_header_width(tmp_path):
    path = write_pairs(tmp_path / "run.txt", ROWS, " time  v(out)")
    with pytest.raises(ValueError, match="header"):
        read_wrdata(path, ["out", "supply"])


def test_read_wrdata_x_columns_differ(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 0.5 0 1\n1e-9 0.7 2e-9 2\n")
    with pytest.raises(ValueError, match="x column"):
        read_wrdata(path, ["out", "supply"])


def test_read_wrdata_not_finite(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 0.5\n1e-9 nan\n")
    with pytest.raises(ValueError, match="non-finite"):
        read_wrdata(path, ["out"])


# INL


def test_inl_known_bump():
    x = np.arange(5.0)
    y = 2.0 * x
    y[2] += 0.1
    inl = inl_endpoint(x, y)
    assert inl == pytest.approx([0.0, 0.0, 0.0125, 0.0, 0.0], abs=1e-15)
    assert inl_pct_fs(x, y) == pytest.approx(1.25)


def test_inl_uses_x_not_index():
    x = np.array([0.0, 1.0, 3.0, 4.0])
    assert inl_pct_fs(x, 5.0 * x + 1.0) == pytest.approx(0.0, abs=1e-12)
    y = 5.0 * x + 1.0
    y[1] -= 0.4
    assert inl_endpoint(x, y)[1] == pytest.approx(-0.02)


def test_inl_sign_follows_direction():
    x = np.arange(5.0)
    y = 2.0 * x
    y[2] += 0.1
    assert inl_endpoint(x, -y) == pytest.approx(inl_endpoint(x, y))


@pytest.mark.parametrize(
    "worst_index, worst, other_index, other",
    [(1, 0.1, 3, -0.05), (1, -0.1, 3, 0.05), (3, 0.1, 1, -0.05), (3, -0.1, 1, 0.05)],
)
def test_inl_picks_worst(worst_index, worst, other_index, other):
    x = np.arange(5.0)
    y = 2.0 * x
    y[worst_index] += worst
    y[other_index] += other
    assert inl_pct_fs(x, y) == pytest.approx(1.25)
    assert inl_endpoint(x, y)[worst_index] == pytest.approx(worst / 8.0)


@pytest.mark.parametrize(
    "x, y, message",
    [
        ([0.0, 2.0, 1.0, 3.0], [0.0, 2.0, 1.0, 3.0], "increasing"),
        ([0.0, 1.0, 1.0, 3.0], [0.0, 1.0, 1.5, 3.0], "increasing"),
        ([0.0, 1.0], [0.0, 1.0], "at least 3"),
        ([0.0, 1.0, 2.0], [0.0, np.nan, 2.0], "non-finite"),
        ([0.0, np.inf, 2.0], [0.0, 1.0, 2.0], "non-finite"),
        ([0.0, 1.0, 2.0], [1.0, 3.0, 1.0], "zero span"),
        ([0.0, 1.0, 2.0], [0.0, 1.0], "points"),
    ],
)
def test_inl_rejects(x, y, message):
    with pytest.raises(ValueError, match=message):
        inl_endpoint(x, y)
    with pytest.raises(ValueError, match=message):
        inl_pct_fs(x, y)


# EXTRACT_CODES

T = np.arange(0.0, 10e-6, 1e-9)
DRDY_EDGES = [2.0e-6, 2.1e-6, 6.0e-6, 6.1e-6]
# Codes before, during and after each pulse, so a sample at the wrong edge reads another code.
SEQUENCE = [(0.0, 0x0F), (2.0e-6, 0xB1), (2.1e-6, 0x0F), (6.0e-6, 0x4E), (6.1e-6, 0x0F)]
OVR_EDGES = [6.0e-6, 6.1e-6]


def bus(codes, width=8):
    bits = []
    for k in range(width):
        level = (codes[0][1] >> k) & 1
        edges = []
        for when, code in codes[1:]:
            if (code >> k) & 1 != level:
                edges.append(when)
                level ^= 1
        bits.append(logic(T, edges, start=VDD * ((codes[0][1] >> k) & 1)))
    return bits


def test_extract_codes_known():
    drdy = logic(T, DRDY_EDGES)
    ovr = logic(T, OVR_EDGES)
    codes = extract_codes(T, drdy, bus(SEQUENCE), ovr, VDD)
    assert len(codes) == 2
    (first_time, first_code, first_ovr), (second_time, second_code, second_ovr) = codes
    assert first_time == pytest.approx(2.0e-6, abs=1e-12)
    assert second_time == pytest.approx(6.0e-6, abs=1e-12)
    assert (first_code, first_ovr) == (0xB1, False)
    assert (second_code, second_ovr) == (0x4E, True)


def test_extract_codes_bit_order():
    drdy = logic(T, DRDY_EDGES[:2])
    codes = extract_codes(T, drdy, bus([(0.0, 0x01)]), np.zeros_like(T), VDD)
    assert codes == [(pytest.approx(2.0e-6, abs=1e-12), 1, False)]


def test_extract_codes_inverted_drdy_differs():
    drdy = VDD - logic(T, DRDY_EDGES + [8.0e-6])
    codes = extract_codes(T, drdy, bus([(0.0, 0x0F)]), np.zeros_like(T), VDD)
    assert [time for time, _, _ in codes] == pytest.approx([2.1e-6, 6.1e-6], abs=1e-12)


def test_extract_codes_mid_level_bit():
    bits = bus(SEQUENCE)
    bits[3] = np.full_like(T, VDD / 2)
    with pytest.raises(ValueError, match=r"dout\[3\]"):
        extract_codes(T, logic(T, DRDY_EDGES), bits, np.zeros_like(T), VDD)


def test_extract_codes_mid_level_ovr():
    with pytest.raises(ValueError, match="ovr"):
        extract_codes(T, logic(T, DRDY_EDGES), bus(SEQUENCE), np.full_like(T, 0.7), VDD)


def test_extract_codes_no_drdy():
    with pytest.raises(ValueError, match="never rises"):
        extract_codes(T, np.zeros_like(T), bus(SEQUENCE), np.zeros_like(T), VDD)


def test_extract_codes_unfinished_pulse():
    with pytest.raises(ValueError, match="no falling edge"):
        extract_codes(T, logic(T, [9.0e-6]), bus(SEQUENCE), np.zeros_like(T), VDD)


def test_extract_codes_unequal_lengths():
    bits = bus(SEQUENCE)
    bits[7] = bits[7][:-1]
    with pytest.raises(ValueError, match="points"):
        extract_codes(T, logic(T, DRDY_EDGES), bits, np.zeros_like(T), VDD)
    with pytest.raises(ValueError, match="points"):
        extract_codes(T, logic(T, DRDY_EDGES)[:-1], bus(SEQUENCE), np.zeros_like(T), VDD)


def test_extract_codes_no_bits():
    with pytest.raises(ValueError, match="no dout"):
        extract_codes(T, logic(T, DRDY_EDGES), [], np.zeros_like(T), VDD)


# WAKE_DELAY

TW = np.arange(0.0, 60e-6, 1e-9)


def test_wake_delay_known():
    pd = logic(TW, [0.1e-6, 1.0e-6])
    busy = logic(TW, [0.05e-6, 0.08e-6, 5.95e-6, 20.0e-6, 45.95e-6, 50.0e-6])
    assert wake_delay(TW, pd, busy, VDD) == pytest.approx(4.95e-6, abs=1e-12)


def test_wake_delay_first_release():
    pd = logic(TW, [0.1e-6, 1.0e-6, 30.0e-6, 31.0e-6])
    busy = logic(TW, [5.9e-6, 20.0e-6, 35.95e-6, 50.0e-6])
    assert wake_delay(TW, pd, busy, VDD) == pytest.approx(4.9e-6, abs=1e-12)


def test_wake_delay_no_release():
    pd = logic(TW, [0.1e-6])
    busy = logic(TW, [5.95e-6])
    with pytest.raises(ValueError, match="never released"):
        wake_delay(TW, pd, busy, VDD)


def test_wake_delay_no_frame():
    pd = logic(TW, [0.1e-6, 1.0e-6])
    busy = logic(TW, [0.05e-6, 0.08e-6])
    with pytest.raises(ValueError, match="no frame"):
        wake_delay(TW, pd, busy, VDD)


def test_wake_delay_garbled():
    pd = logic(TW, [0.1e-6, 1.0e-6])
    busy = logic(TW, [5.95e-6])
    with pytest.raises(ValueError, match="points"):
        wake_delay(TW, pd, busy[:-5], VDD)
    busy[100] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        wake_delay(TW, pd, busy, VDD)
    with pytest.raises(ValueError, match="vdd"):
        wake_delay(TW, pd, logic(TW, [5.95e-6]), 0.0)


# RUNDOWN_COUNTS

TCLK = 100e-9
EDGE = 0.5e-9
TR = np.linspace(0.0, 60e-6, 600001)


def rundown(t, start, count, slope=3.125e-3, kick=0.03):
    """OUT - VCM rising through 0 at `count` periods after `start`, kicked at each evaluation edge."""
    out = slope * ((t - start) / TCLK - count)
    out = np.where(t < start, -slope * count, out)
    phase = ((t - start) / TCLK + 0.5) % 1.0
    return out - np.where((t > start) & (phase < 0.3), kick, 0.0)


@pytest.mark.parametrize("count", [100.3, 128.0, 229.72])
def test_rundown_count_known(count):
    start = 150 * TCLK + EDGE
    sigs = logic(TR, [start + 2e-9], start=VDD)
    counts = rundown_counts(TR, rundown(TR, start, count), sigs, VDD, TCLK)
    assert counts == [pytest.approx(count, abs=1e-3)]


def test_rundown_count_level_and_period():
    start = 150 * TCLK + EDGE
    sigs = logic(TR, [start + 2e-9], start=VDD)
    out = rundown(TR, start, 100.0)
    assert rundown_counts(TR, out, sigs, VDD, TCLK, level=3.125e-3 * 10)[0] == pytest.approx(110.0, abs=1e-3)
    assert rundown_counts(TR, out, sigs, VDD, 2 * TCLK)[0] != pytest.approx(100.0, abs=1.0)


def test_rundown_count_two_frames_in_order():
    first, second = 50 * TCLK + EDGE, 350 * TCLK + EDGE
    sigs = logic(TR, [first + 2e-9, first + 280 * TCLK, second + 2e-9], start=VDD)
    out = np.where(TR < second - 20 * TCLK, rundown(TR, first, 30.4), rundown(TR, second, 200.6))
    assert rundown_counts(TR, out, sigs, VDD, TCLK) == [pytest.approx(30.4, abs=1e-3), pytest.approx(200.6, abs=1e-3)]


def test_rundown_count_none_without_trip():
    start = 150 * TCLK + EDGE
    sigs = logic(TR, [start + 2e-9], start=VDD)
    assert rundown_counts(TR, rundown(TR, start, 300.0), sigs, VDD, TCLK) == [None]
    assert rundown_counts(TR, rundown(TR, start, -3.0), sigs, VDD, TCLK) == [None]


def test_rundown_count_rejects():
    start = 150 * TCLK + EDGE
    sigs = logic(TR, [start + 2e-9], start=VDD)
    out = rundown(TR, start, 100.0)
    with pytest.raises(ValueError):
        rundown_counts(TR, out[:-3], sigs, VDD, TCLK)
    with pytest.raises(ValueError):
        rundown_counts(TR, out, sigs, VDD, 0.0)
    with pytest.raises(ValueError):
        rundown_counts(TR, np.where(TR > start, np.nan, out), sigs, VDD, TCLK)
