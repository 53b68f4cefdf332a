"""Matching network"""

from dataclasses import dataclass

import numpy as np

from . import timebase

UNIT_CAP = 25e-15
UNITS_PER_SIDE = 40


@dataclass(frozen=True)
class Network:
    """Per side: Ca from the bottom-plate source to out, L1 to mid, Cp across mid, L2 to the load."""
    ca: float
    l1: float
    cp: float
    l2: float
    q: float = 15.0
    r_load: float = timebase.R_LOAD
    f0: float = timebase.F_CARRIER

    def __post_init__(self):
        for name in ("ca", "l1", "cp", "l2", "q", "r_load", "f0"):
            value = getattr(self, name)
            if not np.isfinite(value) and not (name == "q" and value == np.inf):
                raise ValueError(f"network {name} must be finite")
            if value <= 0:
                raise ValueError(f"network {name} must be positive, got {value}")

    def series_resistance(self, inductance):
        return 2 * np.pi * self.f0 * inductance / self.q

    def transfer(self, f):
        """Load voltage lp - ln per volt of differential source vp - vn, with vn = -vp."""
        f = np.asarray(f, dtype=float)
        flat = f.ravel()
        h = np.zeros(flat.size, dtype=complex)
        active = flat != 0
        h[active] = self._solve(np.abs(flat[active]))
        h[flat < 0] = np.conj(h[flat < 0])
        return h.reshape(f.shape)

    def _solve(self, f):
        s = 2j * np.pi * f
        y_ca = s * self.ca
        y_l1 = 1 / (self.series_resistance(self.l1) + s * self.l1)
        y_l2 = 1 / (self.series_resistance(self.l2) + s * self.l2)
        y_cp = s * self.cp
        g_load = np.full(f.shape, 1 / self.r_load, dtype=complex)

        # Stamp nodes outp outn midp midn lp ln
        y = np.zeros(f.shape + (6, 6), dtype=complex)

        def stamp(a, b, admittance):
            y[:, a, a] += admittance
            if b is not None:
                y[:, b, b] += admittance
                y[:, a, b] -= admittance
                y[:, b, a] -= admittance

        for side in (0, 1):
            out, mid, load = side, 2 + side, 4 + side
            stamp(out, None, y_ca)
            stamp(out, mid, y_l1)
            stamp(mid, load, y_l2)
        stamp(2, 3, y_cp)
        stamp(4, 5, g_load)

        # Drive the bottom plates with +-1/2
        current = np.zeros(f.shape + (6, 1), dtype=complex)
        current[:, 0, 0] = y_ca * 0.5
        current[:, 1, 0] = -y_ca * 0.5
        v = np.linalg.solve(y, current)[:, :, 0]
        return v[:, 4] - v[:, 5]


def matched(ca=UNITS_PER_SIDE * UNIT_CAP, r_array=200.0, q=15.0, r_load=timebase.R_LOAD,
            f0=timebase.F_CARRIER):
    """Lossless L match from r_load up to r_array differential, and L1 resonating the array."""
    w0 = 2 * np.pi * f0
    ratio = np.sqrt(r_array / r_load - 1)
    l2 = ratio * r_load / w0 / 2
    cp = ratio / (r_array * w0)
    l1 = 1 / (w0**2 * ca / 2) / 2
    return Network(ca=float(ca), l1=float(l1), cp=float(cp), l2=float(l2), q=float(q),
                   r_load=float(r_load), f0=float(f0))
