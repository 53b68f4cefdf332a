"""Second-order delta-sigma modulator"""

import numpy as np

from . import timebase

PREROLL = 1024


def modulate(u, return_states=False):
    """Two integrators with gains of one half, the second one fed from the first one's new state.

    This is the classic second-order loop (feedback gains 1 and 2) with its states scaled by one
    half and one quarter. It puts more of the noise near 450 MHz from the carrier, where the taps
    have their zeros, than two delaying integrators do. In a 65536-sample spectrum of a 0.7 tone
    the Hann taps then remove 24.0 dB of the 250 to 450 MHz noise against 22.2 dB.
    """
    u = np.asarray(u, dtype=float)
    if u.ndim != 1:
        raise ValueError("modulator input must be one-dimensional")
    if not np.all(np.isfinite(u)) or np.max(np.abs(u), initial=0.0) > 1.0:
        raise ValueError("modulator input must be finite and within +-1")

    bits = np.empty(u.size, dtype=np.int8)
    states = np.empty((u.size, 2))
    x1 = 0.0
    x2 = 0.0
    for n, un in enumerate(u):
        v = 1.0 if x2 >= 0.0 else -1.0
        bits[n] = v
        states[n] = x1, x2
        x1 = x1 + 0.5 * (un - v)
        x2 = x2 + 0.5 * (x1 - v)

    if return_states:
        return bits, states
    return bits


def tone_inputs(count, amplitude=timebase.TONE_AMPLITUDE, start=0):
    """I and Q inputs for samples start .. start+count-1, each taken at the instant its slot is sent."""
    m = np.arange(start, start + count)
    w = 2 * np.pi * timebase.F_TONE
    i_in = amplitude * np.cos(w * m * timebase.T_SAMPLE)
    q_in = amplitude * np.sin(w * (m * timebase.T_SAMPLE + timebase.SLOT))
    return i_in, q_in


def tone_streams(count, amplitude=timebase.TONE_AMPLITUDE, preroll=PREROLL):
    """One-bit I and Q streams for samples 0 .. count-1, after a discarded pre-roll of the same tone."""
    i_in, q_in = tone_inputs(count + preroll, amplitude, start=-preroll)
    return modulate(i_in)[preroll:], modulate(q_in)[preroll:]
