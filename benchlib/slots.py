"""Slot sequences of the up-conversion"""

import numpy as np

from . import timebase
from .wave import MeasureError

# Slot signs per phase: p0 sends I, p1 /Q, p2 /I, p3 Q
PHASE_SIGN = np.array([1, -1, -1, 1])
HANN_TAPS = (1, 3, 5, 7, 8, 7, 5, 3, 1)


def slot_index(times, t_start=timebase.T_START):
    index = (np.asarray(times, dtype=float) - t_start) / timebase.SLOT
    rounded = np.round(index).astype(int)
    if np.any(np.abs(index - rounded) > 1e-3):
        raise MeasureError("send times are not on slot boundaries")
    return rounded


def slot_values(i_values, q_values, t_i, t_q, taps=(1,), t_start=timebase.T_START):
    """Slot n (from t_start) of the summed taps, normalized to their total; tap k sends 2k slots late."""
    i_values = np.asarray(i_values, dtype=float)
    q_values = np.asarray(q_values, dtype=float)
    n_i = slot_index(t_i, t_start)
    n_q = slot_index(t_q, t_start)
    if i_values.shape != n_i.shape or q_values.shape != n_q.shape:
        raise MeasureError("streams and send times differ in length")
    if np.any(n_i % 2 != 0) or np.any(n_q % 2 != 1) or np.any(n_i < 0):
        raise MeasureError("I must be sent in p0 or p2 and Q in p1 or p3, after the start")

    count = max(n_i.max(), n_q.max()) + 2 * len(taps) + 1
    values = np.zeros(count)
    for k, weight in enumerate(taps):
        np.add.at(values, n_i + 2 * k, weight * i_values * PHASE_SIGN[(n_i + 2 * k) % 4])
        np.add.at(values, n_q + 2 * k, weight * q_values * PHASE_SIGN[(n_q + 2 * k) % 4])
    return values / float(np.sum(taps))


def held_waveform(values, per_slot=16, t_start=timebase.T_START):
    """Each slot value held for its whole slot, on a uniform grid from t_start."""
    v = np.repeat(values, per_slot)
    t = t_start + np.arange(v.size) * (timebase.SLOT / per_slot)
    return t, v


def filtered(t, v, network):
    """Uniformly sampled waveform through the network, starting at rest, with no wrap-around."""
    dt = t[1] - t[0]
    size = 1 << int(np.ceil(np.log2(4 * v.size)))
    f = np.fft.rfftfreq(size, dt)
    return np.fft.irfft(np.fft.rfft(v, size) * network.transfer(f), size)[:v.size]


def source_waveform(streams, taps=(1,), per_slot=16):
    """Bottom-plate source of the streams through the given taps, one volt of differential swing per unit."""
    values = slot_values(streams["i"], streams["q"], streams["t_i"], streams["t_q"], taps,
                         float(streams["t_start"]))
    return held_waveform(values, per_slot, float(streams["t_start"]))


def load_waveform(streams, network, taps=(1,), per_slot=16):
    """Load voltage of the streams through the given taps and network."""
    t, v = source_waveform(streams, taps, per_slot)
    return t, filtered(t, v, network)
