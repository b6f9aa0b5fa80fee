#!/usr/bin/env python3
"""Second THD estimate for the thd bench: an FFT over exactly the last eight periods of its wrdata file."""
import os
import sys

import numpy

PERIODS = 8
POINTS_PER_PERIOD = 256
HARMONICS = range(2, 10)


def main():
    if len(sys.argv) > 1:
        path = sys.argv[1]
    else:
        path = os.path.join(os.environ["SIGNOFF_DIR"], "thd_wave.txt")
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[1] != 4 or data.shape[0] < 2 * PERIODS:
        sys.exit(f"thd_fft: {path} holds no waveform with its fundamental")
    time, current, frequency = data[:, 0], data[:, 1], data[0, 3]
    if not numpy.all(numpy.isfinite(data)) or frequency <= 0 or numpy.any(numpy.diff(time) <= 0):
        sys.exit(f"thd_fft: {path} has a bad time axis or fundamental")

    # The bench saves two steps before the window, so the start is inside the data
    start = time[-1] - PERIODS / frequency
    if start < time[0]:
        sys.exit(f"thd_fft: {path} holds less than {PERIODS} periods")
    count = PERIODS * POINTS_PER_PERIOD
    grid = start + numpy.arange(count) / (POINTS_PER_PERIOD * frequency)
    spectrum = numpy.abs(numpy.fft.rfft(numpy.interp(grid, time, current)))

    fundamental = spectrum[PERIODS]
    if fundamental <= 0:
        sys.exit("thd_fft: no fundamental")
    harmonics = numpy.sqrt(sum(spectrum[PERIODS * k] ** 2 for k in HARMONICS))
    if harmonics <= 0:
        sys.exit("thd_fft: no harmonic at all, so no THD in dB")
    print(f"thd_fft_dbc = {20 * numpy.log10(harmonics / fundamental):.4f}")


if __name__ == "__main__":
    main()
