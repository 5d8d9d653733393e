"""Channel measurements: S-parameters from ngspice AC data, a pulse response from S21 by FFT,
and a reader for the tables that ngspice's wrdata writes (AC or transient).

Definitions: a port is driven by a source Vs through 50 ohm and every other port ends in 50 ohm;
S21 = 2 V2 / Vs, NEXT = 2 V(victim near end) / Vs. Every function refuses input it cannot judge
(ChannelMeasError): a missing or garbled file, a frequency outside the data, a grid that is not
uniform. A refusal is never a pass.
"""

from pathlib import Path

import numpy as np


class ChannelMeasError(ValueError):
    """Input that a channel measurement cannot judge."""


def read_table(path):
    """Columns of an ngspice wrdata file (wr_singlescale and wr_vecnames set).

    Returns {scale name: array, vector name: array}; a vector written as two columns of the same
    name (real, imaginary: AC data) comes back complex.
    """
    path = Path(path)
    if not path.is_file():
        raise ChannelMeasError(f"no table {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise ChannelMeasError(f"table {path} holds no data")
    head = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise ChannelMeasError(f"table {path} has an unreadable line: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(head):
        raise ChannelMeasError(f"table {path}: rows do not match the {len(head)} column names")
    if not np.all(np.isfinite(data)):
        raise ChannelMeasError(f"table {path} holds a value that is not a number")
    out = {head[0]: data[:, 0]}
    col = 1
    while col < len(head):
        name = head[col]
        if col + 1 < len(head) and head[col + 1] == name:
            out[name] = data[:, col] + 1j * data[:, col + 1]
            col += 2
        else:
            out[name] = data[:, col]
            col += 1
    return out


def s_param(v_port, v_source=1.0):
    """S21 (or NEXT) = 2 V_port / V_source, for 50 ohm source and loads."""
    v_source = np.asarray(v_source)
    if np.any(v_source == 0):
        raise ChannelMeasError("a source voltage of zero gives no S-parameter")
    return 2 * np.asarray(v_port) / v_source


def db(x):
    """20 log10 |x|."""
    return 20 * np.log10(np.abs(x))


def value_at(freq, x, f0):
    """x at frequency f0 by linear interpolation of real and imaginary parts; f0 must lie in the
    data."""
    freq = np.asarray(freq, dtype=float)
    x = np.asarray(x)
    if freq.ndim != 1 or freq.shape != x.shape or len(freq) < 1:
        raise ChannelMeasError("frequency and data arrays must be one-dimensional and equal")
    if np.any(np.diff(freq) <= 0):
        raise ChannelMeasError("frequencies must rise")
    if not freq[0] <= f0 <= freq[-1]:
        raise ChannelMeasError(f"{f0:g} Hz lies outside the data ({freq[0]:g} to {freq[-1]:g} Hz)")
    return np.interp(f0, freq, x.real) + 1j * np.interp(f0, freq, np.imag(x))


def worst_db(*values):
    """The worst (largest) of several crosstalk transfers in dB, e.g. NEXT from each neighbour."""
    if not values:
        raise ChannelMeasError("no values to pick a worst from")
    return max(float(db(v)) for v in values)


def trapezoid_spectrum(freq, width, edge, t0=0.0):
    """Fourier transform of a unit pulse starting at t0: a linear rise over `edge`, 50 % points
    `width` apart, a linear fall over `edge` (a rectangle of `width` convolved with a unit-area
    rectangle of `edge`)."""
    if width <= 0 or edge <= 0:
        raise ChannelMeasError("a pulse needs a positive width and edge")
    freq = np.asarray(freq, dtype=float)
    centre = t0 + (width + edge) / 2
    return width * np.sinc(freq * width) * np.sinc(freq * edge) * np.exp(-2j * np.pi * freq * centre)


def pulse_from_s21(freq, s21, s21_dc, width, edge, t0=0.0):
    """Far-end voltage for a trapezoid source pulse of 1 V through 50 ohm, from S21 by FFT.

    freq must be the uniform grid df, 2 df, ... K df (S21 above K df is taken as zero);
    s21_dc is S21 at 0 Hz. V_far(f) = S21(f) / 2 * P(f). Returns (t, v) on dt = 1 / (2 K df),
    over one period 1 / df.
    """
    freq = np.asarray(freq, dtype=float)
    s21 = np.asarray(s21, dtype=complex)
    if freq.ndim != 1 or freq.shape != s21.shape or len(freq) < 8:
        raise ChannelMeasError("pulse_from_s21 needs equal arrays of at least 8 frequencies")
    df = freq[0]
    k = np.arange(1, len(freq) + 1)
    if df <= 0 or np.max(np.abs(freq - k * df)) > 1e-6 * df:
        raise ChannelMeasError("pulse_from_s21 needs the uniform grid df, 2 df, ... K df")
    f_all = np.concatenate([[0.0], freq])
    h = np.concatenate([[complex(s21_dc)], s21])
    spectrum = h / 2 * trapezoid_spectrum(f_all, width, edge, t0)
    spectrum[-1] = spectrum[-1].real          # the Nyquist bin of a real signal
    n = 2 * len(freq)
    v = np.fft.irfft(spectrum, n=n) * n * df
    t = np.arange(n) / (n * df)
    return t, v


def max_error_rel_peak(v, v_ref):
    """max |v - v_ref| over max |v_ref|: the worst sample's error relative to the reference peak."""
    v, v_ref = np.asarray(v, dtype=float), np.asarray(v_ref, dtype=float)
    if v.shape != v_ref.shape or v.size == 0:
        raise ChannelMeasError("compare waveforms of equal, non-zero length")
    peak = np.max(np.abs(v_ref))
    if peak == 0 or not np.all(np.isfinite(v)) or not np.all(np.isfinite(v_ref)):
        raise ChannelMeasError("a reference of zero or a value that is not a number")
    return float(np.max(np.abs(v - v_ref)) / peak)
