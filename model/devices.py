"""Small-signal parameters and nonlinearity coefficients of the kit's devices.

Every device of the circuit is copied alone into one characterisation deck,
its terminals held at their operating-point voltages by sources. A 4-port AC
analysis gives the device's admittance matrix Y = G + jwC, and DC sweeps of
its terminal voltages around the operating point give the power series of its
main current, whose second- and third-order terms are the nonlinearity
coefficients of High-Frequency Distortion Analysis of Analog Integrated
Circuits (Wambacq et al.), Section II. A term that the sweep does not resolve
above the solver's noise is set to zero.
"""

import itertools
import math
import pathlib
import re
from dataclasses import dataclass

import numpy as np

from . import ngspice
from .netlist import KIT_DEVICES, MOS, orient

# main current and reference terminal of each kind: the current flows into the
# first terminal and out of the reference, controlled by the others' voltages
MAIN_TERMINAL = {kind: 0 for kind in KIT_DEVICES}
REFERENCE = {kind: (2 if kind in MOS else 1) for kind in KIT_DEVICES}

# perturbation source of each terminal: p0 and p1 are swept, p3 is stepped and
# p2, which holds the reference, moves only in AC
DRIVE = {kind: ((0, 1, 2, 3) if kind in MOS else (0, 2, 3)) for kind in KIT_DEVICES}
DRIVE["cap_cmim"] = (0, 1)
COLUMN = {0: 0, 1: 1, 3: 2}
CONTROL_NAMES = {"mos": {0: "vds", 1: "vgs", 3: "vbs"}, "res": {0: "v", 2: "vbn"}}
CHARACTERISATION_FREQUENCY = 1e6
NOISE_SWEEP = (10, 1e3, 1e6)            # points a decade, start, stop
STEP = 0.02
POINTS = 5
SPAN = STEP * (POINTS - 1) / 2
ORDER = 4

# Resolution of a sweep
# A term of second or higher order is kept only if its largest current over the
# sweep exceeds RESOLUTION_FACTOR times the sweep's resolution, because below that
# the fit follows the solver's noise. The resolution comes from a fit NOISE_ORDERS
# higher, because the residual at ORDER holds a MOS device's fifth and sixth
# orders and would hide real cubic terms.
RESOLUTION_FACTOR = 10
NOISE_ORDERS = 2

# First-order fit check, of the device's own conductance and of its node's admittance
OWN_TOLERANCE = 0.1
NODE_TOLERANCE = 0.01


@dataclass
class FitNote:
    """A first-order term off its AC conductance, negligible at the device's nodes."""
    device: str
    term: str
    fitted: float
    conductance: float
    node_admittance: float

    @property
    def share(self):
        return abs(self.fitted - self.conductance) / self.node_admittance


def control_names(kind):
    names = CONTROL_NAMES["mos" if kind in MOS else "res"]
    return [names[j] for j in controls(kind)]


def controls(kind):
    """Terminals whose voltage, against the reference, controls the main current."""
    if kind == "cap_cmim":
        return []
    return [j for j in range(len(KIT_DEVICES[kind])) if j != REFERENCE[kind]]


def monomials(count, order):
    """Exponent tuples of every monomial of count variables up to the given order."""
    return [powers for total in range(order + 1)
            for powers in itertools.product(range(total + 1), repeat=count) if sum(powers) == total]


def least_squares(offsets, currents, terms):
    """Least-squares coefficients of the given monomials, by exponent tuple.

    Each term's largest current over the sweep, the residual and the rank come with them.
    """
    offsets = np.asarray(offsets, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if len(currents) < len(terms):
        raise ngspice.SimulationError("too few sweep points for the power series")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(offsets))):
        raise ngspice.SimulationError("a swept current or voltage is not a number")
    basis = np.column_stack([np.prod(offsets ** np.array(powers), axis=1) for powers in terms])
    scale = np.max(np.abs(basis), axis=0)
    solution, _, rank, _ = np.linalg.lstsq(basis / scale, currents, rcond=None)
    residual = currents - (basis / scale) @ solution
    return dict(zip(terms, solution / scale)), dict(zip(terms, np.abs(solution))), residual, rank


def sweep_resolution(offsets, currents, order=ORDER):
    """Smallest current that the sweep resolves, the largest residual of a fit NOISE_ORDERS above order."""
    # Keep every voltage's own power within order. A higher one would follow the
    # solver's scatter of some 1e-14 V in the swept voltages at one of its points.
    count = np.shape(offsets)[1]
    terms = [powers for powers in monomials(count, order + NOISE_ORDERS) if max(powers, default=0) <= order]
    _, _, residual, rank = least_squares(offsets, currents, terms)
    if rank >= len(currents):
        raise ngspice.SimulationError("too few sweep points to judge the power series' resolution")
    return float(np.max(np.abs(residual)))


def fit_power_series(offsets, currents, order=ORDER, resolution=None):
    """Coefficients K of i = sum K * prod(x ** powers) by least squares, by exponent tuple.

    A term of second or higher order whose largest current over the sweep is
    within RESOLUTION_FACTOR times the resolution is set to zero. The resolution
    is the sweep's own unless given.
    """
    coefficients, largest, _, _ = least_squares(offsets, currents, monomials(np.shape(offsets)[1], order))
    if resolution is None:
        resolution = sweep_resolution(offsets, currents, order)
    if not (np.isfinite(resolution) and resolution >= 0):
        raise ngspice.SimulationError("the sweep's resolution is not a current")
    for powers in coefficients:
        if sum(powers) >= 2 and not largest[powers] > RESOLUTION_FACTOR * resolution:
            coefficients[powers] = 0.0
    return coefficients


def vector(table, name, file):
    try:
        return table[name]
    except KeyError:
        raise ngspice.SimulationError(f"{file} has no vector {name}") from None


def term_name(kind, powers):
    """Readable name of a coefficient, such as vgs^2*vds."""
    parts = []
    for name, power in zip(control_names(kind), powers):
        if power:
            parts.append(name if power == 1 else f"{name}^{power}")
    return "*".join(parts)


class Characterisation:
    """Deck and results of the devices of one circuit at one corner."""

    def __init__(self, elements, operating_point):
        self.voltage = operating_point
        self.elements = orient(elements, self.terminal_voltage)
        self.devices = [element for element in self.elements if element.kind in KIT_DEVICES]
        self.admittance = {}
        self.coefficients = {}
        self.noise_frequency = None
        self.noise = {}
        self.notes = []
        self.unresolved = 0

    def terminal_voltage(self, node):
        if node == "0":
            return 0.0
        try:
            return float(np.real(self.voltage[f"v({node})"][0]))
        except KeyError:
            raise ngspice.SimulationError(f"the operating point has no node {node}") from None

    def deck(self, title, header):
        # An abstol of 1e-15 A left the operating point of every device together unsolved at
        # slow_cold and gain 4, while 1e-14 A solves it and is still far below any current fitted.
        lines = [title, f".include {header}", ".options reltol=1e-6 abstol=1e-14 vntol=1e-9"]
        for terminal in range(4):
            lines.append(f"vp{terminal} p{terminal} 0 dc 0 ac 0")
        for k, device in enumerate(self.devices):
            terminals = []
            for j, node in enumerate(device.nodes):
                voltage = self.terminal_voltage(node)
                lines.append(f"vt{k}_{j} t{k}_{j} e{k}_{j} dc {voltage:.12g}")
                lines.append(f"ee{k}_{j} e{k}_{j} 0 p{DRIVE[device.kind][j]} 0 1")
                terminals.append(f"t{k}_{j}")
            params = " ".join(f"{key}={value}" for key, value in device.params.items())
            lines.append(f"xd{k} {' '.join(terminals)} {device.kind} {params}")

        # noise of each main current, summed to ns0 through a 1-ohm chain
        for k, device in enumerate(self.devices):
            following = f"ns{k + 1}" if k + 1 < len(self.devices) else "0"
            lines.append(f"hs{k} ns{k} {following} vt{k}_{MAIN_TERMINAL[device.kind]} 1")

        # AC with one terminal of every device driven at a time
        control = [".control", "set filetype=ascii", "op"]
        for terminal in range(4):
            for other in range(4):
                control.append(f"alter @vp{other}[acmag] = {1 if other == terminal else 0}")
            control.append(f"ac lin 1 {CHARACTERISATION_FREQUENCY:g} {CHARACTERISATION_FREQUENCY:g}")
            control.append(f"write ac{terminal}.raw")

        # DC grid of drain, gate and body offsets (terminals 0, 1 and 3)
        for terminal in range(4):
            control.append(f"alter @vp{terminal}[acmag] = 0")
        for step in range(POINTS):
            control.append(f"alter vp3 dc = {-SPAN + step * STEP:.6g}")
            control.append(f"dc vp1 {-SPAN:.6g} {SPAN:.6g} {STEP:.6g} vp0 {-SPAN:.6g} {SPAN:.6g} {STEP:.6g}")
            control.append(f"write dc{step}.raw")

        # noise of every generator, which a summary interval of 1 keeps apart
        points, start, stop = NOISE_SWEEP
        control += [f"noise v(ns0) vp0 dec {points} {start:g} {stop:g} 1", "setplot previous", "write noise.raw"]
        control.append(".endc")
        return "\n".join(lines + control)

    def run(self, title, header, folder):
        folder = pathlib.Path(folder)
        ngspice.run(self.deck(title, header), folder, "devices")
        self.read(folder)

    def read(self, folder):
        folder = pathlib.Path(folder)
        omega = 2 * math.pi * CHARACTERISATION_FREQUENCY
        ac = [ngspice.read_raw(folder / f"ac{terminal}.raw") for terminal in range(4)]
        for k, device in enumerate(self.devices):
            count = len(device.nodes)
            y = np.zeros((count, count), dtype=complex)
            for j in range(count):
                for i in range(count):
                    # current into the device is the negative of the source's branch current
                    y[i, j] = -vector(ac[DRIVE[device.kind][j]], f"i(vt{k}_{i})", f"ac{DRIVE[device.kind][j]}.raw")[0]
            self.admittance[device.name] = (y.real, y.imag / omega)

        # noise current density of each main current, in A^2/Hz
        table = ngspice.read_raw(folder / "noise.raw")
        if "frequency" not in table:
            raise ngspice.SimulationError("noise.raw has no frequency")
        self.noise_frequency = np.real(table["frequency"])
        # ngspice gives each primitive's total and then its generators, named
        # after it with a suffix, so only the totals are summed
        names = {}
        for name in table:
            found = re.match(r"onoise_.*?\bxd(\d+)\b", name)
            if found:
                names.setdefault(int(found.group(1)), []).append(name)
        for k, device in enumerate(self.devices):
            own = names.get(k, [])
            totals = [name for name in own if not any(name.startswith(other + "_") for other in own)]
            self.noise[device.name] = sum((np.real(table[name]) ** 2 for name in totals),
                                          np.zeros(len(self.noise_frequency)))

        # power series of the main current
        offsets, currents = [], {}
        for step in range(POINTS):
            table = ngspice.read_raw(folder / f"dc{step}.raw")
            sweep_gate = table.get("v(p1)")
            sweep_drain = table.get("v(p0)")
            if sweep_gate is None or sweep_drain is None or len(sweep_gate) != POINTS * POINTS:
                raise ngspice.SimulationError(f"dc{step}.raw does not hold the {POINTS} x {POINTS} grid")
            body = -SPAN + step * STEP
            for point in range(len(sweep_gate)):
                offsets.append((np.real(sweep_drain[point]), np.real(sweep_gate[point]), body))
            for k, device in enumerate(self.devices):
                main = MAIN_TERMINAL[device.kind]
                currents.setdefault(k, []).extend(-np.real(vector(table, f"i(vt{k}_{main})", f"dc{step}.raw")))
        offsets = np.array(offsets)
        node_admittance = self.node_admittance()
        self.notes = []
        self.unresolved = 0
        for k, device in enumerate(self.devices):
            terms = controls(device.kind)
            if not terms:
                continue
            grid = offsets[:, [COLUMN[DRIVE[device.kind][j]] for j in terms]]
            fitted = fit_power_series(grid, currents[k])
            self.coefficients[device.name] = fitted
            self.unresolved += sum(1 for powers, value in fitted.items() if sum(powers) in (2, 3) and value == 0)
            self.check_first_order(device, node_admittance)

    def node_admittance(self):
        """Magnitude of each node's own entry of the nodal matrix at the characterisation frequency."""
        omega = 2 * math.pi * CHARACTERISATION_FREQUENCY
        total = {}
        for element in self.elements:
            if element.kind == "r":
                entries = [1 / element.value] * 2
            elif element.kind == "c":
                entries = [1j * omega * element.value] * 2
            elif element.kind in KIT_DEVICES:
                conductance, capacitance = self.admittance[element.name]
                entries = np.diag(conductance) + 1j * omega * np.diag(capacitance)
            else:
                continue
            for node, entry in zip(element.nodes, entries):
                total[node] = total.get(node, 0) + entry
        return {node: abs(value) for node, value in total.items() if node != "0"}

    def check_first_order(self, device, node_admittance):
        """The fitted first-order terms must be the AC conductances of the main current.

        A switch held at zero VDS departs from a polynomial within a few kT/q by
        some percent, and a swapped terminal or a lost factor by far more. A term
        off by over 10 % of the device's own conductance is judged at the weaker
        node of its main current (ground excluded) and fails beyond 1 % of that
        node's admittance, which moves the node's response by about 0.1 dB. A
        nearly-off switch beside a conducting one is only noted, while a broken
        fit of any device that carries a tenth of its node still fails.

        The admittance includes the node's capacitance at 1 MHz, because the
        comparator's inner nodes sit below 1 pS with its clock low, where the
        sweep's femtoamperes are at the solver's abstol.
        """
        conductance = self.admittance[device.name][0][MAIN_TERMINAL[device.kind]]
        terms = controls(device.kind)
        own = np.max(np.abs(conductance))
        ends = (device.nodes[MAIN_TERMINAL[device.kind]], device.nodes[REFERENCE[device.kind]])
        weaker = min((node_admittance[node] for node in ends if node != "0"), default=math.inf)
        for position, terminal in enumerate(terms):
            powers = tuple(int(index == position) for index in range(len(terms)))
            fitted = self.coefficients[device.name][powers]
            departure = abs(fitted - conductance[terminal])
            if departure <= OWN_TOLERANCE * own:
                continue
            share = departure / weaker if weaker > 0 else math.inf
            if not share <= NODE_TOLERANCE:
                raise ngspice.SimulationError(
                    f"{device.name}: the swept {term_name(device.kind, powers)} term {fitted:.4g} differs "
                    f"from the AC conductance {conductance[terminal]:.4g} by {share:.2g} of the admittance "
                    f"at its nodes")
            self.notes.append(FitNote(device.name, term_name(device.kind, powers), fitted,
                                      conductance[terminal], weaker))
