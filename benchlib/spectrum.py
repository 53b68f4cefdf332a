"""Spectrum measures"""

import numpy as np

from . import slots, timebase
from .wave import MeasureError

POINTS_PER_PERIOD = 128
NOISE_BAND = (250e6, 450e6)


def whole_periods(t0, t1, frequency, name="record"):
    count = (t1 - t0) * frequency
    if t1 <= t0 or abs(count - round(count)) > 1e-6 * max(1.0, count):
        raise MeasureError(f"{name} {t0 * 1e9:.4f} to {t1 * 1e9:.4f} ns is not a whole number "
                           f"of {1e-6 * frequency:.4f} MHz periods")
    return int(round(count))


def uniform(t, v, t0, t1, points):
    """Samples of v on points uniform instants from t0, the last one step before t1."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.shape != v.shape:
        raise MeasureError("waveform needs matching time and value arrays of two points or more")
    tolerance = 1e-6 * (t1 - t0)
    if t[0] > t0 + tolerance or t[-1] < t1 - tolerance:
        raise MeasureError(f"record {t0 * 1e9:.4f} to {t1 * 1e9:.4f} ns is not covered by the "
                           f"waveform ({t[0] * 1e9:.4f} to {t[-1] * 1e9:.4f} ns)")
    grid = t0 + np.arange(points) * ((t1 - t0) / points)
    return np.interp(grid, t, v)


def amplitudes(t, v, t0, t1, points_per_period=POINTS_PER_PERIOD):
    """Peak amplitude phasors of bins 0 .. N/2 of the record, bin k at k / (t1 - t0)."""
    periods = (t1 - t0) * timebase.F_CARRIER
    points = int(np.ceil(periods * points_per_period / 2)) * 2
    samples = uniform(t, v, t0, t1, points)
    a = np.fft.rfft(samples) * (2.0 / points)
    a[0] /= 2
    return a


def power_dbm(amplitude, r_load=timebase.R_LOAD):
    power = abs(amplitude) ** 2 / (2 * r_load)
    if power <= 0:
        raise MeasureError("no power at the measured frequency")
    return 10 * np.log10(power / 1e-3)


def pout_dbm(t, vload, t0, t1, r_load=timebase.R_LOAD):
    """Power of the carrier fundamental in the load over a whole number of carrier periods."""
    periods = whole_periods(t0, t1, timebase.F_CARRIER)
    return power_dbm(amplitudes(t, vload, t0, t1)[periods], r_load)


def tone_bins(t0, t1):
    """Bins of the carrier, the tone (upper sideband) and the image in the record."""
    whole_periods(t0, t1, timebase.F_TONE, "tone record")
    record = t1 - t0
    carrier = int(round(timebase.F_CARRIER * record))
    tone = int(round((timebase.F_CARRIER + timebase.F_TONE) * record))
    image = int(round((timebase.F_CARRIER - timebase.F_TONE) * record))
    return carrier, tone, image


def tone_pout_dbm(t, vload, t0, t1, r_load=timebase.R_LOAD):
    _, tone, _ = tone_bins(t0, t1)
    return power_dbm(amplitudes(t, vload, t0, t1)[tone], r_load)


def image_dbc(t, vload, t0, t1):
    """Tone over image in dB, positive when the image is lower."""
    _, tone, image = tone_bins(t0, t1)
    a = amplitudes(t, vload, t0, t1)
    if abs(a[image]) == 0 or abs(a[tone]) == 0:
        raise MeasureError("tone or image bin is exactly zero")
    return 20 * np.log10(abs(a[tone]) / abs(a[image]))


def noise_to_tone(t, v, t0, t1, band=NOISE_BAND, network=None, points_per_period=POINTS_PER_PERIOD):
    """Power in the bins 250 to 450 MHz either side of the carrier over the tone bin's power.

    With a network, each bin is first divided by the network's transfer, which refers a load
    voltage back to the array's own output.
    """
    carrier, tone, _ = tone_bins(t0, t1)
    a = amplitudes(t, v, t0, t1, points_per_period)
    offset = np.abs(np.arange(a.size) - carrier) / (t1 - t0)
    slack = 1e-6 / (t1 - t0)
    in_band = (offset >= band[0] - slack) & (offset <= band[1] + slack)
    if not np.any(in_band):
        raise MeasureError("no bin falls in the noise band")

    # Refer to the array
    if network is not None:
        used = in_band.copy()
        used[tone] = True
        a = a.astype(complex)
        a[used] = a[used] / network.transfer(np.flatnonzero(used) / (t1 - t0))

    if abs(a[tone]) == 0:
        raise MeasureError("the tone bin is exactly zero")
    return np.sum(np.abs(a[in_band]) ** 2) / abs(a[tone]) ** 2


def nr_db(t, vload, t0, t1, streams, network, band=NOISE_BAND):
    """Band noise below the same streams through one tap of equal total capacitance, in dB.

    The load spectrum is referred back to the array through the network model, so the figure is
    the array's own and does not depend on the matching network. The reference is the ideal slot
    sequence I, /Q, /I, Q held for each slot. Both are noise over the wanted tone in the spectrum
    of the same one-tone-period record, so the figure compares spectra of one record and not
    power spectral densities.
    """
    measured = noise_to_tone(t, vload, t0, t1, band, network)
    t_ref, v_ref = slots.source_waveform(streams)
    reference = noise_to_tone(t_ref, v_ref, t0, t1, band)
    return 10 * np.log10(reference / measured)
