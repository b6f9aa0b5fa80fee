#!/usr/bin/env python3
"""Fits of the cascade's sections in place, for the cascade7 ac bench.

The bench writes the differential output current and the differential X2 (or X) voltage of each
section. The transfer of a section is its state over the state before it (the first over the input
current), normalised at the lowest frequency, and is fitted with a pole or a pole pair and a delay:

    pole:   e^{-s tau} / (1 + s/w0)
    pair:   e^{-s tau} / (1 + s/(Q w0) + (s/w0)^2)

in log magnitude and phase, from the lowest frequency up to three times the cascade's -3 dB
frequency. fc_fit_mhz is the -3 dB frequency of the product of the fitted sections, a second figure
for the bench's fc_mhz.
"""
import math
import os
import sys

# One thread, as for every simulation of a run
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy  # noqa: E402

SECTIONS = (("pole", 1), ("low", 2), ("middle", 2), ("high", 2))
COLUMNS = 3 * (1 + len(SECTIONS))
BAND = 3.0
ITERATIONS = 100


class FitError(Exception):
    pass


def model(order, params, s):
    w0, tau = math.exp(params[0]), params[-1]
    if order == 1:
        shape = 1 + s / w0
    else:
        shape = 1 + s / (math.exp(params[1]) * w0) + (s / w0) ** 2
    return numpy.exp(-s * tau) / shape


# The model is normalised at the lowest frequency like the measured transfer, phase included,
# because otherwise the fit takes that phase (0.7 degree for the real pole at 100 kHz) for a delay.
def residual(order, params, s, measured):
    shape = model(order, params, s)
    ratio = measured / (shape / shape[0])
    return numpy.concatenate((numpy.log(numpy.abs(ratio)), numpy.angle(ratio)))


def start(order, frequency, response):
    phase = numpy.unwrap(numpy.angle(response))
    target = -math.pi / 4 if order == 1 else -math.pi / 2
    past = numpy.nonzero(phase <= target)[0]
    if len(past) == 0:
        raise FitError(f"the phase never reaches {math.degrees(target):.0f} degrees in the band")
    w0 = 2 * math.pi * frequency[past[0]]
    if order == 1:
        return numpy.array([math.log(w0), 0.0])
    q = max(abs(response[past[0]]), 0.3)
    return numpy.array([math.log(w0), math.log(q), 0.0])


def fit(order, frequency, response):
    s = 2j * math.pi * frequency
    params = start(order, frequency, response)
    damping = 1e-3
    error = residual(order, params, s, response)
    cost = float(error @ error)
    for _ in range(ITERATIONS):
        jacobian = numpy.empty((len(error), len(params)))
        for k in range(len(params)):
            step = numpy.zeros(len(params))
            step[k] = 1e-6 if k < len(params) - 1 else 1e-6 / math.exp(params[0])
            jacobian[:, k] = (residual(order, params + step, s, response) - error) / step[k]
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        while True:
            move = numpy.linalg.solve(normal + damping * numpy.diag(numpy.diag(normal)), -gradient)
            trial = params + move
            trial_error = residual(order, trial, s, response)
            trial_cost = float(trial_error @ trial_error)
            if trial_cost < cost:
                damping = max(damping / 3, 1e-9)
                break
            damping *= 4
            if damping > 1e9:
                return params, math.sqrt(cost / len(error))
        settled = cost - trial_cost < 1e-14 * max(cost, 1e-30)
        params, error, cost = trial, trial_error, trial_cost
        if settled:
            break
    return params, math.sqrt(cost / len(error))


def read(path):
    if not os.path.isfile(path):
        raise FitError(f"no file {path}")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise FitError(f"{path}: unparsed data ({exc})") from None
    if data.shape[1] != COLUMNS or data.shape[0] < 20:
        raise FitError(f"{path}: expected {COLUMNS} columns of an ac sweep, found {data.shape[1]} "
                       f"columns in {data.shape[0]} rows")
    if not numpy.all(numpy.isfinite(data)):
        raise FitError(f"{path}: a value is not a finite number")
    frequency = data[:, 0]
    if numpy.any(frequency <= 0) or numpy.any(numpy.diff(frequency) <= 0):
        raise FitError(f"{path}: the frequency column is not rising")
    for k in range(1, 1 + len(SECTIONS)):
        if not numpy.allclose(data[:, 3 * k], frequency, rtol=1e-9):
            raise FitError(f"{path}: vector {k + 1} has another frequency axis")
    vectors = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(1 + len(SECTIONS))]
    if any(numpy.any(numpy.abs(v) == 0) for v in vectors):
        raise FitError(f"{path}: a vector is zero at some frequency")
    return frequency, vectors[0], vectors[1:]


def minus_3db(frequency, magnitude):
    relative = magnitude / magnitude[0]
    below = numpy.nonzero(relative < 1 / math.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise FitError("the response does not fall by 3 dB in the sweep")
    k = below[0]
    # log-frequency interpolation between the two points around -3 dB
    a, b = 20 * numpy.log10(relative[k - 1:k + 1])
    t = (-20 * math.log10(math.sqrt(2)) - a) / (b - a)
    return math.exp(math.log(frequency[k - 1]) + t * math.log(frequency[k] / frequency[k - 1]))


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."),
                                                             "cascade7_states.txt")
    try:
        frequency, output, states = read(path)
        fc = minus_3db(frequency, numpy.abs(output))
        band = frequency <= BAND * fc
        if numpy.count_nonzero(band) < 20:
            raise FitError(f"fewer than 20 points up to {BAND} times the -3 dB frequency")
        before = numpy.ones(len(frequency), dtype=complex)
        product = numpy.ones(len(frequency), dtype=complex)
        s = 2j * math.pi * frequency
        lines = []
        for (name, order), state in zip(SECTIONS, states):
            transfer = state / before
            transfer = transfer / transfer[0]
            params, rms = fit(order, frequency[band], transfer[band])
            before = state
            product = product * model(order, params, s)
            lines.append(f"{name}_f0_mhz = {math.exp(params[0]) / (2e6 * math.pi):.5f}")
            if order == 2:
                lines.append(f"{name}_q = {math.exp(params[1]):.5f}")
            lines.append(f"{name}_tau_ns = {params[-1] * 1e9:.5f}")
            lines.append(f"{name}_fit_rms = {rms:.6f}")
        lines.append(f"fc_fit_mhz = {minus_3db(frequency, numpy.abs(product)) / 1e6:.5f}")
    except FitError as exc:
        sys.exit(f"cascade7_fit: {exc}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
