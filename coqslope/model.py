from dataclasses import dataclass, field, fields

import numpy as np

TCLK = 100e-9
INTEGRATE_CYCLES = 128
DECISIONS = 256
CODE_MAX = 255
LSB_CURRENT = 39.0625e-9

SWEEP_START = -0.2e-6
SWEEP_STOP = 10.3e-6
SWEEP_POINTS = 2**20


# PARAMETERS
# Every current is referred to SUM and every voltage to OUT against VCM, which is the
# node where the charge balance is struck. The sign column says which way reads high.


@dataclass
class Parameters:
    gain: float  # A/A, SUM current per input current
    offset: float  # A, into SUM at zero input
    rundown: float  # A, out of SUM during the rundown
    cf: float  # F, effective feedback capacitance
    vreset: float  # V, OUT - VCM while Cf is shorted
    vth: float  # V, comparator trip level above VCM
    injection: float  # C, into SUM from the reset and steering edges
    delay: float = 0.0  # s, lag of the decision behind its evaluation edge
    tclk: float = TCLK  # s
    bend_iin: np.ndarray = field(default_factory=lambda: np.array([SWEEP_START, SWEEP_STOP]))
    bend: np.ndarray = field(default_factory=lambda: np.zeros(2))  # A, SUM current off the endpoint line

    def __post_init__(self):
        self.bend_iin = np.asarray(self.bend_iin, dtype=float)
        self.bend = np.asarray(self.bend, dtype=float)
        for item in fields(self):
            value = getattr(self, item.name)
            if not np.all(np.isfinite(value)):
                raise ValueError(f"model parameter {item.name} is not finite")
        if self.bend_iin.shape != self.bend.shape or self.bend_iin.ndim != 1 or self.bend_iin.size < 2:
            raise ValueError("bend needs matching one-dimensional tables of at least 2 points")
        if np.any(np.diff(self.bend_iin) < 0):
            raise ValueError("bend input currents must not decrease")
        for name in ("rundown", "cf", "tclk"):
            if getattr(self, name) <= 0:
                raise ValueError(f"model parameter {name} must be positive")

    @property
    def count_voltage(self):
        """OUT's rise over one count of rundown."""
        return self.rundown * self.tclk / self.cf


# name, unit as printed, scale from SI, bench, sign
PARAMETER_TABLE = [
    ("gain", "A/A", 1.0, "path_dc", "SUM current per input current"),
    ("offset", "nA", 1e9, "path_dc", "+ into SUM, reads high"),
    ("rundown", "uA", 1e6, "rundown_ratio", "+ out of SUM, a larger value reads low"),
    ("cf", "pF", 1e12, "model_cf", "scales the level and charge terms"),
    ("vreset", "mV", 1e3, "opamp_offset", "+ OUT above VCM, reads low"),
    ("vth", "mV", 1e3, "comp_threshold", "+ trip above VCM, reads high"),
    ("injection", "fC", 1e15, "model_inject", "+ into SUM (OUT steps down), reads high"),
    ("delay", "ns", 1e9, "model_comp_noise", "+ decision lags its edge, reads high"),
    ("tclk", "ns", 1e9, "bench clock", "clock period"),
]


# CHARGE BALANCE


def bend_at(params, iin):
    return np.interp(iin, params.bend_iin, params.bend)


def count_exact(params, iin):
    """Rundown time to the trip, in clock periods, before the logic rounds it."""
    iin = np.asarray(iin, dtype=float)
    charge_count = params.rundown * params.tclk
    signal = (params.gain * iin + bend_at(params, iin) + params.offset) * INTEGRATE_CYCLES / params.rundown
    levels = (params.vth - params.vreset) * params.cf / charge_count
    injected = params.injection / charge_count
    lag = params.delay / params.tclk
    return signal + levels + injected + lag


def logic_count(exact):
    """Count that the logic takes from a rundown of `exact` clock periods.

    The edge that starts the rundown also enables the comparator clock, so decision k
    is evaluated on the falling edge (k - 1/2) periods into the rundown and sampled on
    the next rising edge. The count is the number of decisions before the first that
    finds OUT above the trip level, which rounds half down, stops at 0 when the first
    decision already trips and at 256 when none does.
    """
    exact = np.asarray(exact, dtype=float)
    return np.clip(np.ceil(exact - 0.5), 0, DECISIONS).astype(int)


def code_of_count(count):
    count = np.asarray(count)
    return np.minimum(count, CODE_MAX), count >= DECISIONS


def convert(params, iin):
    """Code and OVR for each input current."""
    return code_of_count(logic_count(count_exact(params, iin)))


# LINEARITY


def sweep(params, start=SWEEP_START, stop=SWEEP_STOP, points=SWEEP_POINTS):
    iin = np.linspace(start, stop, points)
    code, over = convert(params, iin)
    return iin, code, over


def linearity(iin, code):
    """Transitions, INL and DNL in LSB from a fine sweep, endpoint fit.

    The transition of code k is the first input that gives a code of k or more, taken
    half-way into the step where it happens. A code of zero width in the sweep is
    missing, the end codes included. INL reads positive where the transfer reads high.
    """
    iin = np.asarray(iin, dtype=float)
    code = np.asarray(code)
    if iin.ndim != 1 or iin.shape != code.shape or iin.size < 3:
        raise ValueError("the sweep needs matching one-dimensional input and code arrays")
    steps = np.diff(iin)
    if not np.all(steps > 0):
        raise ValueError("the sweep input must be strictly increasing")
    step = float(np.mean(steps))

    transitions = np.full(CODE_MAX + 1, np.nan)
    reached = np.maximum.accumulate(code)
    for k in range(1, CODE_MAX + 1):
        index = int(np.searchsorted(reached, k))
        if 0 < index < iin.size:
            transitions[k] = 0.5 * (iin[index - 1] + iin[index])
    widths = np.bincount(np.clip(code, 0, CODE_MAX), minlength=CODE_MAX + 1) * step
    missing = int(np.count_nonzero(widths == 0))

    found = np.flatnonzero(np.isfinite(transitions))
    if found.size < 2:
        raise ValueError("the sweep has fewer than two code transitions")
    first, last = int(found[0]), int(found[-1])
    lsb = (transitions[last] - transitions[first]) / (last - first)
    codes = np.arange(first, last + 1)
    line = transitions[first] + (codes - first) * lsb
    inl = (line - transitions[codes]) / lsb
    dnl = np.full(codes.size, np.nan)
    dnl[:-1] = widths[codes[:-1]] / lsb - 1.0
    return {
        "codes": codes,
        "transitions": transitions[codes],
        "inl": inl,
        "dnl": dnl,
        "lsb": lsb,
        "missing": missing,
        "inl_worst": float(np.nanmax(np.abs(inl))),
        "dnl_worst": float(np.nanmax(np.abs(dnl))) if codes.size > 1 else 0.0,
    }


# NOISE


def spectrum_arrays(freq, density):
    """A .noise spectrum as two checked arrays of equal length."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 2:
        raise ValueError("noise needs matching one-dimensional frequency and density arrays")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise ValueError("noise spectrum has non-finite values")
    return freq, density


def window_charge_variance(freq, density, window, f_low=1.0):
    """Variance of the charge that a current noise of one-sided density `density`
    (A/sqrt(Hz) at `freq`) puts through a rectangular window of `window` seconds.

    The window's response is window * sinc(f window). The density is interpolated
    log-log between the .noise points and integrated from f_low to the last point.
    """
    freq, density = spectrum_arrays(freq, density)
    if not np.all(np.diff(freq) > 0) or freq[0] <= 0:
        raise ValueError("noise frequencies must be positive and increasing")
    if np.any(density <= 0):
        raise ValueError("noise density must be positive")
    if window <= 0:
        raise ValueError("window must be positive")
    f_low = max(f_low, freq[0])
    knee = min(1.0 / window, freq[-1])
    low = np.geomspace(f_low, knee, 2000) if knee > f_low else np.array([f_low])
    high = np.arange(knee, freq[-1], 1.0 / (32.0 * window))
    grid = np.unique(np.concatenate([low, high, [freq[-1]]]))
    psd = np.exp(np.interp(np.log(grid), np.log(freq), 2.0 * np.log(density)))
    response = (window * np.sinc(grid * window)) ** 2
    return float(np.trapezoid(psd * response, grid))


def sampled_voltage_variance(freq, density, gain):
    """Input-referred variance of a voltage noise at an amplifier's output."""
    freq, density = spectrum_arrays(freq, density)
    if not gain > 0:
        raise ValueError("amplifier gain must be positive")
    return float(np.trapezoid(density**2, freq)) / gain**2
