"""Device current model"""

from dataclasses import dataclass

import numpy

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + KELVIN) / CHARGE


def subthreshold_current(i_s, aspect, vgs, vth, n, vds, vt):
    """Equation 2 of the DTMOS ring oscillator paper, referred to the source."""
    return i_s * aspect * numpy.exp((vgs - vth) / (n * vt)) * (1 - numpy.exp(-vds / vt))


def transconductance(i_d, n, vt):
    """Equation 3 of the DTMOS ring oscillator paper."""
    return i_d / (n * vt)


def interpolation(u):
    """ln(1 + e^(u/2)) squared: e^u in weak inversion, (u/2)^2 in strong inversion."""
    return numpy.logaddexp(0.0, numpy.asarray(u, dtype=float) / 2) ** 2


@dataclass(frozen=True)
class Channel:
    """Fitted channel of one device: I_S in A, n, V_th and the DIBL coefficient in V and V/V."""

    i_s: float
    n: float
    vth: float
    dibl: float

    def current(self, aspect, vgs, vds, vt):
        """Source-referred EKV current, which equation 2 gives in weak inversion with V_th lowered by DIBL."""
        forward = (numpy.asarray(vgs) - self.vth + self.dibl * numpy.asarray(vds)) / (self.n * vt)
        return self.i_s * aspect * (interpolation(forward) - interpolation(forward - numpy.asarray(vds) / vt))


@dataclass(frozen=True)
class Diode:
    """Fitted body diode of one junction: saturation current in A and ideality."""

    i_sat: float
    ideality: float

    def current(self, vbs, vds, vt):
        """Body current of a device whose source and drain junctions are alike (one finger)."""
        scale = self.ideality * vt
        vbs = numpy.asarray(vbs)
        return self.i_sat * (numpy.expm1(vbs / scale) + numpy.expm1((vbs - numpy.asarray(vds)) / scale))
