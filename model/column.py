"""Dual-slope conversion of the column read-out, written as its equations."""

import math
from dataclasses import dataclass

STROBES = 35
FULL_SCALE = 32
CELLS = 16
TRIM_SETTINGS = 16
TYPICAL_TRIM = 7
INTEGRATE_CLOCKS = 16
CANCEL_CLOCKS = 12.5
REFERENCE_STACKS = 8
VTH = 0.70
ROOM_KELVIN = 300.15


class ModelError(Exception):
    pass


@dataclass
class Parameters:
    """Block figures of one corner and range, all currents in reference units (Iref / 8)."""

    corner: str
    fast: bool
    temp_c: float
    full: list           # column current at 16 cells, each trim setting
    keep: float          # column current at zero cells (the keep-alive), trim 7
    cancel: float        # cancel stack current
    swing_low_pct: float  # column-to-reference ratio at vint 0.70 V against 1.00 V
    swing_top_pct: float  # the same at 1.37 V
    kappa: float         # share of the column charge that the integrator keeps
    edges: float         # offset from the phase edges, counts
    count_v: float       # one count on the integrator, V
    offset_mv: float     # comparator offset, static
    lag_mv: float        # comparator lag on the falling ramp
    leak_pa: float       # current into vint in its hold state
    unit_ua: float       # cell current of the range
    noise_count: float   # clamp, cell and mirror noise over the integration, .noise estimate, counts rms

    def check(self):
        if len(self.full) != TRIM_SETTINGS:
            raise ModelError(f"{len(self.full)} trim settings, expected {TRIM_SETTINGS}")
        for name in ("keep", "cancel", "kappa", "count_v", "unit_ua"):
            if not getattr(self, name) > 0:
                raise ModelError(f"{name} must be positive, not {getattr(self, name)}")
        if any(not value > 0 for value in self.full):
            raise ModelError("a column current at 16 cells is not positive")
        if self.noise_count < 0:
            raise ModelError("noise must not be negative")
        return self


# GAIN

def keep_alive(p, trim):
    """The keep-alive goes through the same mirror legs as the cells."""
    return p.keep * p.full[trim] / p.full[TYPICAL_TRIM]


def ratio(p, trim):
    """DC column-to-reference ratio a cell, alpha(trim) * r."""
    return (p.full[trim] - keep_alive(p, trim)) / CELLS


def swing(p, top):
    """Mean column-to-reference ratio while vint runs from vth to top, against its value at 1.00 V.

    A parabola through the three levels of the keep-alive bench, averaged over the ramp.
    """
    points = [(0.70, 1 + p.swing_low_pct / 100), (1.00, 1.0), (1.37, 1 + p.swing_top_pct / 100)]

    def level(v):
        total = 0.0
        for i, (xi, yi) in enumerate(points):
            term = yi
            for j, (xj, _) in enumerate(points):
                if i != j:
                    term *= (v - xj) / (xi - xj)
            total += term
        return total

    if top <= VTH:
        return level(VTH)
    steps = 32
    width = (top - VTH) / steps
    return sum(level(VTH + (n + 0.5) * width) for n in range(steps)) / steps


def gain(p, trim, products=CELLS):
    """Conversion gain g: counts a product over the ideal two."""
    first = p.kappa * 2 * ratio(p, trim)
    top = VTH + products * first * p.count_v
    return first * swing(p, top) / 2


# OFFSET

def keep_offset(p, trim):
    """Keep-alive charge over the integration against the cancel stack's, counts."""
    keep = p.kappa * INTEGRATE_CLOCKS * keep_alive(p, trim) / REFERENCE_STACKS
    return keep - CANCEL_CLOCKS * p.cancel / REFERENCE_STACKS


def comparator_offset(p):
    """A lag counts strobes already below vth, an offset needs vint above it."""
    return (p.lag_mv - p.offset_mv) / (1000 * p.count_v)


def leakage_offset(p, products):
    """Leakage into vint from the start of integration to the last strobe, counts."""
    clocks = INTEGRATE_CLOCKS + 2 * products
    return p.leak_pa * 1e-12 * clocks / (REFERENCE_STACKS * p.unit_ua * 1e-6)


def offset(p, trim, products=0):
    """b: every part of the conversion's offset, counts."""
    return keep_offset(p, trim) + p.edges + comparator_offset(p) + leakage_offset(p, products)


# CONVERSION

def level(p, k, trim):
    """2k g + b: where the integrator stands in counts when de-integration starts."""
    return 2 * k * gain(p, trim, k) + offset(p, trim, k)


def code(x, noise=0.0):
    """Strobes j = 1 to 35 at which x - j + e is still positive."""
    return sum(1 for j in range(1, STROBES + 1) if x - j + noise > 0)


def convert(p, k, trim, noise=0.0):
    if not 0 <= k <= CELLS:
        raise ModelError(f"{k} products, expected 0 to {CELLS}")
    if not 0 <= trim < TRIM_SETTINGS:
        raise ModelError(f"trim {trim}, expected 0 to {TRIM_SETTINGS - 1}")
    return code(level(p, k, trim), noise)


# TRIM

def trim_search(read):
    """Sweeps the trim up from 0 on an all-ones conversion and keeps the lowest setting that reads 32."""
    for setting in range(TRIM_SETTINGS):
        if read(setting) == FULL_SCALE:
            return setting
    raise ModelError("no trim setting reads full scale")


def model_trim(p):
    return trim_search(lambda setting: convert(p, CELLS, setting))


# LINEARITY

def inl(p, trim):
    """Largest distance of 2k g + b from the middle of code 2k's bin, over all 17 sums, counts.

    Below 0.5 every sum reads exactly 2k.
    """
    return max(abs(level(p, k, trim) - (2 * k + 0.5)) for k in range(CELLS + 1))


# NOISE

def window_charge_rms(frequency, density, window):
    """rms charge of a current noise density (A/rtHz, one-sided) integrated for window seconds.

    The integration is a boxcar, |H(f)| = |sin(pi f T) / (pi f)|, summed by trapezoids on the
    simulated grid.
    """
    if len(frequency) != len(density) or len(frequency) < 2:
        raise ModelError("noise spectrum needs two or more points of frequency and density")
    power = []
    for f, s in zip(frequency, density):
        if f <= 0 or s < 0:
            raise ModelError(f"bad noise point {f} Hz, {s} A/rtHz")
        response = math.sin(math.pi * f * window) / (math.pi * f)
        power.append(s * s * response * response)
    total = 0.0
    for index in range(1, len(frequency)):
        total += (frequency[index] - frequency[index - 1]) * (power[index] + power[index - 1]) / 2
    return math.sqrt(total)


# TEMPERATURE

def mismatch_at(error_pct, temp_c, trim_temp_c=27.0):
    """Threshold mismatch turns into current error through gm/I, which goes as 1/T in weak inversion."""
    return error_pct * (trim_temp_c + 273.15) / (temp_c + 273.15)
