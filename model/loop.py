# ---------------------------------------------------------------------------
# loop.py    difference-equation model of the modulator loop
# ---------------------------------------------------------------------------
import dataclasses

import numpy as np

from measure import spectrum


@dataclasses.dataclass
class Loop:
    """Coefficients of the two complex integrators, in units of full scale."""

    a1: float = 1 / 3
    c1: float = -1 / 2
    a2: complex = 0.5j

    def run(self, tone, start=(0j, 0j)):
        """Bits of the 1-bit quadrature loop for the complex input tone."""
        first, second = start
        previous_input, previous_output = 0j, 0j
        output = np.empty(len(tone), dtype=complex)
        states = np.empty((len(tone), 2), dtype=complex)
        for n, sample in enumerate(tone):
            first, second = (1j * first + self.a1 * (previous_input - previous_output),
                             1j * second + self.c1 * first - self.a2 * previous_output)
            decision = np.sign(second.real) + 1j * np.sign(second.imag)
            decision = complex(decision.real or 1.0, decision.imag or 1.0)
            output[n] = decision
            states[n] = first, second
            previous_input, previous_output = sample, decision
        return output, states


def tone(length, bin_number, record=spectrum.RECORD, amplitude=0.5, phase=0.0):
    """A complex tone at bin_number of a record-point coherent grid."""
    n = np.arange(length)
    return amplitude * np.exp(1j * (2 * np.pi * bin_number * n / record + phase))
