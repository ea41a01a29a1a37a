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

The same pair of runs can be made in a transient, where no operating point
converges by Newton iteration: a sine in series with the cut and then a sine
current into brk, at a few frequencies around the crossover, each response
taken as a phasor (qbg.phasor) and referred to its own injection. The probes
become a 0 V source in series with a voltage B source, and a current B source
(benches/tones.spice); read_tone_plan and tone_loop_gain below read them.

The method is that of M. Tian, V. Visvanathan, J. Hantgan and K. Kundert,
"Striving for small-signal stability", IEEE Circuits and Devices Magazine,
2001.
"""

import numpy as np

from qbg import MeasurementError, finite_array
from qbg.phasor import settled_phasor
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


def read_tone_plan(path):
    """Tones of a transient loop bench from the lines "name = value" that its
    deck prints: frequencies f1 to fN, voltage tone starts v1 to vN, current
    tone starts c1 to cN, the end of the last tone stop, the settling time of
    each tone w1 to wN, and volt_amp (V) and curr_amp (A). The tones run back
    to back, voltage injection first, and each is measured from its start plus
    its settling time to the next tone's start.

    Returns the frequencies and, for each injection, its amplitude and one
    (tone start, window start, window stop) a tone."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None
    values = {}
    for line in lines:
        name, equals, number = line.partition("=")
        if not equals:
            continue
        try:
            values[name.strip().lower()] = float(number)
        except ValueError:
            raise MeasurementError(f"{path}: {line.strip()!r} is not a number") from None

    # Collect the tones
    count = 0
    while f"f{count + 1}" in values:
        count += 1
    if count < 3:
        raise MeasurementError(f"{path}: {count} tones, need three or more")
    if any(f"{kind}{count + 1}" in values for kind in "fvcw"):
        raise MeasurementError(f"{path}: the tones are not numbered 1 to {count}")
    names = [f"{kind}{k}" for kind in "vcw" for k in range(1, count + 1)]
    missing = [name for name in names + ["stop", "volt_amp", "curr_amp"] if name not in values]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    freq = np.array([values[f"f{k}"] for k in range(1, count + 1)])
    settle = [values[f"w{k}"] for k in range(1, count + 1)]
    voltage = [values[f"v{k}"] for k in range(1, count + 1)] + [values["c1"]]
    current = [values[f"c{k}"] for k in range(1, count + 1)] + [values["stop"]]

    # Window each tone after its settling time
    injections = []
    for amplitude, bounds in ((values["volt_amp"], voltage), (values["curr_amp"], current)):
        if amplitude <= 0 or np.any(np.diff(bounds) <= 0):
            raise MeasurementError(f"{path}: amplitudes must be positive and tones in order")
        windows = [(bounds[k], bounds[k] + settle[k], bounds[k + 1]) for k in range(count)]
        injections.append((amplitude, windows))
    return freq, injections


def tone_loop_gain(time, vx, ix, plan):
    """Loop gain at each tone of a transient with voltage, then current injection.

    vx is the probe node voltage and ix the probe current as in the AC runs,
    and plan is what read_tone_plan returns. Each phasor is referred to the
    sine of its own injection, so the pair of runs stands for ac 1 on Vprobe
    and then on Iprobe."""
    freq, ((volt_amp, volt_windows), (curr_amp, curr_windows)) = plan
    runs = []
    for amplitude, windows in ((volt_amp, volt_windows), (curr_amp, curr_windows)):
        run = [[settled_phasor(time, signal, f, begin, end, start) / amplitude
                for f, (start, begin, end) in zip(freq, windows)] for signal in (vx, ix)]
        runs.extend(np.array(phasors) for phasors in run)
    return freq, tian_loop_gain(*runs)


def gain_in_db(freq, gain, fewest, most, size_message):
    """Frequency, loop gain magnitude in dB and unwrapped phase in degrees,
    after checking the arrays: matching sizes from fewest to most points
    (most None for no bound), frequency positive and increasing, gain finite
    and never zero."""
    freq = finite_array(freq, "frequency")
    try:
        gain = np.asarray(gain, dtype=complex)
    except (TypeError, ValueError):
        raise MeasurementError("loop gain: not a list of numbers") from None
    if freq.size != gain.size or freq.size < fewest or (most is not None and freq.size > most):
        raise MeasurementError(size_message)
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequency is not positive and increasing")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise MeasurementError("loop gain is zero or not finite")
    return freq, 20 * np.log10(np.abs(gain)), np.degrees(np.unwrap(np.angle(gain)))


def phase_margin(freq, gain):
    """Lowest phase margin over the unity-gain crossings going down, in
    degrees, and the crossover frequency in Hz."""
    # Unwrap the phase from the lowest frequency
    freq, magnitude_db, phase = gain_in_db(freq, gain, 2, None, "need matching frequency and gain arrays")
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


def margin_from_tones(freq, gain):
    """Phase margin in degrees and crossover in Hz from the loop gain at a few
    frequencies around the crossover, lowest margin over the crossings going down.

    Magnitude in dB and phase are interpolated in log frequency by the one
    polynomial through every point, which follows the phase near the crossover
    far better than straight lines between points a factor of 1.7 apart.
    """
    # Unwrap the phase from a lag at the lowest tone
    freq, magnitude_db, phase = gain_in_db(
        freq, gain, 3, 9, "need matching frequency and gain arrays of 3 to 9 tones")
    if not -180 < phase[0] < 0:
        raise MeasurementError(
            f"loop gain phase {phase[0]:.1f} deg at {freq[0]:g} Hz, so the loop does not lag there")
    if magnitude_db[0] <= 0 or magnitude_db[-1] >= 0:
        raise MeasurementError(
            f"loop gain {magnitude_db[0]:.2f} dB at {freq[0]:g} Hz and {magnitude_db[-1]:.2f} dB "
            f"at {freq[-1]:g} Hz does not cross 0 dB between them")

    # Find each crossing on the magnitude polynomial by bisection
    log_freq = np.log10(freq)
    magnitude = np.polynomial.Polynomial.fit(log_freq, magnitude_db, freq.size - 1)
    phase_fit = np.polynomial.Polynomial.fit(log_freq, phase, freq.size - 1)
    margins = []
    for i in np.flatnonzero((magnitude_db[:-1] > 0) & (magnitude_db[1:] <= 0)):
        low, high = log_freq[i], log_freq[i + 1]
        for _ in range(60):
            middle = (low + high) / 2
            low, high = (middle, high) if magnitude(middle) > 0 else (low, middle)
        margins.append((180 + phase_fit(low), 10 ** low))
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
