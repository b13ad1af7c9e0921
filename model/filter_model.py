# ----------------------------------------------------------------------
# filter_model.py  state equations of the elliptic ladder
# ----------------------------------------------------------------------
import numpy as np
from numpy.polynomial import polynomial
from scipy.integrate import solve_ivp

from measure import noise, response, spectrum
from measure.wrdata import MeasurementError

# Filter nodes: 1 to 3 are the ladder's capacitor nodes (node 1 is the
# input), 4 is the output into the ADC. Every voltage and current is
# differential, P less N, and a current is counted into the node.
NODES = 4
INPUT = 0
OUTPUT = 3

FIT_BELOW_HZ = 20e6
POLYNOMIAL_DEGREE = 7
FIT_FRACTION = 0.9
SWING_LIMIT_V = 0.5


# ----------------------------------------------------------------------
# Parameters of one block
# ----------------------------------------------------------------------

def conductance_and_capacitance(frequency, admittance):
    """G and C of Y = G + j w C, fitted to each entry below FIT_BELOW_HZ.

    G is the real part at the lowest frequency, C the least-squares slope
    of the imaginary part against w.
    """
    frequency = np.asarray(frequency, dtype=float)
    inside = frequency <= FIT_BELOW_HZ
    if np.count_nonzero(inside) < 4:
        raise MeasurementError("too few admittance points to fit G and C")
    omega = 2 * np.pi * frequency[inside]
    conductance = admittance[0].real
    capacitance = np.einsum("f,fmd->md", omega, admittance[inside].imag) / np.sum(omega ** 2)
    return conductance, capacitance


class Block:
    """Small-signal admittance, large-signal transfer and noise of one integrator.

    ports lists the filter node of each port, own node first. transfer is a
    pair (v, currents[port, point]): the current into the block at each port
    over a sweep of the own node's differential voltage v. Without a transfer
    or a noise density the block serves the small-signal response alone.
    """

    def __init__(self, name, ports, frequency, admittance, transfer=None, noise_frequency=None,
                 noise_density=None):
        self.name = name
        self.ports = list(ports)
        count = len(self.ports)
        if admittance.shape[1:] != (count, count):
            raise MeasurementError(f"{name}: admittance is not {count} by {count}")
        self.conductance, self.capacitance = conductance_and_capacitance(frequency, admittance)

        self.polynomials = None
        self.fit_residual = 0.0
        if transfer is not None:
            self.fit(*transfer)

        self.noise_frequency = self.noise_density = None
        if noise_frequency is not None:
            self.noise_frequency = np.asarray(noise_frequency, dtype=float)
            self.noise_density = np.asarray(noise_density, dtype=float)
            if self.noise_density.shape != (count, len(self.noise_frequency)):
                raise MeasurementError(f"{name}: one noise density per port expected")

    def fit(self, voltage, currents):
        # A node whose loop gives way folds back in voltage; the fit then
        # misses the points by far, and the residual says so.
        voltage = np.asarray(voltage, dtype=float)
        currents = np.asarray(currents, dtype=float)
        self.swing = min(FIT_FRACTION * min(-voltage.min(), voltage.max()), SWING_LIMIT_V)
        if self.swing <= 0:
            raise MeasurementError(f"{name}: the sweep does not cross zero")
        inside = np.abs(voltage) <= self.swing
        self.polynomials = np.array([polynomial.polyfit(voltage[inside], current[inside], POLYNOMIAL_DEGREE)
                                     for current in currents])

        # The linear term is left out of the large-signal part, because the
        # small-signal conductance already carries it.
        self.higher = self.polynomials.copy()
        self.higher[:, :2] = 0.0
        fitted = np.array([polynomial.polyval(voltage[inside], coefficients) for coefficients in self.polynomials])
        self.fit_residual = float(np.max(np.abs(fitted - currents[:, inside]))
                                  / np.max(np.abs(currents[:, inside])))

    def nonlinear_current(self, own_voltage):
        """Current into the block at each port beyond its small-signal part."""
        if self.polynomials is None:
            raise MeasurementError(f"{self.name}: no large-signal transfer was simulated")
        if np.any(np.abs(own_voltage) > self.swing):
            raise MeasurementError(f"{self.name}: node swing of {np.max(np.abs(own_voltage)):.3f} V "
                                   f"is beyond the fitted {self.swing:.3f} V")
        return np.array([polynomial.polyval(own_voltage, coefficients) for coefficients in self.higher])


# ----------------------------------------------------------------------
# The filter
# ----------------------------------------------------------------------

class FilterModel:
    """The ladder as node equations built from every block port on each node.

        C dv/dt + G v + n(v) = b i_in
        i_out = (g_adc + c_adc d/dt) v_4

    G and C sum every block's port admittances onto the nodes they sit on,
    with the source on node 1, the wiring of each node and the ADC on node 4.
    n(v) holds the blocks' higher-order terms.
    """

    def __init__(self, blocks, shunts, adc):
        """shunts: {node: (g, c)} per side; adc: (g, c) per side."""
        self.blocks = blocks
        self.adc = adc
        self.conductance = np.zeros((NODES, NODES))
        self.capacitance = np.zeros((NODES, NODES))
        for block in blocks:
            index = np.array(block.ports) - 1
            self.conductance[np.ix_(index, index)] += block.conductance
            self.capacitance[np.ix_(index, index)] += block.capacitance

        # A shunt g from each side to a fixed voltage takes g v of P less N.
        for node, (conductance, capacitance) in shunts.items():
            self.conductance[node - 1, node - 1] += conductance
            self.capacitance[node - 1, node - 1] += capacitance
        self.conductance[OUTPUT, OUTPUT] += adc[0]
        self.capacitance[OUTPUT, OUTPUT] += adc[1]
        self.inverse_capacitance = np.linalg.inv(self.capacitance)

    # ------------------------------------------------------------------
    # Small signal
    # ------------------------------------------------------------------
    def node_transfer(self, frequency):
        """Output current per unit current injected at each node, [f, node]."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        admittance = self.conductance[None] + s[:, None, None] * self.capacitance[None]
        inverse = np.linalg.inv(admittance)
        load = self.adc[0] + s * self.adc[1]
        return load[:, None] * inverse[:, OUTPUT, :]

    def gain_db(self, frequency):
        return 20 * np.log10(np.abs(self.node_transfer(frequency)[:, INPUT]))

    def edge_hz(self, frequency):
        return response.passband_edge(frequency, self.gain_db(frequency))

    def node_voltages(self, frequency):
        """Differential node voltages per unit input current, [f, node]."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        admittance = self.conductance[None] + s[:, None, None] * self.capacitance[None]
        return np.linalg.inv(admittance)[:, :, INPUT]

    def time_constants(self):
        """Each node's capacitance over the transconductance of its integrator onto a neighbour."""
        return {block.name: self.capacitance[block.ports[0] - 1, block.ports[0] - 1]
                / abs(block.conductance[1, 0]) for block in self.blocks}

    # ------------------------------------------------------------------
    # Noise
    # ------------------------------------------------------------------
    def input_noise_density(self, frequency, blocks=None):
        """Input-referred noise current density; every block port is taken as an independent source."""
        frequency = np.asarray(frequency, dtype=float)
        transfer = np.abs(self.node_transfer(frequency))
        power = np.zeros(len(frequency))
        for block in self.blocks if blocks is None else blocks:
            if block.noise_density is None:
                raise MeasurementError(f"{block.name}: no noise was simulated")
            for port, node in enumerate(block.ports):
                density = np.interp(np.log(frequency), np.log(block.noise_frequency), block.noise_density[port])
                power += (density * transfer[:, node - 1]) ** 2
        return np.sqrt(power) / transfer[:, INPUT]

    def input_noise_rms(self, low_hz=10e3, high_hz=4.2e6, points=400, blocks=None):
        frequency = np.geomspace(low_hz, high_hz, points)
        return noise.integrated_rms(frequency, self.input_noise_density(frequency, blocks), low_hz, high_hz)

    def input_noise_by_block(self):
        return {block.name: self.input_noise_rms(blocks=[block]) for block in self.blocks}

    # ------------------------------------------------------------------
    # Large signal
    # ------------------------------------------------------------------
    def fit_residual(self):
        """Largest miss of a block's polynomials, as a fraction of the block's largest port current."""
        return max(block.fit_residual for block in self.blocks)

    def nonlinear_current(self, voltage):
        current = np.zeros(NODES)
        for block in self.blocks:
            own = voltage[block.ports[0] - 1]
            terms = block.nonlinear_current(own)
            for port, node in enumerate(block.ports):
                current[node - 1] += terms[port]
        return current

    def tone(self, amplitude, frequency_hz, periods=8, points_per_period=256):
        """Output current of a tone of the given peak input, from rest."""
        drive = np.zeros(NODES)
        drive[INPUT] = 1.0

        def slope(time, voltage):
            source = amplitude * np.sin(2 * np.pi * frequency_hz * time)
            return self.inverse_capacitance @ (drive * source - self.conductance @ voltage
                                               - self.nonlinear_current(voltage))

        span = periods / frequency_hz
        times = np.arange(periods * points_per_period + 1) * span / (periods * points_per_period)
        solution = solve_ivp(slope, (0.0, span), np.zeros(NODES), method="LSODA", t_eval=times,
                             rtol=1e-10, atol=1e-13, max_step=span / (periods * 64))
        if not solution.success:
            raise MeasurementError(f"tone of {amplitude:g} A did not integrate: {solution.message}")
        voltage = solution.y
        rates = np.array([slope(time, voltage[:, k]) for k, time in enumerate(solution.t)]).T
        output = self.adc[0] * voltage[OUTPUT] + self.adc[1] * rates[OUTPUT]
        return solution.t, output

    def thd_dbc(self, amplitude, frequency_hz, periods=8, measured=4):
        time, output = self.tone(amplitude, frequency_hz, periods)
        return spectrum.thd_dbc(time, output, frequency_hz, measured)

    def full_scale(self, frequency_hz, limit_dbc=-40.0, low=0.1e-6, high=60e-6, steps=14):
        """Peak input at which the distortion reaches limit_dbc, by bisection in log amplitude."""
        def distortion(amplitude):
            try:
                return self.thd_dbc(amplitude, frequency_hz)
            except MeasurementError:
                return np.inf

        if distortion(low) >= limit_dbc:
            raise MeasurementError(f"distortion reaches {limit_dbc} dBc below {low:g} A")
        if distortion(high) < limit_dbc:
            raise MeasurementError(f"distortion stays under {limit_dbc} dBc up to {high:g} A")
        for _ in range(steps):
            middle = np.sqrt(low * high)
            if distortion(middle) < limit_dbc:
                low = middle
            else:
                high = middle
        return np.sqrt(low * high)

    def dynamic_range_db(self, frequency_hz, limit_dbc=-40.0):
        """Full-scale input (rms) over the input-referred noise, 10 kHz to 4.2 MHz."""
        full_scale = self.full_scale(frequency_hz, limit_dbc)
        return 20 * np.log10(full_scale / np.sqrt(2) / self.input_noise_rms()), full_scale
