"""pelosc behavioural model"""
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

BOLTZMANN = 1.380649e-23

# coil, a given part outside the IP, as the specification states it
COIL_INDUCTANCE = 10e-9
COIL_Q = 12.0


class ModelError(Exception):
    """A parameter or simulation result that the model cannot use."""


# Frequency

def frequency(c_tank, c_var, inductance=COIL_INDUCTANCE, q=COIL_Q):
    """f = sqrt(1 - 1/Q^2) / (2*pi*sqrt(L*(C_tank + C_var)))"""
    capacitance = c_tank + c_var
    if not capacitance > 0 or not inductance > 0 or not q > 1:
        raise ModelError(f"no resonance with C = {capacitance:g} F, L = {inductance:g} H, Q = {q:g}")
    return math.sqrt(1.0 - 1.0 / q**2) / (2.0 * math.pi * math.sqrt(inductance * capacitance))


def tank_capacitance(code, c_code0, bit_steps):
    """C_tank(code) = C_tank(0) + the step of every bank bit that the code sets."""
    if not 0 <= code < 2 ** len(bit_steps):
        raise ModelError(f"trim code {code} outside 0 to {2 ** len(bit_steps) - 1}")
    return c_code0 + sum(step for bit, step in enumerate(bit_steps) if code >> bit & 1)


def varactor_capacitance(vctrl, grid, values):
    """C_var(Vctrl) between the points of the grid on which it was simulated."""
    grid, values = np.asarray(grid, float), np.asarray(values, float)
    if len(grid) < 2 or len(grid) != len(values) or np.any(np.diff(grid) <= 0):
        raise ModelError("the varactor grid must rise and hold one value a point")
    if not grid[0] - 1e-9 <= vctrl <= grid[-1] + 1e-9:
        raise ModelError(f"Vctrl {vctrl:g} V outside the simulated grid {grid[0]:g} to {grid[-1]:g} V")
    return float(np.interp(vctrl, grid, values))


# Amplitude and duty cycle

def amplitude_error(v_os, vref):
    """Relative amplitude error -V_os/VREF.

    The loop holds the detector's gate minimum, VREF - A/2, at V_os instead of at zero,
    so A = 2*VREF - 2*V_os.
    """
    if not vref > 0:
        raise ModelError(f"VREF of {vref:g} V")
    return -v_os / vref


def quadrature(*terms):
    """Random terms added as root sum of squares."""
    return math.sqrt(sum(term * term for term in terms))


def duty_error(v_os, signal):
    """Duty-cycle shift asin(V_os/a)/pi of a threshold offset by V_os on a sine of amplitude a."""
    if not signal > 0 or abs(v_os) >= signal:
        raise ModelError(f"an offset of {v_os:g} V on a signal of {signal:g} V never crosses")
    return math.asin(v_os / signal) / math.pi


# Phase noise

def coil_conductance(freq, inductance=COIL_INDUCTANCE, q=COIL_Q):
    """Parallel loss conductance of a coil of series Q: 1/(omega*L*(Q + 1/Q))."""
    return 1.0 / (2.0 * math.pi * freq * inductance * (q + 1.0 / q))


def signal_power(amplitude, rp):
    """Ps = A^2/(2*Rp)"""
    return amplitude**2 / (2.0 * rp)


def loaded_q(rp, f0, inductance=COIL_INDUCTANCE):
    """QL of a parallel tank, Rp/(omega0*L)."""
    return rp / (2.0 * math.pi * f0 * inductance)


def noise_factor(input_noise, g_coil, g_rest, temperature):
    """F, all the noise current at the tank against the thermal noise of its loss.

    input_noise is the differential current noise (A^2/Hz) of every part but the coil,
    whose own thermal noise 4kT*G_coil is added here.
    """
    loss = 4.0 * BOLTZMANN * temperature * (g_coil + g_rest)
    if not loss > 0 or not input_noise > 0:
        raise ModelError(f"noise of {input_noise:g} A^2/Hz against a loss of {loss:g} A^2/Hz")
    return (input_noise + 4.0 * BOLTZMANN * temperature * g_coil) / loss


def leeson(offset, f0, noise_factor_value, power, quality, temperature):
    """L(df) = 10*log10[(2*F*k*T/Ps)*(1 + (f0/(2*QL*df))^2)] in dBc/Hz"""
    if min(offset, f0, noise_factor_value, power, quality, temperature) <= 0:
        raise ModelError("Leeson's equation needs positive quantities")
    spread = (f0 / (2.0 * quality * offset)) ** 2
    return 10.0 * math.log10(2.0 * noise_factor_value * BOLTZMANN * temperature / power
                             * (1.0 + spread))


# Waveforms

def phasor(time, signal, freq, cycles):
    """Complex amplitude of the fundamental over the last whole cycles of a record."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    period = 1.0 / freq
    start = time[-1] - cycles * period
    if cycles < 1 or start < time[0] - 1e-15:
        raise ModelError(f"the record holds fewer than {cycles} cycles at {freq:g} Hz")
    points = 400 * cycles
    grid = np.linspace(start, time[-1], points + 1)
    values = np.interp(grid, time, signal)
    rotation = np.exp(-2j * np.pi * freq * grid)
    return 2.0 / (grid[-1] - grid[0]) * np.trapezoid(values * rotation, grid)


def admittance(time, voltage, current, freq, cycles):
    """Conductance and capacitance of the fundamental, from a driven voltage and its current."""
    v = phasor(time, voltage, freq, cycles)
    if abs(v) == 0:
        raise ModelError("no drive at the fundamental")
    y = phasor(time, current, freq, cycles) / v
    return float(y.real), float(y.imag / (2.0 * math.pi * freq))


def crossing_amplitude(time, signal, freq, cycles):
    """Amplitude of the sine with the same slope where the signal crosses its mean.

    For a sine this is its amplitude; a clipped wave gives its steeper slope.
    """
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    start = time[-1] - cycles / freq
    if start < time[0]:
        raise ModelError(f"the record holds fewer than {cycles} cycles")
    inside = time >= start
    t, s = time[inside], signal[inside]
    level = np.trapezoid(s, t) / (t[-1] - t[0])
    slope = np.gradient(s, t)
    above = s > level
    index = np.nonzero(above[:-1] != above[1:])[0]
    if len(index) < 2 * cycles - 1:
        raise ModelError(f"{len(index)} crossings of the mean in {cycles} cycles")
    steepness = 0.5 * (np.abs(slope[index]) + np.abs(slope[index + 1]))
    return float(steepness.mean() / (2.0 * math.pi * freq))


def fit_tank(freqs, susceptances):
    """C and L of B = omega*C - 1/(omega*L), a least-squares fit over two or more frequencies."""
    freqs, susceptances = np.asarray(freqs, float), np.asarray(susceptances, float)
    if len(freqs) < 2 or len(freqs) != len(susceptances) or len(set(freqs)) != len(freqs):
        raise ModelError("the tank fit needs two or more distinct frequencies")
    omega = 2.0 * math.pi * freqs
    centre = float(np.sqrt(omega.min() * omega.max()))
    # scale both columns near one before the fit
    basis = np.column_stack([omega / centre, -centre / omega])
    (scaled_c, scaled_inverse_l), *_ = np.linalg.lstsq(basis, susceptances, rcond=None)
    capacitance, inverse_inductance = scaled_c / centre, scaled_inverse_l * centre
    inductance = math.inf if inverse_inductance <= 0 else 1.0 / inverse_inductance
    return float(capacitance), inductance


def balance(currents, conductances, g_load):
    """Where the driven circuit's conductance cancels the load's, by linear interpolation.

    Returns (current, weight, index): the point lies weight of the way from currents[index]
    to currents[index + 1].
    """
    net = np.asarray(conductances, float) + g_load
    for index in range(len(net) - 1):
        if net[index] >= 0 > net[index + 1] or net[index] <= 0 < net[index + 1]:
            weight = net[index] / (net[index] - net[index + 1])
            current = currents[index] + weight * (currents[index + 1] - currents[index])
            return float(current), float(weight), index
    raise ModelError(f"no current between {currents[0]:g} and {currents[-1]:g} A sustains the "
                     f"load of {g_load:g} S (net conductances {', '.join(f'{g:.3g}' for g in net)})")


def threshold(x, y, level):
    """Input at which a swept output crosses a level, linearly interpolated; exactly one crossing."""
    x, y = np.asarray(x, float), np.asarray(y, float) - level
    index = np.nonzero(np.sign(y[:-1]) * np.sign(y[1:]) <= 0)[0]
    index = [k for k in index if y[k] != y[k + 1]]
    if len(index) != 1:
        raise ModelError(f"{len(index)} crossings of {level:g} in the sweep, expected one")
    k = index[0]
    return float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


# Simulation results

NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


def read_table(path, columns, min_rows=1):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        return measure.load(path, columns, min_rows)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None


def read_values(path, names):
    """Values printed as 'name = number' in an ngspice log; each name exactly once."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no log {path}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if match and match[1].lower() in names:
            if match[1].lower() in found:
                raise ModelError(f"{path}: {match[1]} printed twice")
            if not NUMBER.match(match[2]) or not math.isfinite(float(match[2])):
                raise ModelError(f"{path}: {match[1]} = {match[2]} is not a number")
            found[match[1].lower()] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{path} lacks {', '.join(missing)}")
    return found


def read_noise(path):
    """Every 'name = number' of a printed noise plot, with the input-referred density in it."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no noise result {path}")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if not match or not NUMBER.match(match[2]) or not math.isfinite(float(match[2])):
            raise ModelError(f"{path}:{number}: garbled line {line[:60]!r}")
        found[match[1].lower()] = float(match[2])
    if "inoise_spectrum" not in found:
        raise ModelError(f"{path} lacks inoise_spectrum")
    return found
