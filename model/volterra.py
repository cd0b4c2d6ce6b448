"""Harmonic distortion by the nonlinear current method.

The method is that of High-Frequency Distortion Analysis of Analog Integrated
Circuits (Wambacq et al.), Section III. The circuit is linearised at its
operating point. With a sine of phasor X at w on the inputs, a control voltage
x(t) = Re(X exp(jwt)) makes a device's second-order term K x_a x_b inject
K X_a X_b / 2 at 2w, and its third-order term K x_a x_b x_c inject
K X_a X_b X_c / 4 at 3w. At 3w the second-order terms also mix the first-order
responses with the second-order ones, K (X1_a X2_b + X2_a X1_b) / 2. The
injected currents see a linear network, so the output is the sum over them
(equation 25 of that paper), which gives every device's and every
coefficient's share.
"""

import warnings
from dataclasses import dataclass

import numpy as np
import scipy.linalg

from .devices import MAIN_TERMINAL, REFERENCE, controls, term_name
from .netlist import KIT_DEVICES


class ModelError(ValueError):
    """A circuit that the model can't solve."""


@dataclass
class Contribution:
    device: str
    term: str
    order: int          # 2 or 3
    mixing: bool        # a second-order term mixed with the second-order response
    phasor: complex     # output voltage phasor of this source alone


class LinearCircuit:
    """Modified nodal analysis of the linearised circuit."""

    def __init__(self, elements, admittance, inputs):
        self.elements = elements
        self.admittance = admittance
        self.inputs = inputs
        nodes = sorted({node for element in elements for node in element.nodes if node != "0"})
        self.index = {node: k for k, node in enumerate(nodes)}
        self.branches = [e for e in elements if e.kind in ("v", "l")]
        self.size = len(nodes) + len(self.branches)
        for element in elements:
            if element.kind in KIT_DEVICES and element.name not in admittance:
                raise ModelError(f"{element.name} has no small-signal parameters")

    def node(self, name):
        return self.index.get(name) if name != "0" else None

    def matrix(self, frequency):
        omega = 2 * np.pi * frequency
        y = np.zeros((self.size, self.size), dtype=complex)

        def stamp(a, b, value):
            i, j = self.node(a), self.node(b)
            if i is not None:
                y[i, i] += value
            if j is not None:
                y[j, j] += value
            if i is not None and j is not None:
                y[i, j] -= value
                y[j, i] -= value

        for element in self.elements:
            if element.kind == "r":
                stamp(*element.nodes, 1 / element.value)
            elif element.kind == "c":
                stamp(*element.nodes, 1j * omega * element.value)
            elif element.kind in KIT_DEVICES:
                conductance, capacitance = self.admittance[element.name]
                device = conductance + 1j * omega * capacitance
                rows = [self.node(node) for node in element.nodes]
                for a, i in enumerate(rows):
                    for b, j in enumerate(rows):
                        if i is not None and j is not None:
                            y[i, j] += device[a, b]

        base = len(self.index)
        for k, element in enumerate(self.branches):
            row = base + k
            plus, minus = (self.node(node) for node in element.nodes)
            if plus is not None:
                y[plus, row] += 1
                y[row, plus] += 1
            if minus is not None:
                y[minus, row] -= 1
                y[row, minus] -= 1
            if element.kind == "l":
                y[row, row] -= 1j * omega * element.value
        return y

    def factor(self, frequency):
        """LU factors of the nodal matrix at one frequency, for solves of the system and of its transpose."""
        matrix = self.matrix(frequency)
        if not np.all(np.isfinite(matrix)):
            raise ModelError(f"the nodal matrix at {frequency:g} Hz is not finite")

        # Check the pivots here, because lu_factor only warns on a singular matrix.
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", scipy.linalg.LinAlgWarning)
            factors = scipy.linalg.lu_factor(matrix, check_finite=False)
        if np.any(np.diag(factors[0]) == 0):
            raise ModelError(f"the nodal matrix at {frequency:g} Hz is singular")
        return factors

    def solve(self, factors, rhs, transposed=False):
        """Solution of Y x = rhs, or of Y^T x = rhs for the adjoint, from the factors of Y."""
        return scipy.linalg.lu_solve(factors, rhs, trans=1 if transposed else 0, check_finite=False)

    def excitation(self, inputs=None):
        inputs = self.inputs if inputs is None else inputs
        rhs = np.zeros(self.size, dtype=complex)
        base = len(self.index)
        for k, element in enumerate(self.branches):
            rhs[base + k] = inputs.get(element.name, 0.0)
        return rhs

    def voltage(self, solution, node):
        k = self.node(node)
        return 0.0 if k is None else solution[k]


class Distortion:
    """First-, second- and third-order responses of a circuit and their sources."""

    def __init__(self, circuit, coefficients, output):
        self.circuit = circuit
        self.coefficients = coefficients
        self.output = output
        self.devices = [e for e in circuit.elements if e.kind in KIT_DEVICES and e.name in coefficients]

    def control_phasors(self, solution, device):
        reference = self.circuit.voltage(solution, device.nodes[REFERENCE[device.kind]])
        return np.array([self.circuit.voltage(solution, device.nodes[j]) - reference
                         for j in controls(device.kind)])

    def injection(self, device, current):
        """Right-hand side of a current i flowing through the device from its main terminal to its reference."""
        rhs = np.zeros(self.circuit.size, dtype=complex)
        main = self.circuit.node(device.nodes[MAIN_TERMINAL[device.kind]])
        reference = self.circuit.node(device.nodes[REFERENCE[device.kind]])
        if main is not None:
            rhs[main] -= current
        if reference is not None:
            rhs[reference] += current
        return rhs

    def output_of(self, solution):
        plus, minus = self.output
        return self.circuit.voltage(solution, plus) - self.circuit.voltage(solution, minus)

    def adjoint(self, factors):
        """Output sensitivity to a current injected at each node, from the transposed system."""
        selector = np.zeros(self.circuit.size, dtype=complex)
        plus, minus = (self.circuit.node(node) for node in self.output)
        if plus is not None:
            selector[plus] = 1
        if minus is not None:
            selector[minus] = -1
        return self.circuit.solve(factors, selector, transposed=True)

    def first_order(self, frequency, inputs=None, factors=None):
        circuit = self.circuit
        factors = circuit.factor(frequency) if factors is None else factors
        return circuit.solve(factors, circuit.excitation(inputs))

    def second_order(self, frequency, products):
        """Response at one second-order frequency to every device's second-order current.

        products(device, powers) gives the phasor of the monomial at that frequency.
        """
        factors = self.circuit.factor(frequency)
        adjoint = self.adjoint(factors)
        rhs = np.zeros(self.circuit.size, dtype=complex)
        contributions = []
        for device in self.devices:
            for powers, value in self.coefficients[device.name].items():
                if sum(powers) == 2:
                    injected = self.injection(device, value * products(device, powers))
                    rhs += injected
                    contributions.append(Contribution(device.name, term_name(device.kind, powers), 2, False,
                                                      adjoint @ injected))
        return self.circuit.solve(factors, rhs), contributions

    def third_order(self, frequency, cubic, mixed):
        """Output at one third-order frequency, with each source's part.

        cubic(device, powers) is the phasor of a third-order monomial and
        mixed(device, powers) that of a second-order monomial whose factors
        come from the first- and second-order responses.
        """
        adjoint = self.adjoint(self.circuit.factor(frequency))
        contributions = []
        for device in self.devices:
            for powers, value in self.coefficients[device.name].items():
                order = sum(powers)
                if order == 3:
                    current, mixing = value * cubic(device, powers), False
                elif order == 2:
                    current, mixing = value * mixed(device, powers), True
                else:
                    continue
                contributions.append(Contribution(device.name, term_name(device.kind, powers), 3, mixing,
                                                  adjoint @ self.injection(device, current)))
        return contributions

    def analyse(self, frequency):
        """Fundamental, second and third harmonic at the output, with each source's part."""
        first = self.first_order(frequency)
        x1 = {device.name: self.control_phasors(first, device) for device in self.devices}

        # second harmonic, from X_a X_b / 2
        second, contributions2 = self.second_order(
            2 * frequency, lambda device, powers: monomial(x1[device.name], powers) / 2)
        x2 = {device.name: self.control_phasors(second, device) for device in self.devices}

        # third harmonic, from X_a X_b X_c / 4 and (X1_a X2_b + X2_a X1_b) / 2
        contributions3 = self.third_order(
            3 * frequency,
            lambda device, powers: monomial(x1[device.name], powers) / 4,
            lambda device, powers: mixed_product(x1[device.name], x2[device.name], powers) / 2)
        contributions = contributions2 + contributions3
        return Result(frequency, self.output_of(first),
                      sum(c.phasor for c in contributions2), sum(c.phasor for c in contributions3),
                      contributions)

    def intermodulation(self, low, high):
        """Fundamental at low and the third-order product at 2 low - high, for two equal tones.

        The tones have the inputs' phasors. A third-order monomial gives
        (A_a A_b B*_c + A_a B*_b A_c + B*_a A_b A_c) / 4 at 2 w1 - w2, and a
        second-order one mixes the responses at 2 w1 and at w1 - w2 with B* and A.
        """
        a = {}
        b = {}
        first_low = self.first_order(low)
        first_high = self.first_order(high)
        for device in self.devices:
            a[device.name] = self.control_phasors(first_low, device)
            b[device.name] = np.conj(self.control_phasors(first_high, device))

        # second-order responses at 2 w1 and w1 - w2
        sum_response, _ = self.second_order(
            2 * low, lambda device, powers: monomial(a[device.name], powers) / 2)
        difference_response, _ = self.second_order(
            low - high, lambda device, powers: mixed_product(a[device.name], b[device.name], powers) / 2)
        at_sum = {d.name: self.control_phasors(sum_response, d) for d in self.devices}
        at_difference = {d.name: self.control_phasors(difference_response, d) for d in self.devices}

        def cubic(device, powers):
            factors = [k for k, power in enumerate(powers) for _ in range(power)]
            total = 0
            for slot in range(3):
                total += np.prod([b[device.name][k] if i == slot else a[device.name][k]
                                  for i, k in enumerate(factors)])
            return total / 4

        def mixed(device, powers):
            name = device.name
            return (mixed_product(at_sum[name], b[name], powers)
                    + mixed_product(at_difference[name], a[name], powers)) / 2

        contributions = self.third_order(2 * low - high, cubic, mixed)
        return Result(low, self.output_of(first_low), 0, sum(c.phasor for c in contributions), contributions)


def monomial(phasors, powers):
    return np.prod(phasors ** np.array(powers))


def mixed_product(first, second, powers):
    """Sum of a second-order monomial's two products with one factor from each set of phasors."""
    indices = [k for k, power in enumerate(powers) for _ in range(power)]
    a, b = indices
    return first[a] * second[b] + second[a] * first[b]


@dataclass
class Result:
    frequency: float
    fundamental: complex
    second: complex
    third: complex
    contributions: list

    @property
    def hd2_dbc(self):
        return dbc(self.second, self.fundamental)

    @property
    def hd3_dbc(self):
        return dbc(self.third, self.fundamental)

    def shares(self, order, key=lambda c: c.device):
        """Output phasor of each group of sources of one order, largest first."""
        groups = {}
        for c in self.contributions:
            if c.order == order:
                groups[key(c)] = groups.get(key(c), 0) + c.phasor
        return sorted(groups.items(), key=lambda item: -abs(item[1]))


def dbc(harmonic, fundamental):
    return 20 * np.log10(max(abs(harmonic), 1e-30) / abs(fundamental))


def error_db(model_dbc, transistor_dbc):
    """Magnitude of the model's error against the transistors, in dB."""
    if not (np.isfinite(model_dbc) and np.isfinite(transistor_dbc)):
        raise ModelError("a distortion figure is not a number")
    return abs(model_dbc - transistor_dbc)
