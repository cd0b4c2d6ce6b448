"""Tests of the Volterra distortion model."""

import itertools
import math
import os
import sys

import numpy as np
import pytest
import scipy.linalg

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)

from model import devices  # noqa: E402
from model.devices import Characterisation, fit_power_series  # noqa: E402
from model.netlist import Element  # noqa: E402
from model.ngspice import SimulationError, read_raw  # noqa: E402
from model.noise import BOLTZMANN, NoiseError, input_noise, integrated_uvrms  # noqa: E402
from model.volterra import Distortion, LinearCircuit, ModelError, error_db  # noqa: E402

# Common-source stage near its output pole, 28.9 MHz
G1, GO = 2e-3, 1e-4
G2, G3, A2 = 5e-3, -2e-2, 1e-4
LOAD_R, LOAD_C, CGD = 10e3, 1e-12, 0.1e-12
FREQUENCY = 20e6
AMPLITUDE = 0.01 * np.exp(0.4j)
TOLERANCE = 1e-9

VDS, VGS, VBS = (1, 0, 0), (0, 1, 0), (0, 0, 1)


def stage(g2=G2, g3=G3, a2=A2, load_c=LOAD_C, cgd=CGD, extra=None):
    """Distortion of the stage, its device current given by its power series."""
    conductance = np.zeros((4, 4))
    conductance[0] = [GO, G1, -(G1 + GO), 0]
    conductance[2] = -conductance[0]
    capacitance = np.zeros((4, 4))
    capacitance[0, :2] = [cgd, -cgd]
    capacitance[1, :2] = [-cgd, cgd]
    elements = [Element("vin", "v", ("in", "0")),
                Element("xm1", "sg13_hv_nmos", ("out", "in", "0", "0")),
                Element("rload", "r", ("out", "0"), LOAD_R)]
    if load_c:
        elements.append(Element("cload", "c", ("out", "0"), load_c))
    circuit = LinearCircuit(elements, {"xm1": (conductance, capacitance)}, {"vin": AMPLITUDE})
    coefficients = {VDS: GO, VGS: G1, (0, 2, 0): g2, (0, 3, 0): g3, (2, 0, 0): a2}
    coefficients.update(extra or {})
    return Distortion(circuit, {"xm1": coefficients}, ("out", "0"))


def node_admittance(frequency):
    return GO + 1 / LOAD_R + 2j * math.pi * frequency * (LOAD_C + CGD)


def harmonics(frequency=FREQUENCY, variant=""):
    """Output phasors at w, 2w and 3w by hand, and those of a few wrong derivations.

    The gate is held by the source, so vgs is A at w alone and vds is the output.
    With Y(w) = go + 1/R + jw(CL + Cgd) at the drain:
      V1 = -(g1 - jw Cgd) A / Y(w)
      I2 = g2 A^2 / 2 + a2 V1^2 / 2,   V2 = -I2 / Y(2w)
      I3 = g3 A^3 / 4 + a2 V1 V2,      V3 = -I3 / Y(3w)
    """
    def admittance(n):
        return node_admittance(n * frequency)

    second_at, third_at = (3, 2) if variant == "transfers exchanged" else (2, 3)
    if variant == "memoryless":
        second_at = third_at = 1
    square = 1.0 if variant == "square without 1/2" else 0.5
    cube = 0.75 if variant == "cube with 3/4" else 0.25
    mixing = {"no mixing": 0.0, "mixing halved": 0.5}.get(variant, 1.0)

    v1 = -(G1 - 2j * math.pi * frequency * CGD) * AMPLITUDE / admittance(1)
    v2 = -square * (G2 * AMPLITUDE ** 2 + A2 * v1 ** 2) / admittance(second_at)
    v3 = -(cube * G3 * AMPLITUDE ** 3 + mixing * A2 * v1 * v2) / admittance(third_at)
    return v1, v2, v3


def ratios(first, second, third):
    return second / first, third / first


def agrees(model, expected):
    """Both harmonics within the relative tolerance, in magnitude and phase."""
    return all(abs(m - e) <= TOLERANCE * abs(e) for m, e in zip(model, expected))


def db_change(model, expected):
    return max(abs(20 * math.log10(abs(m) / abs(e))) for m, e in zip(model, expected))


# Harmonics of the stage
def test_stage_harmonics():
    result = stage().analyse(FREQUENCY)
    v1, v2, v3 = harmonics()
    assert result.fundamental == pytest.approx(v1, rel=TOLERANCE)
    assert agrees(ratios(result.fundamental, result.second, result.third), ratios(v1, v2, v3))
    assert result.hd2_dbc == pytest.approx(20 * math.log10(abs(v2 / v1)), abs=1e-8)
    assert result.hd3_dbc == pytest.approx(20 * math.log10(abs(v3 / v1)), abs=1e-8)


@pytest.mark.parametrize("name, changes", [
    ("g2 negated", {"g2": -G2}),
    ("g3 negated", {"g3": -G3}),
    ("a2 negated", {"a2": -A2}),
    ("g2 and g3 exchanged", {"g2": G3, "g3": G2}),
    ("vgs^2 and vds^2 exchanged", {"g2": A2, "a2": G2}),
])
def test_wrong_coefficients_are_caught(name, changes):
    result = stage(**changes).analyse(FREQUENCY)
    model = ratios(result.fundamental, result.second, result.third)
    expected = ratios(*harmonics())
    assert not agrees(model, expected)
    assert db_change(model, expected) > 1.0


@pytest.mark.parametrize("variant", ["transfers exchanged", "memoryless", "square without 1/2", "cube with 3/4",
                                     "no mixing", "mixing halved"])
def test_wrong_derivations_are_caught(variant):
    result = stage().analyse(FREQUENCY)
    model = ratios(result.fundamental, result.second, result.third)
    wrong = ratios(*harmonics(variant=variant))
    assert not agrees(model, wrong)
    assert db_change(wrong, ratios(*harmonics())) > 1.0


def test_stage_shares():
    result = stage().analyse(FREQUENCY)
    v1, v2, _ = harmonics()
    by_term = dict(result.shares(3, key=lambda c: (c.term, c.mixing)))

    # sums against the totals
    for order, total in ((2, result.second), (3, result.third)):
        for key in (lambda c: c.device, lambda c: c.term):
            assert sum(phasor for _, phasor in result.shares(order, key)) == pytest.approx(total, rel=1e-12)

    # each source alone
    third_admittance = node_admittance(3 * FREQUENCY)
    assert by_term[("vgs^3", False)] == pytest.approx(-G3 * AMPLITUDE ** 3 / 4 / third_admittance, rel=TOLERANCE)
    assert by_term[("vds^2", True)] == pytest.approx(-A2 * v1 * v2 / third_admittance, rel=TOLERANCE)
    assert abs(by_term[("vgs^2", True)]) <= 1e-12 * abs(result.third)
    assert dict(result.shares(2, key=lambda c: c.term))["vds^2"] == pytest.approx(
        -A2 * v1 ** 2 / 2 / node_admittance(2 * FREQUENCY), rel=TOLERANCE)


def test_orders_outside_two_and_three_not_injected():
    # a fitted series also holds a constant, the body term and fourth-order terms
    extra = {(0, 0, 0): 3e-5, VBS: 4e-4, (0, 4, 0): 0.5, (2, 2, 0): -0.3, (1, 0, 3): 0.2}
    plain = stage().analyse(FREQUENCY)
    fitted = stage(extra=extra).analyse(FREQUENCY)
    assert fitted.second == pytest.approx(plain.second, rel=1e-12)
    assert fitted.third == pytest.approx(plain.third, rel=1e-12)


# Two tones
LOW, HIGH = FREQUENCY, 1.05 * FREQUENCY


def intermodulation(low=LOW, high=HIGH, variant=""):
    """Output phasors at w1 and at 2 w1 - w2 by hand, for tones A at w1 and B = A at w2, and wrong ones.

    With the second-order outputs S at 2 w1 and D at w1 - w2:
      S = -(g2 A^2 / 2 + a2 V1a^2 / 2) / Y(2 w1)
      D = -(g2 A B* + a2 V1a V1b*) / Y(w1 - w2)
      V3 = -(3/4 g3 A^2 B* + a2 (S V1b* + D V1a)) / Y(2 w1 - w2)
    """
    def first(frequency):
        return -(G1 - 2j * math.pi * frequency * CGD) * AMPLITUDE / node_admittance(frequency)

    def conjugate(value):
        return value if variant == "B not conjugated" else np.conj(value)

    low_out, high_out = first(low), conjugate(first(high))
    tone = conjugate(AMPLITUDE)
    difference = high - low if variant == "difference at w2 - w1" else low - high
    at_sum = -(G2 * AMPLITUDE ** 2 + A2 * low_out ** 2) / 2 / node_admittance(2 * low)
    at_difference = -(G2 * AMPLITUDE * tone + A2 * low_out * high_out) / node_admittance(difference)
    if variant == "sum left out":
        at_sum = 0
    if variant == "difference left out":
        at_difference = 0
    current = 0.75 * G3 * AMPLITUDE ** 2 * tone + A2 * (at_sum * high_out + at_difference * low_out)
    return low_out, -current / node_admittance(2 * low - high)


def test_two_tones():
    result = stage().intermodulation(LOW, HIGH)
    fundamental, third = intermodulation()
    assert result.fundamental == pytest.approx(fundamental, rel=TOLERANCE)
    assert result.third / result.fundamental == pytest.approx(third / fundamental, rel=TOLERANCE)


@pytest.mark.parametrize("variant", ["B not conjugated", "difference at w2 - w1", "sum left out",
                                     "difference left out"])
def test_two_tone_wrong_derivations_are_caught(variant):
    result = stage().intermodulation(LOW, HIGH)
    fundamental, wrong = intermodulation(variant=variant)
    assert abs(result.third / result.fundamental - wrong / fundamental) > TOLERANCE * abs(wrong / fundamental)


def test_two_tones_cubic_is_three_times_hd3():
    # pure cubic on a resistive load: 3/4 g3 A^2 B* against 1/4 g3 A^3
    circuit = stage(g2=0, a2=0, load_c=0, cgd=0)
    harmonic = circuit.analyse(FREQUENCY)
    tones = circuit.intermodulation(LOW, HIGH)
    assert harmonic.third / harmonic.fundamental == pytest.approx(G3 * AMPLITUDE ** 2 / 4 / G1, rel=TOLERANCE)
    assert tones.third / tones.fundamental == pytest.approx(3 * G3 * abs(AMPLITUDE) ** 2 / 4 / G1, rel=TOLERANCE)
    assert tones.hd3_dbc - harmonic.hd3_dbc == pytest.approx(20 * math.log10(3), abs=1e-8)


# Source-degenerated stage
# The source node moves, so vgs carries the second-order response back into
# the third order, and the output and injection nodes differ.
SOURCE_G = 2e-3
K11, K12 = -4e-4, 3e-3


def degenerated():
    conductance = np.zeros((4, 4))
    conductance[0] = [GO, G1, -(G1 + GO), 0]
    conductance[2] = -conductance[0]
    elements = [Element("vin", "v", ("in", "0")),
                Element("xm1", "sg13_hv_nmos", ("out", "in", "src", "0")),
                Element("rsource", "r", ("src", "0"), 1 / SOURCE_G),
                Element("rload", "r", ("out", "0"), LOAD_R),
                Element("cload", "c", ("out", "0"), LOAD_C)]
    circuit = LinearCircuit(elements, {"xm1": (conductance, np.zeros((4, 4)))}, {"vin": AMPLITUDE})
    coefficients = {VDS: GO, VGS: G1, (0, 2, 0): G2, (0, 3, 0): G3, (2, 0, 0): A2,
                    (1, 1, 0): K11, (1, 2, 0): K12}
    return Distortion(circuit, {"xm1": coefficients}, ("out", "0"))


def degenerated_response(frequency, gate, current):
    """Output, vgs and vds at one frequency for a gate phasor and a current from drain to source.

    With the load YL = 1/R + jwC and Gs at the source, the device current is
    Gs Vs and the drain is at -Gs Vs / YL, so
      Vs (Gs + g1 + go + go Gs / YL) = g1 Vg + I
    """
    load = 1 / LOAD_R + 2j * math.pi * frequency * LOAD_C
    source = (G1 * gate + current) / (SOURCE_G + G1 + GO + GO * SOURCE_G / load)
    drain = -SOURCE_G * source / load
    return drain, gate - source, drain - source


def degenerated_harmonics():
    """Output phasors at w, 2w and 3w by hand.

    I2 = (g2 vgs1^2 + a2 vds1^2 + k11 vds1 vgs1) / 2
    I3 = g3 vgs1^3 / 4 + k12 vds1 vgs1^2 / 4 + g2 vgs1 vgs2 + a2 vds1 vds2
         + k11 (vds1 vgs2 + vds2 vgs1) / 2
    """
    v1, gs1, ds1 = degenerated_response(FREQUENCY, AMPLITUDE, 0)
    current = (G2 * gs1 ** 2 + A2 * ds1 ** 2 + K11 * ds1 * gs1) / 2
    v2, gs2, ds2 = degenerated_response(2 * FREQUENCY, 0, current)
    current = (G3 * gs1 ** 3 / 4 + K12 * ds1 * gs1 ** 2 / 4 + G2 * gs1 * gs2 + A2 * ds1 * ds2
               + K11 * (ds1 * gs2 + ds2 * gs1) / 2)
    v3, _, _ = degenerated_response(3 * FREQUENCY, 0, current)
    return v1, v2, v3


def degenerated_intermodulation(low, high):
    """Output phasors at w1 and at 2 w1 - w2 by hand, for tones A at w1 and B = A at w2.

    With first-order controls a at w1 and b* (conjugated) at w2, and the
    second-order ones S at 2 w1 and D at w1 - w2:
      I_S = (g2 ga^2 + a2 da^2 + k11 da ga) / 2
      I_D = g2 ga gb* + a2 da db* + k11 (da gb* + db* ga) / 2
      I3 = 3/4 g3 ga^2 gb* + k12 (db* ga^2 + 2 da ga gb*) / 4
           + g2 (gS gb* + gD ga) + a2 (dS db* + dD da)
           + k11 (dS gb* + db* gS + dD ga + da gD) / 2
    """
    fundamental, ga, da = degenerated_response(low, AMPLITUDE, 0)
    _, gb, db = degenerated_response(high, AMPLITUDE, 0)
    gb, db = np.conj(gb), np.conj(db)
    current = (G2 * ga ** 2 + A2 * da ** 2 + K11 * da * ga) / 2
    _, g_sum, d_sum = degenerated_response(2 * low, 0, current)
    current = G2 * ga * gb + A2 * da * db + K11 * (da * gb + db * ga) / 2
    _, g_difference, d_difference = degenerated_response(low - high, 0, current)
    current = (0.75 * G3 * ga ** 2 * gb + K12 * (db * ga ** 2 + 2 * da * ga * gb) / 4
               + G2 * (g_sum * gb + g_difference * ga) + A2 * (d_sum * db + d_difference * da)
               + K11 * (d_sum * gb + db * g_sum + d_difference * ga + da * g_difference) / 2)
    third, _, _ = degenerated_response(2 * low - high, 0, current)
    return fundamental, third


def test_degenerated_stage_harmonics():
    result = degenerated().analyse(FREQUENCY)
    v1, v2, v3 = degenerated_harmonics()
    assert result.fundamental == pytest.approx(v1, rel=TOLERANCE)
    assert agrees(ratios(result.fundamental, result.second, result.third), ratios(v1, v2, v3))


def test_degenerated_stage_two_tones():
    result = degenerated().intermodulation(LOW, HIGH)
    fundamental, third = degenerated_intermodulation(LOW, HIGH)
    assert result.fundamental == pytest.approx(fundamental, rel=TOLERANCE)
    assert result.third / result.fundamental == pytest.approx(third / fundamental, rel=TOLERANCE)


# LU factors and the adjoint
# A source through R1 and L into R2 parallel with C, solved by hand:
#   Z = R2 / (1 + jw R2 C),  Vout = Vin Z / (R1 + jwL + Z)
# The source's branch current flows into its plus terminal, -(Vin - Vout) / (R1 + jwL).
R1, R2, INDUCTANCE, CAPACITANCE = 1e3, 3e3, 10e-6, 20e-12
SOURCE = 0.7 - 0.2j


def ladder():
    elements = [Element("vin", "v", ("in", "0")),
                Element("r1", "r", ("in", "mid"), R1),
                Element("l1", "l", ("mid", "out"), INDUCTANCE),
                Element("r2", "r", ("out", "0"), R2),
                Element("c1", "c", ("out", "0"), CAPACITANCE)]
    return LinearCircuit(elements, {}, {"vin": SOURCE})


def ladder_output(frequency):
    omega = 2 * math.pi * frequency
    load = R2 / (1 + 1j * omega * R2 * CAPACITANCE)
    series_impedance = R1 + 1j * omega * INDUCTANCE
    output = SOURCE * load / (series_impedance + load)
    return output, -(SOURCE - output) / series_impedance


@pytest.mark.parametrize("frequency", [1e3, 2e6, 40e6])
def test_factors_solve_the_ladder(frequency):
    circuit = ladder()
    solution = circuit.solve(circuit.factor(frequency), circuit.excitation())
    output, current = ladder_output(frequency)
    print(f"ladder at {frequency:g} Hz: output {abs(output):.4f} V")
    assert circuit.voltage(solution, "out") == pytest.approx(output, rel=1e-12, abs=0)
    assert solution[len(circuit.index)] == pytest.approx(current, rel=1e-12, abs=0)
    assert Distortion(circuit, {}, ("out", "0")).first_order(frequency) == pytest.approx(solution, rel=1e-12, abs=0)


def injections(circuit):
    """A unit current into each node of the circuit in turn."""
    for node, row in circuit.index.items():
        rhs = np.zeros(circuit.size, dtype=complex)
        rhs[row] = 1.0
        yield node, rhs


@pytest.mark.parametrize("build", [degenerated, stage], ids=["degenerated stage", "stage"])
def test_adjoint_against_direct_solve(build):
    model = build()
    frequency = 3 * FREQUENCY
    matrix = model.circuit.matrix(frequency)
    factors = model.circuit.factor(frequency)

    # The gm and the capacitors make the matrix neither symmetric nor Hermitian, so a plain
    # solve or a conjugate transpose would give other sensitivities.
    assert not np.allclose(matrix, matrix.T) and not np.allclose(matrix, matrix.conj().T)
    adjoint = model.adjoint(factors)
    for node, rhs in injections(model.circuit):
        direct = model.output_of(np.linalg.solve(matrix, rhs))
        assert adjoint @ rhs == pytest.approx(direct, rel=1e-10, abs=1e-12 * np.max(np.abs(adjoint))), node
    device = model.devices[0]
    direct = model.output_of(np.linalg.solve(matrix, model.injection(device, 1.0)))
    assert adjoint @ model.injection(device, 1.0) == pytest.approx(direct, rel=1e-10, abs=0)


@pytest.mark.parametrize("trans", [0, 2], ids=["not transposed", "conjugate transpose"])
def test_wrong_adjoint_is_caught(trans):
    model = degenerated()
    frequency = 3 * FREQUENCY
    matrix = model.circuit.matrix(frequency)
    factors = model.circuit.factor(frequency)
    selector = np.zeros(model.circuit.size, dtype=complex)
    selector[model.circuit.node("out")] = 1
    wrong = scipy.linalg.lu_solve(factors, selector, trans=trans)
    rhs = model.injection(model.devices[0], 1.0)
    direct = model.output_of(np.linalg.solve(matrix, rhs))
    assert abs(wrong @ rhs - direct) > 1e-3 * abs(direct)


def test_factors_serve_both_solves():
    model = degenerated()
    factors = model.circuit.factor(FREQUENCY)
    direct = np.linalg.solve(model.circuit.matrix(FREQUENCY), model.circuit.excitation())
    assert model.first_order(FREQUENCY, factors=factors) == pytest.approx(direct, rel=1e-12, abs=0)
    selector = np.zeros(model.circuit.size, dtype=complex)
    selector[model.circuit.node("out")] = 1
    expected = np.linalg.solve(model.circuit.matrix(FREQUENCY).T, selector)
    assert model.adjoint(factors) == pytest.approx(expected, rel=1e-10, abs=1e-14)


def test_floating_node_fails():
    elements = [Element("vin", "v", ("in", "0")),
                Element("r1", "r", ("in", "0"), 1e3),
                Element("rfloat", "r", ("a", "b"), 1e3)]
    circuit = LinearCircuit(elements, {}, {"vin": 1.0})
    with pytest.raises(ModelError, match="singular"):
        circuit.factor(FREQUENCY)


def test_admittance_not_a_number_fails():
    conductance = np.zeros((4, 4))
    conductance[0, 1] = np.nan
    elements = [Element("vin", "v", ("in", "0")),
                Element("xm1", "sg13_hv_nmos", ("out", "in", "0", "0")),
                Element("rload", "r", ("out", "0"), LOAD_R)]
    circuit = LinearCircuit(elements, {"xm1": (conductance, np.zeros((4, 4)))}, {"vin": 1.0})
    with pytest.raises(ModelError, match="not finite"):
        circuit.factor(FREQUENCY)


# Noise
# The stage's drain current noise S and its load's 4kT/R both see 1/Y(w) at the
# output, and the gain is (g1 - jw Cgd) / Y(w), so at the input
#   (S + 4kT/R) / |g1 - jw Cgd|^2
NOISE_FREQUENCIES = np.logspace(3, 6, 31)
DRAIN_NOISE = 3e-24 * (1 + 1e4 / NOISE_FREQUENCIES)
TEMPERATURE = 27.0


def stage_input_noise(frequencies=NOISE_FREQUENCIES):
    kelvin = TEMPERATURE + 273.15
    transconductance = G1 - 2j * math.pi * frequencies * CGD
    return (DRAIN_NOISE + 4 * BOLTZMANN * kelvin / LOAD_R) / np.abs(transconductance) ** 2


def test_stage_input_noise():
    density, parts = input_noise(stage(), {"xm1": DRAIN_NOISE}, NOISE_FREQUENCIES, abs(AMPLITUDE), TEMPERATURE)
    print(f"stage noise at 1 kHz: {math.sqrt(density[0]) * 1e9:.3f} nV/rtHz")
    assert density == pytest.approx(stage_input_noise(), rel=1e-10, abs=0)
    assert parts["xm1"] + parts["rload"] == pytest.approx(density, rel=1e-12, abs=0)
    assert parts["xm1"] == pytest.approx(DRAIN_NOISE / np.abs(G1 - 2j * math.pi * NOISE_FREQUENCIES * CGD) ** 2,
                                         rel=1e-10, abs=0)


def test_noise_of_the_ladder_at_its_input():
    # R1 and R2 in parallel at the output, and the gain R2 / (R1 + R2) below the RC pole
    frequencies = np.array([1e3, 2e3])
    density, _ = input_noise(Distortion(ladder(), {}, ("out", "0")), {}, frequencies, abs(SOURCE), TEMPERATURE)
    parallel = R1 * R2 / (R1 + R2)
    expected = 4 * BOLTZMANN * (TEMPERATURE + 273.15) * parallel * ((R1 + R2) / R2) ** 2
    assert density == pytest.approx(expected, rel=1e-6, abs=0)


def test_missing_device_noise_fails():
    with pytest.raises(NoiseError, match="xm1"):
        input_noise(stage(), {}, NOISE_FREQUENCIES, abs(AMPLITUDE), TEMPERATURE)


def test_integrated_noise():
    flat = np.full(len(NOISE_FREQUENCIES), 1e-16)
    assert integrated_uvrms(NOISE_FREQUENCIES, flat) == pytest.approx(math.sqrt(1e-16 * (1e6 - 1e3)) * 1e6,
                                                                       rel=1e-12, abs=0)


@pytest.mark.parametrize("damage", ["falling", "nan"])
def test_integrated_noise_of_a_broken_table_fails(damage):
    frequencies = NOISE_FREQUENCIES.copy()
    density = np.full(len(frequencies), 1e-16)
    if damage == "falling":
        frequencies = frequencies[::-1]
    else:
        density[4] = np.nan
    with pytest.raises(NoiseError):
        integrated_uvrms(frequencies, density)


# Power series fit
SERIES = {(0, 0, 0): 2e-4, VDS: 1e-4, VGS: 2e-3, VBS: 3e-4,
          (2, 0, 0): 1e-4, (0, 2, 0): 5e-3, (0, 0, 2): -4e-4, (1, 1, 0): 2e-3, (0, 1, 1): -1e-3,
          (3, 0, 0): -2e-4, (0, 3, 0): -2e-2, (1, 2, 0): 6e-3, (2, 1, 0): -3e-3, (1, 1, 1): 8e-4,
          (0, 2, 1): 1.5e-3}
GRID = np.arange(-2, 3) * devices.STEP


def series(offsets, coefficients=SERIES):
    offsets = np.atleast_2d(offsets)
    return sum(value * np.prod(offsets ** np.array(powers), axis=1) for powers, value in coefficients.items())


def grid():
    return np.array(list(itertools.product(GRID, GRID, GRID)))


@pytest.mark.parametrize("order", [3, 4])
def test_fit_recovers_series(order):
    offsets = grid()
    fitted = fit_power_series(offsets, series(offsets), order=order)
    assert len(fitted) == len(devices.monomials(3, order))
    for powers, value in fitted.items():
        # a term's worth is its size at the edge of the grid
        scale = 1e-9 * np.max(np.abs(series(offsets))) / GRID[-1] ** sum(powers)
        assert value == pytest.approx(SERIES.get(powers, 0.0), rel=1e-7, abs=scale), powers


@pytest.mark.parametrize("column", ["current", "vds", "vgs", "vbs"])
def test_fit_with_nan_fails(column):
    offsets = grid()
    currents = series(offsets)
    if column == "current":
        currents[17] = np.nan
    else:
        offsets[17, ["vds", "vgs", "vbs"].index(column)] = np.nan
    with pytest.raises(SimulationError):
        fit_power_series(offsets, currents)


# Resolution of the sweep
# A linear device as the feedback rppd at fast_wcs, and the solver's noise there:
# steps of 1.16 pA between repeats of one point, whose drain voltage then also
# reads 40 fV off, or white noise at the deck's reltol.
LINEAR = {(0, 0, 0): 2.4e-6, VDS: 6.1e-5, VGS: 0.0, VBS: -2.6e-12}
RELTOL = 1e-6
STEP_NOISE = 1.16e-12
VOLTAGE_SCATTER = 4e-14
FOURTH_DIFFERENCE = np.array([1, -4, 6, -4, 1])


def stepped(offsets):
    drain, gate, body = offsets.T
    return (body == GRID[0]) & (drain == GRID[0]) & (gate >= GRID[3])


def step_noise(offsets):
    return np.where(stepped(offsets), STEP_NOISE, 0.0)


def white_noise(offsets, size, seed=7):
    return size * np.random.default_rng(seed).standard_normal(len(offsets))


def unfollowable(offsets, size):
    """A pattern of largest value size that no term of either fit can follow.

    It is the fourth difference along each of the three axes, which only a
    term holding every voltage to the fourth power would reach.
    """
    index = np.rint(offsets / devices.STEP).astype(int) + 2
    pattern = np.prod(FOURTH_DIFFERENCE[index], axis=1)
    return size * pattern / np.max(np.abs(pattern))


def higher_terms(fitted):
    return {powers: value for powers, value in fitted.items() if sum(powers) >= 2}


@pytest.mark.parametrize("noise", [0.0, 1e-12], ids=["exact", "1 pA white"])
def test_real_terms_survive(noise):
    offsets = grid()
    currents = series(offsets) + white_noise(offsets, noise)
    fitted = fit_power_series(offsets, currents)
    for powers, value in SERIES.items():
        assert fitted[powers] == pytest.approx(value, rel=1e-4), powers
    if noise:
        assert all(fitted[powers] == 0 for powers in devices.monomials(3, 4) if sum(powers) == 4)


def test_fifth_and_sixth_orders_do_not_hide_a_cubic_term():
    # as the output stage's vds^3, 35 pA over the sweep under 1 nA of fifth and sixth orders
    offsets = grid()
    cubic = 3.5e-11 / devices.SPAN ** 3
    higher = {(1, 4, 0): 1e-9 / devices.SPAN ** 5, (2, 4, 0): -1e-9 / devices.SPAN ** 6}
    currents = series(offsets, {**SERIES, (3, 0, 0): cubic, **higher})
    _, _, residual, _ = devices.least_squares(offsets, currents, devices.monomials(3, devices.ORDER))
    assert np.max(np.abs(residual)) > 3.5e-11
    assert fit_power_series(offsets, currents)[(3, 0, 0)] == pytest.approx(cubic, rel=1e-4)


@pytest.mark.parametrize("columns", [[0, 1, 2], [0, 2]], ids=["mos", "resistor"])
@pytest.mark.parametrize("kind", ["steps", "steps and scattered voltage", "white at reltol"])
def test_noise_at_the_resolution_is_not_injected(kind, columns):
    offsets = grid()
    currents = series(offsets, LINEAR)
    if kind.startswith("steps"):
        currents += step_noise(offsets)
    else:
        currents += white_noise(offsets, RELTOL * np.max(np.abs(currents)))
    if kind.endswith("voltage"):
        offsets[stepped(offsets), 0] += VOLTAGE_SCATTER
    fitted = fit_power_series(offsets[:, columns], currents)
    assert higher_terms(fitted) and all(value == 0 for value in higher_terms(fitted).values())
    for position, column in enumerate(columns):
        powers = tuple(int(index == position) for index in range(len(columns)))
        assert fitted[powers] == pytest.approx(LINEAR[(VDS, VGS, VBS)[column]], abs=1e-9), powers


@pytest.mark.parametrize("powers", [(0, 2, 0), (0, 3, 0), (1, 2, 0)], ids=["vgs^2", "vgs^3", "vds*vgs^2"])
@pytest.mark.parametrize("margin, kept", [(1.01, True), (0.99, False)], ids=["just above", "just below"])
def test_term_at_the_threshold(powers, margin, kept):
    offsets = grid()
    resolution = 1e-10
    value = -margin * devices.RESOLUTION_FACTOR * resolution / devices.SPAN ** sum(powers)
    currents = series(offsets, {**LINEAR, powers: value}) + unfollowable(offsets, resolution)
    assert devices.sweep_resolution(offsets, currents) == pytest.approx(resolution, rel=1e-6)
    fitted = fit_power_series(offsets, currents)
    if kept:
        assert fitted[powers] == pytest.approx(value, rel=1e-6)
    else:
        assert fitted[powers] == 0
    assert all(fitted[other] == 0 for other in higher_terms(fitted) if other != powers)


def test_given_resolution_replaces_the_sweeps():
    offsets = grid()
    fitted = fit_power_series(offsets, series(offsets), resolution=1.0)
    assert all(value == 0 for value in higher_terms(fitted).values())
    assert fitted[VGS] == pytest.approx(SERIES[VGS], rel=1e-9)


@pytest.mark.parametrize("resolution", [np.nan, -1e-12, np.inf])
def test_resolution_not_a_current_fails(resolution):
    offsets = grid()
    with pytest.raises(SimulationError, match="resolution"):
        fit_power_series(offsets, series(offsets), resolution=resolution)


def test_sweep_too_small_to_judge_fails():
    # five points of one voltage leave the fit above the order nothing to judge by
    offsets = GRID[:, None]
    with pytest.raises(SimulationError, match="resolution"):
        fit_power_series(offsets, 1e-6 + 1e-4 * GRID + 1e-3 * GRID ** 3)


# Model error
def test_error_db_either_side():
    assert error_db(-75.0, -70.0) == pytest.approx(5.0)
    assert error_db(-65.0, -70.0) == pytest.approx(5.0)


@pytest.mark.parametrize("model_dbc, transistor_dbc", [(np.nan, -70.0), (-70.0, np.nan), (-np.inf, -70.0)])
def test_error_db_with_nan_fails(model_dbc, transistor_dbc):
    with pytest.raises(ModelError):
        error_db(model_dbc, transistor_dbc)


# Characterisation files
DEVICE_G = np.array([[1e-4, 2e-3, -2.4e-3, 3e-4],
                     [0, 0, 0, 0],
                     [-1e-4, -2e-3, 2.4e-3, -3e-4],
                     [0, 0, 0, 0]])
DEVICE_C = np.array([[8e-15, -2e-15, -1e-15, -5e-15],
                     [-2e-15, 30e-15, -25e-15, -3e-15],
                     [-1e-15, -25e-15, 32e-15, -6e-15],
                     [-5e-15, -3e-15, -6e-15, 14e-15]])
OPERATING_POINT = {"v(d)": np.array([1.2]), "v(g)": np.array([0.9]), "v(s)": np.array([0.2]),
                   "v(b)": np.array([0.0])}
CURRENTS = [f"i(vt0_{terminal})" for terminal in range(4)]


def raw_text(plot, names, rows, complex_values):
    """An ASCII raw file as ngspice writes it, the scale first."""
    lines = ["Title: mace-driver model devices", f"Plotname: {plot}",
             f"Flags: {'complex' if complex_values else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    for k, name in enumerate(names):
        lines.append(f"\t{k}\t{name}\t{'current' if name.startswith('i(') else 'voltage'}")
    lines.append("Values:")
    for point, row in enumerate(rows):
        for k, value in enumerate(row):
            text = f"{value.real:.15e},{value.imag:.15e}" if complex_values else f"{value:.15e}"
            lines.append(f" {point}\t{text}" if k == 0 else f"\t{text}")
    return "\n".join(lines) + "\n\n"


def write_sweeps(folder, scale=1.0, changes=None, extra=None):
    """The AC, DC and noise files of one sg13_hv_nmos whose current is SERIES.

    scale sizes the whole device, changes replaces terms of the swept series only,
    and extra(offsets) adds a current to the swept points.
    """
    frequency = devices.CHARACTERISATION_FREQUENCY
    admittance = scale * (DEVICE_G + 2j * math.pi * frequency * DEVICE_C)
    swept = {powers: scale * value for powers, value in SERIES.items()}
    swept.update(changes or {})
    for terminal in range(4):
        row = [complex(frequency)] + [-admittance[i, terminal] for i in range(4)]
        (folder / f"ac{terminal}.raw").write_text(raw_text("AC Analysis", ["frequency"] + CURRENTS, [row], True))

    for step in range(devices.POINTS):
        rows = []
        for drain, gate in itertools.product(GRID, GRID):
            current = series([(drain, gate, GRID[step])], swept)[0]
            if extra:
                current += extra(np.array([(drain, gate, GRID[step])]))[0]
            rows.append([gate, drain, gate, -current, -2e-9, current, 0.0])
        names = ["v(v-sweep)", "v(p0)", "v(p1)"] + CURRENTS
        (folder / f"dc{step}.raw").write_text(raw_text("DC transfer characteristic", names, rows, False))

    # noise density of the device alone, flat
    frequencies = np.logspace(3, 6, 31)
    rows = [[f, 2e-9, 2e-9] for f in frequencies]
    names = ["frequency", "onoise_spectrum", "onoise_n.xd0.nsg13_hv_nmos"]
    (folder / "noise.raw").write_text(raw_text("Noise Spectral Density Curves", names, rows, False))


def characterisation(neighbours=()):
    device = Element("xm1", "sg13_hv_nmos", ("d", "g", "s", "b"), params={"w": "1u", "l": "0.45u"})
    return Characterisation([device, *neighbours], OPERATING_POINT)


def replace_value(path, point, vector, text):
    lines = path.read_text().splitlines()
    start = lines.index("Variables:") + 1
    values = lines.index("Values:") + 1
    names = [line.split()[1] for line in lines[start:values - 1]]
    variable = names.index(vector)
    lines[values + point * len(names) + variable] = f" {point}\t{text}" if variable == 0 else f"\t{text}"
    path.write_text("\n".join(lines) + "\n\n")


def test_read_sweeps(tmp_path):
    write_sweeps(tmp_path)
    reader = characterisation()
    reader.read(tmp_path)
    conductance, capacitance = reader.admittance["xm1"]
    assert conductance == pytest.approx(DEVICE_G, rel=1e-9, abs=1e-15)
    assert capacitance == pytest.approx(DEVICE_C, rel=1e-9, abs=1e-24)
    for powers, value in reader.coefficients["xm1"].items():
        scale = 1e-9 * 1e-4 / GRID[-1] ** sum(powers)
        assert value == pytest.approx(SERIES.get(powers, 0.0), rel=1e-6, abs=scale), powers


def test_read_drops_the_noise_of_a_linear_device(tmp_path):
    linear = {powers: 0.0 for powers in SERIES if sum(powers) >= 2}
    write_sweeps(tmp_path, changes=linear, extra=step_noise)
    reader = characterisation()
    reader.read(tmp_path)
    fitted = reader.coefficients["xm1"]
    assert all(value == 0 for value in higher_terms(fitted).values())
    assert reader.unresolved == len([powers for powers in fitted if sum(powers) in (2, 3)]) == 16
    assert fitted[VGS] == pytest.approx(SERIES[VGS], rel=1e-6)


def test_missing_sweep_fails(tmp_path):
    write_sweeps(tmp_path)
    (tmp_path / "dc2.raw").unlink()
    with pytest.raises(SimulationError, match="dc2.raw"):
        characterisation().read(tmp_path)


@pytest.mark.parametrize("name, keep", [
    ("dc2.raw", lambda text: text[:text.index("i(vt0_1)")]),
    ("dc2.raw", lambda text: text[:text.rindex("\n", 0, len(text) - 2) + 1]),
    ("ac3.raw", lambda text: text.rstrip()[:-8]),
], ids=["in the header", "last line lost", "inside the last number"])
def test_truncated_sweep_fails(tmp_path, name, keep):
    write_sweeps(tmp_path)
    path = tmp_path / name
    path.write_text(keep(path.read_text()))
    with pytest.raises(SimulationError, match=name):
        characterisation().read(tmp_path)


@pytest.mark.parametrize("name, point, vector, text", [
    ("dc3.raw", 11, "i(vt0_0)", "1.2e-4x"),
    ("ac1.raw", 0, "i(vt0_1)", "3.0e-4,1.2e-O6"),
    ("dc3.raw", 11, "i(vt0_0)", "nan"),
    ("ac1.raw", 0, "i(vt0_1)", "nan,nan"),
], ids=["dc letter", "ac letter", "dc nan", "ac nan"])
def test_value_not_a_number_fails(tmp_path, name, point, vector, text):
    write_sweeps(tmp_path)
    replace_value(tmp_path / name, point, vector, text)
    with pytest.raises(SimulationError):
        characterisation().read(tmp_path)


def test_raw_file_vectors(tmp_path):
    write_sweeps(tmp_path)
    table = read_raw(tmp_path / "dc0.raw")
    assert sorted(table) == sorted(["v(v-sweep)", "v(p0)", "v(p1)"] + CURRENTS)
    assert len(table["v(p0)"]) == devices.POINTS ** 2
    assert table["v(p1)"][:devices.POINTS] == pytest.approx(GRID)


# First-order fit against the device's nodes
# A device a millionth of the size, 2.4 nS at most, whose swept gm reads
# 1 nS low, as a nearly-off switch does.
SMALL = 1e-6
LOW_GM = {VGS: SMALL * SERIES[VGS] - 1e-9}


def partners(resistance):
    """Resistors from the drain and the source to ground, the conducting side of a switch."""
    return [Element("rd", "r", ("d", "0"), resistance), Element("rs", "r", ("s", "0"), resistance)]


def test_fit_within_own_tolerance_gives_no_note(tmp_path):
    write_sweeps(tmp_path)
    reader = characterisation()
    reader.read(tmp_path)
    assert reader.notes == []


def test_departure_at_strong_nodes_is_noted(tmp_path):
    write_sweeps(tmp_path, SMALL, LOW_GM)
    reader = characterisation(partners(330.0))
    reader.read(tmp_path)
    assert len(reader.notes) == 1
    note = reader.notes[0]
    assert (note.device, note.term) == ("xm1", "vgs")
    assert note.fitted == pytest.approx(SMALL * SERIES[VGS] - 1e-9, rel=1e-6)
    assert note.conductance == pytest.approx(SMALL * DEVICE_G[0, 1], rel=1e-9)
    assert note.node_admittance == pytest.approx(1 / 330.0 + SMALL * DEVICE_G[0, 0], rel=1e-3)
    assert note.share == pytest.approx(1e-9 * 330.0, rel=1e-3)
    assert "xm1" in reader.coefficients


@pytest.mark.parametrize("resistance", [None, 100e6], ids=["device alone", "100 MOhm at its nodes"])
def test_same_departure_on_a_device_that_matters_fails(tmp_path, resistance):
    write_sweeps(tmp_path, SMALL, LOW_GM)
    reader = characterisation(partners(resistance) if resistance else ())
    with pytest.raises(SimulationError, match=r"xm1: the swept vgs term .* of the admittance at its nodes"):
        reader.read(tmp_path)


def test_swapped_terminal_of_a_full_device_fails(tmp_path):
    # gm read as gds, with the 330-ohm partners still there
    write_sweeps(tmp_path, changes={VGS: SERIES[VDS], VDS: SERIES[VGS]})
    with pytest.raises(SimulationError, match="xm1: the swept"):
        characterisation(partners(330.0)).read(tmp_path)


@pytest.mark.parametrize("name, damage", [
    ("dc1.raw", lambda path: path.unlink()),
    ("ac0.raw", lambda path: path.unlink()),
    ("dc4.raw", lambda path: path.write_text(path.read_text()[:-40])),
    ("ac2.raw", lambda path: replace_value(path, 0, "i(vt0_0)", "1.0e-9,x")),
    ("dc0.raw", lambda path: replace_value(path, 7, "i(vt0_0)", "nan")),
], ids=["dc missing", "ac missing", "dc cut", "ac garbled", "dc nan"])
def test_broken_file_fails_beside_strong_nodes(tmp_path, name, damage):
    write_sweeps(tmp_path, SMALL, LOW_GM)
    damage(tmp_path / name)
    with pytest.raises(SimulationError):
        characterisation(partners(330.0)).read(tmp_path)
