import dataclasses
import math

import numpy
from scipy import integrate, optimize

from .ota import Dynamics, ModelError

BOLTZMANN = 1.380649e-23
HARMONICS = range(2, 10)
STEP = 1e-6  # V, for the numerical Jacobian
STATIC = Dynamics(lag=1.0, lead=1.0, input_capacitance=0.0, output_capacitance=0.0)

# the four OTAs: where their inputs and outputs sit among the nodes sourcep, sourcen, xp, xn, yp, yn
SOURCE_P, SOURCE_N, XP, XN, YP, YN = range(6)
INPUTS = ((SOURCE_P, SOURCE_N), (YP, YN), (XP, XN), (YP, YN))
OUTPUTS = ((XP, XN), (XN, XP), (YP, YN), (YN, YP))
NAMES = ("ota_in", "ota_fb", "ota_fwd", "ota_q")


@dataclasses.dataclass(frozen=True)
class Nodes:
    """Capacitance of the two integrating nodes in F, as drawn: to ground on each side, and between the two sides."""

    grounded_x: float
    floating_x: float
    grounded_y: float
    floating_y: float


@dataclasses.dataclass
class Record:
    time: numpy.ndarray
    state: numpy.ndarray  # time by (xp, xn, yp, yn)
    frequency: float
    periods: int

    @property
    def output(self):
        return self.state[:, 2] - self.state[:, 3]

    def spectrum(self, signal):
        """Peak amplitude of each harmonic over the whole periods of the record, index 1 the fundamental."""
        bins = numpy.fft.rfft(signal) / len(signal)
        amplitudes = 2 * numpy.abs(bins[::self.periods])
        amplitudes[0] /= 2
        return amplitudes

    def thd_db(self):
        amplitudes = self.spectrum(self.output)
        distortion = math.sqrt(sum(amplitudes[harmonic] ** 2 for harmonic in HARMONICS))
        return 20 * math.log10(distortion / amplitudes[1])

    def common_mode(self, node):
        """Spectrum of the common mode of node x or y."""
        first = {"x": 0, "y": 2}[node]
        return self.spectrum((self.state[:, first] + self.state[:, first + 1]) / 2)


class Filter:
    """The biquad of four equal OTAs on nodes x and y, both sides of each node a state.

    C dv/dt = i(u, v) on the nodes v = (xp, xn, yp, yn), with the OTAs wired as in the filter:
      ota_in  inputs source,  outputs x
      ota_fb  inputs y,       outputs x crossed
      ota_fwd inputs x,       outputs y
      ota_q   inputs y,       outputs y crossed
    Each OTA sees its inputs through its lag, u = w + (lead / lag) (v - w) with lag dw/dt = v - w, one w for each
    of its two inputs. The wells of ota_fb, ota_fwd and ota_q load the node that drives them, and every OTA
    terminal adds its capacitance to its node. The 10 kohm source resistors drop about a nanovolt of well
    current and are left out.
    """

    def __init__(self, ota, nodes, reference, temperature, source_resistance=10e3):
        self.ota = ota
        self.dynamics = ota.dynamics or STATIC
        self.nodes = nodes
        self.reference = reference
        self.temperature = temperature
        self.source_resistance = source_resistance
        self.capacitance = self.node_matrix()
        self.inverse = numpy.linalg.inv(self.capacitance)
        self.rest = self.solve_rest()

    def node_matrix(self):
        terminals = numpy.zeros(6)
        for inputs, outputs in zip(INPUTS, OUTPUTS):
            terminals[list(inputs)] += self.dynamics.input_capacitance
            terminals[list(outputs)] += self.dynamics.output_capacitance
        matrix = numpy.diag(terminals[XP:])
        for first, grounded, floating in ((0, self.nodes.grounded_x, self.nodes.floating_x), (2, self.nodes.grounded_y, self.nodes.floating_y)):
            matrix[first:first + 2, first:first + 2] += [[grounded + floating, -floating], [-floating, grounded + floating]]
        return matrix

    def node_currents(self, nodes, lagged):
        """Currents into xp, xn, yp, yn, for each row of nodes (all six voltages) and lagged (the two inputs seen by
        each OTA), both as arrays of rows."""
        nodes, lagged = numpy.atleast_2d(nodes), lagged.reshape(-1, 4, 2)
        outputs = nodes[:, numpy.array(OUTPUTS)]
        into = self.ota(lagged[..., 0].ravel(), lagged[..., 1].ravel(), outputs[..., 0].ravel(), outputs[..., 1].ravel())
        into = into.reshape(len(nodes), 4, 4)
        currents = numpy.zeros((len(nodes), 6))
        for index, ((positive, negative), (well_p, well_n)) in enumerate(zip(OUTPUTS, INPUTS)):
            currents[:, positive] += into[:, index, 0]
            currents[:, negative] += into[:, index, 1]
            currents[:, well_p] -= into[:, index, 2]
            currents[:, well_n] -= into[:, index, 3]
        return currents[:, XP:]

    def derivatives(self, states, sources_p, sources_n):
        """d/dt of (xp, xn, yp, yn, then w of each OTA's two inputs), for each row of states and its sources."""
        states = numpy.atleast_2d(states)
        sources = numpy.broadcast_to(numpy.stack([sources_p, sources_n], axis=-1), (len(states), 2))
        nodes = numpy.concatenate([sources, states[:, :4]], axis=1)
        seen = nodes[:, numpy.array(INPUTS)]
        held = states[:, 4:].reshape(-1, 4, 2)
        share = self.dynamics.lead / self.dynamics.lag
        lagged = held + share * (seen - held)
        return numpy.concatenate([self.node_currents(nodes, lagged) @ self.inverse.T,
                                  ((seen - held) / self.dynamics.lag).reshape(len(states), -1)], axis=1)

    def derivative(self, state, source_p, source_n):
        return self.derivatives(state, source_p, source_n)[0]

    def solve_rest(self):
        def residual(voltages):
            nodes = numpy.concatenate([[self.reference] * 2, voltages])
            return self.node_currents(nodes, nodes[numpy.array(INPUTS)])[0] * 1e9

        found = optimize.root(residual, numpy.full(4, self.reference), method="hybr", options={"xtol": 1e-12})
        if not found.success:
            raise ModelError(f"the model has no operating point near {self.reference:g} V: {found.message}")
        nodes = numpy.concatenate([[self.reference] * 2, found.x])
        return numpy.concatenate([found.x, nodes[numpy.array(INPUTS)].ravel()])

    def jacobian(self, state, source_p, source_n):
        """d derivative / d state, and d derivative / d (source_p - source_n) with the source common mode held.

        Central differences, every perturbed state in one call of the OTA.
        """
        steps = STEP * numpy.eye(len(state))
        states = numpy.concatenate([state + steps, state - steps, [state, state]])
        half = STEP / 2 * numpy.array([0.0] * (2 * len(state)) + [1.0, -1.0])
        found = self.derivatives(states, source_p + half, source_n - half)
        matrix = (found[:len(state)] - found[len(state):2 * len(state)]).T / (2 * STEP)
        drive = (found[-2] - found[-1]) / (2 * STEP)
        return matrix, drive

    def transfer(self, frequencies, injection="source"):
        """yp - yn per volt of differential source, or per ampere of a current vector into (xp, xn, yp, yn)."""
        matrix, drive = self.jacobian(self.rest, self.reference, self.reference)
        if not (isinstance(injection, str) and injection == "source"):
            drive = numpy.concatenate([self.inverse @ numpy.asarray(injection, dtype=float), numpy.zeros(8)])
        readout = numpy.zeros(len(self.rest))
        readout[2], readout[3] = 1, -1
        identity = numpy.eye(len(self.rest))
        return numpy.array([readout @ numpy.linalg.solve(2j * math.pi * frequency * identity - matrix, drive)
                            for frequency in numpy.atleast_1d(frequencies)])

    def response(self, frequencies):
        return self.transfer(frequencies)

    def f3db(self):
        """-3 dB frequency of the linearised response, found between 1 Hz and 10 kHz."""
        edge = abs(self.response([1.0])[0]) / math.sqrt(2)
        frequencies = numpy.geomspace(1, 1e4, 201)
        below = numpy.nonzero(numpy.abs(self.response(frequencies)) < edge)[0]
        if len(below) == 0:
            raise ModelError("the model's response does not fall by 3 dB up to 10 kHz")
        gap = lambda logarithm: abs(self.response([10**logarithm])[0]) - edge
        return 10 ** optimize.brentq(gap, math.log10(frequencies[below[0] - 1]), math.log10(frequencies[below[0]]), xtol=1e-9)

    def record(self, amplitude, frequency, periods, settling_periods=2, points=256):
        """States over whole periods of a differential source sine of the given peak, after settling from rest."""
        start = settling_periods / frequency
        stop = start + periods / frequency
        samples = start + numpy.arange(periods * points) / (points * frequency)

        def derivative(time, state):
            drive = amplitude / 2 * math.sin(2 * math.pi * frequency * time)
            return self.derivative(state, self.reference + drive, self.reference - drive)

        def jacobian(time, state):
            return self.jacobian(state, self.reference, self.reference)[0]

        solution = integrate.solve_ivp(derivative, (0, stop), self.rest, method="Radau", t_eval=samples, rtol=1e-9,
                                       atol=1e-12, jac=jacobian)
        if not solution.success:
            raise ModelError(f"the model's integration failed: {solution.message}")
        return Record(solution.t, solution.y[:4].T, frequency, periods)

    def at_level(self, level, frequency, periods, settling_periods=2):
        """A record whose differential output sine is level peak to peak, the source set by up to two corrections."""
        amplitude = level / 2 / abs(self.response([frequency])[0])
        for _ in range(3):
            record = self.record(amplitude, frequency, periods, settling_periods)
            reached = 2 * record.spectrum(record.output)[1]
            if abs(reached / level - 1) < 1e-3:
                break
            amplitude *= level / reached
        return record

    def output_noise(self, frequency, ota_density, low=1.0, high=150.0, points=400):
        """RMS differential output noise from low to high, from the OTAs' differential current noise and the source
        resistors, with its density on a log grid. ota_density is of outp - outn of one OTA, in A/rtHz."""
        grid = numpy.geomspace(low, high, points)
        if grid[0] < frequency[0] or grid[-1] > frequency[-1]:
            raise ModelError(f"the noise density from {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
        density = numpy.exp(numpy.interp(numpy.log(grid), numpy.log(frequency), numpy.log(ota_density)))
        power = numpy.zeros(points)

        # each OTA's outp - outn, half into its positive output and half out of its negative one
        for positive, negative in OUTPUTS:
            injection = numpy.zeros(4)
            injection[positive - XP], injection[negative - XP] = 0.5, -0.5
            power += numpy.abs(self.transfer(grid, injection)) ** 2 * density**2
        kelvin = self.temperature + 273.15
        power += 2 * 4 * BOLTZMANN * kelvin * self.source_resistance * numpy.abs(self.response(grid)) ** 2
        return math.sqrt(integrate.trapezoid(power, grid)), grid, numpy.sqrt(power)
