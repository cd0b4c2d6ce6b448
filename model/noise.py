"""Input-referred noise of the linearised circuit.

Each device's main current carries the thermal and flicker noise that ngspice
gives it alone at its operating point, and each plain resistor 4kT/R. The
output density is the sum of every source's density times the squared
magnitude of its transimpedance to the output, found from one adjoint solve a
frequency, and is referred to the input through the circuit's own gain, solved
from the same LU factors.
"""

import numpy as np

from .netlist import KIT_DEVICES

BOLTZMANN = 1.380649e-23


class NoiseError(ValueError):
    """Noise that the model can't sum."""


def input_noise(distortion, device_noise, frequencies, input_amplitude, temperature_c):
    """Input-referred density (V^2/Hz) at each frequency, and each source's part of it."""
    circuit = distortion.circuit
    kelvin = temperature_c + 273.15
    sources = [e for e in circuit.elements if e.kind in KIT_DEVICES and e.name in device_noise]
    missing = [e.name for e in circuit.elements
               if e.kind in KIT_DEVICES and e.kind != "cap_cmim" and e.name not in device_noise]
    if missing:
        raise NoiseError(f"no noise density for {missing[0]} and {len(missing) - 1} more devices")
    resistors = [e for e in circuit.elements if e.kind == "r"]

    total = np.zeros(len(frequencies))
    parts = {}
    for n, frequency in enumerate(frequencies):
        factors = circuit.factor(frequency)
        adjoint = distortion.adjoint(factors)
        gain = abs(distortion.output_of(distortion.first_order(frequency, factors=factors))) / input_amplitude
        if gain == 0:
            raise NoiseError(f"no gain at {frequency:g} Hz")
        for element in sources:
            transimpedance = adjoint @ distortion.injection(element, 1.0)
            density = abs(transimpedance) ** 2 * device_noise[element.name][n] / gain ** 2
            parts.setdefault(element.name, np.zeros(len(frequencies)))[n] = density
            total[n] += density
        for element in resistors:
            plus, minus = (circuit.node(node) for node in element.nodes)
            transimpedance = (adjoint[plus] if plus is not None else 0) - (adjoint[minus] if minus is not None else 0)
            density = abs(transimpedance) ** 2 * 4 * BOLTZMANN * kelvin / element.value / gain ** 2
            parts.setdefault(element.name, np.zeros(len(frequencies)))[n] = density
            total[n] += density
    return total, parts


def integrated_uvrms(frequencies, density):
    """Root of the density integrated over the sweep, in uVrms."""
    if len(frequencies) < 2 or np.any(np.diff(frequencies) <= 0) or not np.all(np.isfinite(density)):
        raise NoiseError("the noise sweep is not a rising, finite table")
    return float(np.sqrt(np.trapezoid(density, frequencies)) * 1e6)
