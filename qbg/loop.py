"""Loop gain and phase margin by Tian's method

A bench cuts the loop at one wire that every loop path passes through. One
side of the cut keeps its node (brk below) and the elements on the other side
move to a new node (brk_fb). Iprobe must inject into the positive node of
Vprobe, and vx is the voltage of that node. With that rule either side of the
cut can be brk. The probes and the two ac runs are:

    Vprobe brk brk_fb dc 0 ac 1
    Iprobe 0 brk dc 0 ac 0

    .control
    set wr_singlescale
    set wr_vecnames
    ac dec 20 1 1g
    set run1 = $curplot
    alter @vprobe[acmag] = 0
    alter @iprobe[acmag] = 1
    ac dec 20 1 1g
    let vx1_re = real({$run1}.v(brk))
    let vx1_im = imag({$run1}.v(brk))
    let ix1_re = real({$run1}.i(vprobe))
    let ix1_im = imag({$run1}.i(vprobe))
    let vx2_re = real(v(brk))
    let vx2_im = imag(v(brk))
    let ix2_re = real(i(vprobe))
    let ix2_im = imag(i(vprobe))
    wrdata loop.dat vx1_re vx1_im ix1_re ix1_im vx2_re vx2_im ix2_re ix2_im
    .endc

The current i(vprobe) is the ngspice branch current, which flows from brk
through the source to brk_fb. Inside a subcircuit instance x1 the names become
v(x1.brk), i(v.x1.vprobe) and @v.x1.vprobe[acmag].

The method is that of M. Tian, V. Visvanathan, J. Hantgan and K. Kundert,
"Striving for small-signal stability", IEEE Circuits and Devices Magazine,
2001.
"""

import numpy as np

from qbg import MeasurementError, finite_array
from qbg.wrdata import read_columns

COLUMNS = ("frequency", "vx1_re", "vx1_im", "ix1_re", "ix1_im",
           "vx2_re", "vx2_im", "ix2_re", "ix2_im")


def tian_loop_gain(vx1, ix1, vx2, ix2):
    """Loop gain T from the probe node voltage and probe current of run 1
    (Vprobe at ac 1) and run 2 (Iprobe at ac 1)."""
    # Form T / (1 + T) from the double injection
    closed = 2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = closed / (1 - closed)
    if not np.all(np.isfinite(gain)):
        raise MeasurementError("loop gain is not finite")
    return gain


def read_loop_gain(path):
    """Frequency and loop gain from a file written by the probe runs."""
    freq, *parts = read_columns(path, COLUMNS)
    vx1, ix1, vx2, ix2 = (real + 1j * imag for real, imag in zip(parts[::2], parts[1::2]))
    return freq, tian_loop_gain(vx1, ix1, vx2, ix2)


def phase_margin(freq, gain):
    """Lowest phase margin over the unity-gain crossings going down, in
    degrees, and the crossover frequency in Hz."""
    freq = finite_array(freq, "frequency")
    try:
        gain = np.asarray(gain, dtype=complex)
    except (TypeError, ValueError):
        raise MeasurementError("loop gain: not a list of numbers") from None
    if freq.size != gain.size or freq.size < 2:
        raise MeasurementError("need matching frequency and gain arrays")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequency is not positive and increasing")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise MeasurementError("loop gain is zero or not finite")

    # Unwrap the phase from the lowest frequency
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if not -90 < phase[0] < 90:
        raise MeasurementError(
            f"loop gain phase {phase[0]:.1f} deg at {freq[0]:g} Hz, so the loop is not negative")
    if magnitude_db[0] <= 0:
        raise MeasurementError(f"loop gain {magnitude_db[0]:.2f} dB at {freq[0]:g} Hz")

    # Interpolate each crossing in log frequency
    log_freq = np.log10(freq)
    margins = []
    for i in np.flatnonzero((magnitude_db[:-1] > 0) & (magnitude_db[1:] <= 0)):
        fraction = magnitude_db[i] / (magnitude_db[i] - magnitude_db[i + 1])
        crossover = 10 ** (log_freq[i] + fraction * (log_freq[i + 1] - log_freq[i]))
        margins.append((180 + phase[i] + fraction * (phase[i + 1] - phase[i]), crossover))
    if not margins:
        raise MeasurementError(f"loop gain never falls to 1 below {freq[-1]:g} Hz")
    return min(margins)


FALLBACK = "Transient op started"


def check_converged_log(path):
    """Refuse an ngspice log where an operating point came from the transient fallback.

    An AC analysis after ngspice's transient operating point does not linearise the
    circuit at a converged point: the PSRR at typical read 14.8 to 21.6 dB after it,
    against 42.4 dB after Newton iteration and 42.4 dB from a transient with ripple.
    """
    try:
        text = open(path, errors="replace").read()
    except OSError as error:
        raise MeasurementError(f"cannot read the ngspice log {path}: {error.strerror}") from None
    if "Circuit:" not in text:
        raise MeasurementError(f"{path} is not an ngspice log")
    if FALLBACK in text:
        raise MeasurementError("an operating point came from ngspice's transient fallback, "
                               "so the AC analysis is not a linearisation at a converged point")
