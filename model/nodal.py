import dataclasses
import math

import numpy as np
from scipy import integrate, optimize

from .parameters import INPUT

HALF_POWER_DB = 10 * math.log10(0.5)
HARMONICS = range(2, 10)
SAMPLES_PER_PERIOD = 128
ANALYSED_PERIODS = 2
SETTLING_TIME_CONSTANTS = 25


# NODAL EQUATIONS

def transconductance(cell, frequency_hz):
    """G(s) = G (1 + s/wz) / (1 + s/wp), or G (1 + s/wz) / (1 + s/(Q wp) + (s/wp)^2) with pole_q."""
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    value = cell.transconductance_s * np.ones_like(s)
    if cell.zero_hz is not None:
        value = value * (1 + s / (2 * np.pi * cell.zero_hz))
    if cell.pole_hz is not None:
        ratio = s / (2 * np.pi * cell.pole_hz)
        if cell.pole_q is None:
            value = value / (1 + ratio)
        else:
            value = value / (1 + ratio / cell.pole_q + ratio ** 2)
    return value


def nodal_system(parameters, frequency_hz):
    """Y(s) and the current drive I(s) of a 1 V differential input, so that Y V = I.

    Shapes (frequencies, nodes, nodes) and (frequencies, nodes). Voltages, currents and node
    capacitances are all differential quantities."""
    topology = parameters.topology
    frequency = np.atleast_1d(np.asarray(frequency_hz, dtype=float))
    nodes = np.arange(topology.nodes)
    admittance = np.zeros((frequency.size, topology.nodes, topology.nodes), dtype=complex)
    drive = np.zeros((frequency.size, topology.nodes), dtype=complex)
    admittance[:, nodes, nodes] = 2j * np.pi * frequency[:, None] * np.asarray(parameters.capacitances_f)

    for cell in topology.cells:
        values = parameters.cell(cell.name)
        target = cell.target - 1
        admittance[:, target, target] += values.output_conductance_s
        current = cell.sign * transconductance(values, frequency)
        if cell.source == INPUT:
            drive[:, target] += current
        else:
            admittance[:, target, cell.source - 1] -= current
    return admittance, drive


def output_transimpedance(admittance):
    """Row of Y^-1 at the output node: output voltage per unit current into each node."""
    unit = np.zeros(admittance.shape[:-1], dtype=complex)
    unit[..., -1] = 1
    return np.linalg.solve(np.swapaxes(admittance, -1, -2), unit[..., None])[..., 0]


# GAIN AND CUTOFF

def response(parameters, frequency_hz):
    """Complex transfer from differential input to differential output."""
    admittance, drive = nodal_system(parameters, frequency_hz)
    voltages = np.linalg.solve(admittance, drive[..., None])[..., 0]
    return voltages[:, -1].reshape(np.shape(frequency_hz))


def gain_db(parameters, frequency_hz):
    return 20 * np.log10(np.abs(response(parameters, frequency_hz)))


def dc_gain_db(parameters):
    return float(gain_db(parameters, 0.0))


def cutoff_hz(parameters):
    """First frequency where the gain is half the DC power (-3.01 dB)."""
    target = dc_gain_db(parameters) + HALF_POWER_DB
    cells = [parameters.cell(name) for name in parameters.topology.names]
    scale = max(cell.transconductance_s for cell in cells) / (2 * np.pi * min(parameters.capacitances_f))

    # Step up by octaves from far below every natural frequency to bracket the crossing.
    low = scale * 1e-6
    if gain_db(parameters, low) <= target:
        raise ValueError(f"gain at {low:.3g} Hz is already below the half-power point")
    for _ in range(80):
        high = 2 * low
        if gain_db(parameters, high) < target:
            return optimize.brentq(lambda f: gain_db(parameters, f) - target, low, high,
                                   xtol=1e-12 * high, rtol=1e-12)
        low = high
    raise ValueError(f"no half-power point found below {high:.3g} Hz")


# NOISE

def output_noise_density(parameters, frequency_hz):
    """Output noise in V^2/Hz. Each cell's input-referred noise S(f) drives the node that the cell
    drives as a current of density |G(f)|^2 S(f); the cells are uncorrelated."""
    frequency = np.atleast_1d(np.asarray(frequency_hz, dtype=float))
    admittance, _ = nodal_system(parameters, frequency)
    transfer = output_transimpedance(admittance)
    density = np.zeros(frequency.size)
    for cell in parameters.topology.cells:
        values = parameters.cell(cell.name)
        voltage = values.noise_white_v2_per_hz * (1 + values.flicker_corner_hz / frequency)
        current = np.abs(transconductance(values, frequency)) ** 2 * voltage
        density += np.abs(transfer[:, cell.target - 1]) ** 2 * current
    return density.reshape(np.shape(frequency_hz))


def output_noise_uv(parameters, f_low, f_high):
    """Output noise in uV rms over f_low to f_high, integrated on a log frequency axis."""
    if not 0 < f_low < f_high:
        raise ValueError(f"need 0 < f_low < f_high, got {f_low} and {f_high}")
    power, _ = integrate.quad(lambda u: output_noise_density(parameters, math.exp(u)) * math.exp(u),
                              math.log(f_low), math.log(f_high), epsabs=0, epsrel=1e-8, limit=400)
    return math.sqrt(power) * 1e6


# OFFSET

def offset_sigma_mv(parameters):
    """Input-referred offset sigma in mV. Each cell's offset is a DC current G sigma into the node
    it drives; the output shares add as a root sum square and are divided by the DC gain."""
    admittance, _ = nodal_system(parameters, 0.0)
    transfer = output_transimpedance(admittance)[0]
    variance = 0.0
    for cell in parameters.topology.cells:
        values = parameters.cell(cell.name)
        variance += abs(transfer[cell.target - 1] * values.transconductance_s * values.offset_sigma_v) ** 2
    return math.sqrt(variance) / abs(response(parameters, 0.0)) * 1e3


# DISTORTION

def thd_dbc(parameters, amplitude_vpp, frequency_hz, at="output"):
    """THD of the differential output in dBc, harmonics 2 to 9.

    amplitude_vpp is differential peak to peak at the output (at="output": the input is scaled by
    the linear gain at frequency_hz) or at the input (at="input"). The nodal equations are solved
    in time with each cell's cubic term and output conductance. The pole and zero of G(s) and the
    offsets are left out, so only odd harmonics appear."""
    if at not in ("output", "input"):
        raise ValueError(f"at must be 'output' or 'input', got {at!r}")
    if not (amplitude_vpp > 0 and frequency_hz > 0):
        raise ValueError(f"amplitude and frequency must be positive, got {amplitude_vpp} and {frequency_hz}")
    topology = parameters.topology
    static = dataclasses.replace(parameters, overrides={
        name: {**parameters.overrides.get(name, {}), "pole_hz": None, "zero_hz": None}
        for name in topology.names})
    amplitude = amplitude_vpp / 2
    if at == "output":
        amplitude /= abs(response(static, frequency_hz))

    # Cell and node arrays
    cells = [static.cell(cell.name) for cell in topology.cells]
    sources = np.array([cell.source for cell in topology.cells])
    incidence = np.zeros((topology.nodes, len(cells)))
    conductance = np.zeros(topology.nodes)
    for index, cell in enumerate(topology.cells):
        incidence[cell.target - 1, index] = cell.sign
        conductance[cell.target - 1] += cells[index].output_conductance_s
    gains = np.array([cell.transconductance_s for cell in cells])
    cubic = np.array([cell.cubic_per_v2 for cell in cells])
    capacitance = np.asarray(static.capacitances_f, dtype=float)
    omega = 2 * np.pi * frequency_hz

    def slope(time, voltages):
        sensed = np.concatenate(([amplitude * np.sin(omega * time)], voltages))[sources]
        currents = incidence @ (gains * sensed * (1 - cubic * sensed ** 2))
        return (currents - conductance * voltages) / capacitance

    # Settling from the linear steady state
    admittance, _ = nodal_system(static, 0.0)
    state = -admittance[0].real / capacitance[:, None]
    decay = -np.linalg.eigvals(state).real.max()
    if decay <= 0:
        raise ValueError("the linearised nodal equations are not stable")
    admittance, drive = nodal_system(static, frequency_hz)
    phasors = np.linalg.solve(admittance[0], drive[0])
    start = (amplitude * phasors).imag
    period = 1 / frequency_hz
    settling = math.ceil(SETTLING_TIME_CONSTANTS / decay / period)

    # Whole periods after settling
    samples = SAMPLES_PER_PERIOD * ANALYSED_PERIODS
    times = (settling + np.arange(samples) / SAMPLES_PER_PERIOD) * period
    solution = integrate.solve_ivp(slope, (0, times[-1]), start, method="DOP853", t_eval=times,
                                   rtol=1e-10, atol=1e-12 * amplitude, max_step=period / 16)
    if not solution.success:
        raise RuntimeError(f"time-domain solution failed: {solution.message}")
    spectrum = np.abs(np.fft.rfft(solution.y[-1]))
    fundamental = spectrum[ANALYSED_PERIODS]
    harmonics = spectrum[[ANALYSED_PERIODS * order for order in HARMONICS]]
    return 10 * math.log10(np.sum(harmonics ** 2) / fundamental ** 2)
