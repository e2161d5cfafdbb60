#!/usr/bin/env python3
# ------------------------------------------------------------------------
# spectrum_fit.py   SiPM gain from a dark-count spectrum
# ------------------------------------------------------------------------
# Usage: python3 scripts/spectrum_fit.py HELD_FILE [--expect-gain-mv X]

import argparse
import math
import sys
from pathlib import Path

import numpy as np

MINIMUM_EVENTS      = 200
PEAK_EVENTS         = 10     # events a peak must hold
PEAK_SIGNIFICANCE   = 5.0    # excess over the valleys, in Poisson sigmas
CORE_WIDTH          = 1.5    # half width of a peak's counting window, in sigmas
FIT_WIDTH           = 3.0    # half width of a peak's fitted bins, in sigmas
BINS_PER_SIGMA      = 3
SHORTH_FRACTION     = 0.1
PARAMETERS_PER_PEAK = 4      # log height, centre, left level, right level
REWEIGHTINGS        = 2
MAXIMUM_ITERATIONS  = 200


class SpectrumError(Exception):
    pass


# ---------------------------------------------------------------- input
def read_values(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise SpectrumError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise SpectrumError(f"{path}: not a text file") from None
    except OSError as error:
        raise SpectrumError(f"{path}: {error.strerror}") from None

    values = []
    for number, line in enumerate(text.splitlines(), 1):
        field = line.strip()
        if not field or field.startswith("#"):
            continue
        try:
            value = float(field)
        except ValueError:
            raise SpectrumError(f"{path}:{number}: not a number: {field!r}") from None
        if not math.isfinite(value):
            raise SpectrumError(f"{path}:{number}: not a finite number: {field!r}")
        values.append(value)

    if not values:
        raise SpectrumError(f"{path}: no values")
    return np.array(values)


# ---------------------------------------------------------------- peak search
def window_counts(ordered, centres, half_width):
    centres = np.asarray(centres, dtype=float)
    upper = np.searchsorted(ordered, centres + half_width, side="right")
    lower = np.searchsorted(ordered, centres - half_width, side="left")
    return upper - lower


def resolution(ordered):
    steps = np.diff(np.unique(ordered))
    return float(steps.min()) if steps.size else 0.0


def half_maximum_width(ordered, centre, reach, bandwidth):
    step = bandwidth / 5
    edges = np.arange(centre - reach, centre + reach + step, step)
    counts, _ = np.histogram(ordered, bins=edges)
    offsets = np.arange(-20, 21)
    kernel = np.exp(-0.5 * (offsets / 5.0) ** 2)
    density = np.convolve(counts, kernel / kernel.sum(), mode="same")

    top = int(np.argmax(density))
    half = 0.5 * density[top]
    widths = []
    for direction in (-1, 1):
        index = top
        while 0 <= index + direction < density.size and density[index] >= half:
            index += direction
        if density[index] >= half:
            raise SpectrumError("the tallest peak has no half-maximum point")
        inner = index - direction
        fraction = (density[inner] - half) / (density[inner] - density[index])
        widths.append(step * (abs(inner - top) + fraction))

    # narrower side, pile-up widens the upper one
    measured = min(widths) / math.sqrt(2 * math.log(2))
    variance = measured ** 2 - bandwidth ** 2 - step ** 2 / 12
    return float(edges[top] + step / 2), math.sqrt(max(variance, 0.25 * bandwidth ** 2))


# The shortest interval holding a tenth of the events lies inside the
# tallest peak. The kernel is then widened to half the peak's width and
# the width measured again, because a narrow kernel leaves enough noise
# to cross half maximum early.
def tallest_peak(ordered):
    count = ordered.size
    span = max(int(SHORTH_FRACTION * count), 30)
    lengths = ordered[span - 1:] - ordered[:count - span + 1]
    start = int(np.argmin(lengths))
    grain = resolution(ordered)
    length = max(float(lengths[start]), grain)
    if length <= 0:
        raise SpectrumError("every value is the same")
    centre = 0.5 * (ordered[start] + ordered[start + span - 1])

    bandwidth = max(0.5 * length, grain)
    centre, sigma = half_maximum_width(ordered, centre, 8 * length + 4 * bandwidth, bandwidth)
    for _ in range(2):
        bandwidth = max(0.5 * sigma, grain)
        centre, sigma = half_maximum_width(ordered, centre, 6 * sigma + 4 * bandwidth, bandwidth)
    return centre, sigma


def refine(ordered, centre, half_width):
    for _ in range(5):
        low, high = np.searchsorted(ordered, [centre - half_width, centre + half_width])
        if high - low < 3:
            break
        centre = float(ordered[low:high].mean())
    return centre


def significant(ordered, centre, spacing, half_width):
    inside = window_counts(ordered, [centre], half_width)[0]
    valleys = window_counts(ordered, [centre - spacing / 2, centre + spacing / 2], half_width)
    background = valleys.mean()
    excess = inside - background
    return excess >= PEAK_EVENTS and excess >= PEAK_SIGNIFICANCE * math.sqrt(background + 1)


# A comb with one tooth on either side of the tallest peak is slid over
# the spacings. Each tooth scores its count less the mean of the windows
# beside it, so that a smooth tail or continuum scores nothing and half
# the true spacing lands in the valleys.
def spacing_guess(ordered, centre, sigma):
    half_width = CORE_WIDTH * sigma
    reach = max(ordered[-1] - centre, centre - ordered[0])
    spacings = np.arange(4 * sigma, reach, max(sigma / 4, reach / 20000))
    if spacings.size == 0:
        raise SpectrumError("fewer than two peaks: the values span a single peak")

    score = np.zeros(spacings.size)
    for direction in (-1, 1):
        tooth = centre + direction * spacings
        inside = window_counts(ordered, tooth, half_width)
        sides = (window_counts(ordered, tooth - 2 * half_width, half_width)
                 + window_counts(ordered, tooth + 2 * half_width, half_width))
        score += inside - 0.5 * sides
    return float(spacings[int(np.argmax(score))])


# Peaks are followed outwards from the tallest at the mean spacing so
# far, and each side stops at the first one that does not stand out of
# its valleys.
def find_peaks(ordered, centre, sigma, spacing):
    half_width = CORE_WIDTH * sigma
    found = {0: refine(ordered, centre, half_width)}
    for direction in (-1, 1):
        step = 0
        pitch = spacing
        while True:
            guess = found[step] + direction * pitch
            if not ordered[0] <= guess <= ordered[-1]:
                break
            candidate = refine(ordered, guess, half_width)
            if abs(candidate - guess) > half_width:
                break
            if not significant(ordered, candidate, pitch, half_width):
                break
            step += direction
            found[step] = candidate
            pitch = abs(candidate - found[0]) / abs(step)

    if len(found) < 2:
        raise SpectrumError("fewer than two peaks stand out of the spectrum")
    return [found[key] for key in sorted(found)]


# ---------------------------------------------------------------- fit
def normal_cdf(u):
    # Abramowitz and Stegun 7.1.26, within 1.5e-7
    z = np.abs(u) / math.sqrt(2)
    t = 1 / (1 + 0.3275911 * z)
    series = t * (0.254829592 + t * (-0.284496736 + t * (1.421413741
             + t * (-1.453152027 + t * 1.061405429))))
    erf = 1 - series * np.exp(-z * z)
    return 0.5 * (1 + np.sign(u) * erf)


def peak_shape(parameters):
    return parameters[1:].reshape(-1, PARAMETERS_PER_PEAK)


# Each peak is a Gaussian on a smoothed step from the continuum level at
# its left to the level at its right, since pile-up lifts events off
# every peak into the gaps. A bin takes the step of its nearest peak.
# All peaks share one width, the electronic noise, which keeps a small
# peak from collapsing onto a few bins.
def peak_model(parameters, x, owner):
    sigma = math.exp(parameters[0])
    shape = peak_shape(parameters)
    height = np.exp(shape[:, 0])[:, None]
    reduced = (x[None, :] - shape[:, 1][:, None]) / sigma
    curves = height * np.exp(-0.5 * reduced ** 2)

    jacobian = np.zeros((shape.shape[0], PARAMETERS_PER_PEAK, x.size))
    jacobian[:, 0] = curves
    jacobian[:, 1] = curves * reduced / sigma
    width_row = np.sum(curves * reduced ** 2, axis=0)

    bins = np.arange(x.size)
    own = reduced[owner, bins]
    left = shape[owner, 2]
    right = shape[owner, 3]
    step = normal_cdf(own)
    slope = (right - left) * np.exp(-0.5 * own ** 2) / math.sqrt(2 * math.pi)
    jacobian[owner, 1, bins] -= slope / sigma
    width_row -= slope * own
    jacobian[owner, 2, bins] = 1 - step
    jacobian[owner, 3, bins] = step

    model = curves.sum(axis=0) + left + (right - left) * step
    return model, np.vstack([width_row, jacobian.reshape(-1, x.size)])


# Levenberg-Marquardt on weighted least squares, the weights held for
# one call and renewed from the model between calls (iteratively
# reweighted, which gives Pearson's chi-square of the Poisson counts).
def levenberg_marquardt(parameters, x, counts, weights, owner):
    model, jacobian = peak_model(parameters, x, owner)
    cost = float(np.sum(weights * (counts - model) ** 2))
    damping = 1e-3
    level = np.zeros(parameters.size, dtype=bool)
    peak_shape(level)[:, 2:] = True

    for _ in range(MAXIMUM_ITERATIONS):
        normal = (jacobian * weights) @ jacobian.T
        pull = jacobian @ (weights * (counts - model))

        # A continuum level is held at zero while the fit pushes it
        # below, because a negative level lets the peak widen without end.
        free = ~(level & (parameters <= 0) & (pull < 0))
        reduced = normal[np.ix_(free, free)]
        while True:
            damped = reduced + damping * np.diag(np.diag(reduced))
            try:
                change = np.linalg.solve(damped, pull[free])
            except np.linalg.LinAlgError:
                raise SpectrumError("the fit does not converge: singular normal matrix") from None
            trial = parameters.copy()
            trial[free] += change
            trial[level] = np.maximum(trial[level], 0)
            trial_model, trial_jacobian = peak_model(trial, x, owner)
            trial_cost = float(np.sum(weights * (counts - trial_model) ** 2))
            if np.isfinite(trial_cost) and trial_cost <= cost:
                break
            damping *= 10
            if damping > 1e12:
                raise SpectrumError("the fit does not converge: no step lowers the residual")

        settled = cost - trial_cost <= 1e-8 * (cost + 1)
        parameters, model, jacobian, cost = trial, trial_model, trial_jacobian, trial_cost
        damping = max(damping / 10, 1e-9)
        if settled:
            normal = (jacobian * weights) @ jacobian.T
            try:
                covariance = np.linalg.inv(normal)
            except np.linalg.LinAlgError:
                raise SpectrumError("the fit does not converge: singular covariance") from None
            return parameters, covariance, model

    raise SpectrumError(f"the fit does not converge in {MAXIMUM_ITERATIONS} iterations")


def fit_bins(ordered, centres, sigma):
    width = sigma / BINS_PER_SIGMA
    grain = resolution(ordered)
    if grain > width / 20:
        # quantised values: whole quanta a bin, edges between quanta
        width = grain * max(1, round(width / grain))
        origin = ordered[0] - 0.5 * grain
    else:
        origin = ordered[0]
    low = min(centres) - FIT_WIDTH * sigma
    high = max(centres) + FIT_WIDTH * sigma
    first = math.floor((low - origin) / width)
    last = math.ceil((high - origin) / width)
    edges = origin + width * np.arange(first, last + 1)
    counts, _ = np.histogram(ordered, bins=edges)
    x = 0.5 * (edges[1:] + edges[:-1])

    distance = np.abs(x[None, :] - np.asarray(centres)[:, None])
    owner = np.argmin(distance, axis=0)
    keep = distance[owner, np.arange(x.size)] <= FIT_WIDTH * sigma
    return x[keep], counts[keep].astype(float), owner[keep], width


# The bins are chosen again from the first pass's width. Weights come
# from the model of the pass before and never from the counts, because
# weighting by one over the count pulls a small peak down to nothing.
def fit_peaks(ordered, centres, sigma):
    x, counts, owner, width = fit_bins(ordered, centres, sigma)
    start = [math.log(sigma)]
    for centre in centres:
        events = window_counts(ordered, [centre], CORE_WIDTH * sigma)[0]
        height = max(events * width / (0.866 * math.sqrt(2 * math.pi) * sigma), 1.0)
        start += [math.log(height), centre, 0.0, 0.0]
    parameters = np.array(start)
    model, _ = peak_model(parameters, x, owner)

    for rebin in (True,) + (False,) * REWEIGHTINGS:
        weights = 1 / np.maximum(model, 1)
        parameters, covariance, model = levenberg_marquardt(parameters, x, counts, weights, owner)
        if rebin:
            x, counts, owner, width = fit_bins(ordered, peak_shape(parameters)[:, 1],
                                               math.exp(parameters[0]))
            model, _ = peak_model(parameters, x, owner)
    return parameters, covariance, width


def peak_events(parameters, width):
    heights = np.exp(peak_shape(parameters)[:, 0])
    return heights * math.sqrt(2 * math.pi) * math.exp(parameters[0]) / width


# ---------------------------------------------------------------- gain
# The lowest peak found is 1 p.e. An end peak that the fit cannot hold,
# or that keeps fewer than PEAK_EVENTS, is dropped and the rest fitted
# again, as long as two peaks remain.
def fit_spectrum(values):
    volts = np.asarray(values, dtype=float).ravel()
    if volts.size < MINIMUM_EVENTS:
        raise SpectrumError(f"{volts.size} events, fewer than {MINIMUM_EVENTS}")
    if not np.all(np.isfinite(volts)):
        raise SpectrumError("the values are not all finite")
    ordered = np.sort(volts * 1000.0)

    centre, sigma = tallest_peak(ordered)
    spacing = spacing_guess(ordered, centre, sigma)
    centres = find_peaks(ordered, centre, sigma, spacing)
    numbers = list(range(1, len(centres) + 1))

    while True:
        try:
            parameters, covariance, width = fit_peaks(ordered, centres, sigma)
            events = peak_events(parameters, width)
            failure = None
            if min(events[0], events[-1]) < PEAK_EVENTS:
                failure = f"fewer than two peaks keep {PEAK_EVENTS} events in the fit"
        except SpectrumError as error:
            failure = str(error)
            events = window_counts(ordered, centres, CORE_WIDTH * sigma)
        if failure is None:
            break
        if len(centres) <= 2:
            raise SpectrumError(failure)
        weakest = 0 if events[0] < events[-1] else -1
        del centres[weakest]
        del numbers[weakest]

    means = peak_shape(parameters)[:, 1]
    variances = peak_shape(np.diag(covariance))[:, 1]
    width_fit = math.exp(parameters[0])
    pitch = np.diff(means)
    if np.any(pitch <= 0) or np.any(np.abs(means - np.array(centres)) > 0.5 * pitch.min()):
        raise SpectrumError("the fit does not converge: its peaks left their places")
    if width_fit >= 0.5 * pitch.min():
        raise SpectrumError("the fit does not converge: its peaks overlap")
    if not np.all(variances > 0):
        raise SpectrumError("the fit does not converge: a peak centre has no error")

    # weighted line through the centres
    numbers = np.array(numbers, dtype=float)
    weights = 1 / variances
    design = np.stack([numbers, np.ones_like(numbers)], axis=1)
    normal = design.T @ (design * weights[:, None])
    gain, pedestal = np.linalg.solve(normal, design.T @ (weights * means))
    errors = np.sqrt(np.diag(np.linalg.inv(normal)))
    if not gain > 0:
        raise SpectrumError("the fit does not converge: no positive gain")

    return {
        "events":        int(volts.size),
        "peaks":         int(means.size),
        "numbers":       [int(number) for number in numbers],
        "gain_mv_pe":    float(gain),
        "gain_sigma_mv": float(errors[0]),
        "pedestal_mv":   float(pedestal),
        "peak_mv":       [float(mean) for mean in means],
        "sigma_mv":      [width_fit] * means.size,
        "peak_events":   [float(count) for count in events],
        "bin_mv":        float(width),
    }


# ---------------------------------------------------------------- command
def report(result, expect_gain=None):
    lines = [
        ("gain_mv_pe", f"{result['gain_mv_pe']:.6g}"),
        ("pedestal_mv", f"{result['pedestal_mv']:.6g}"),
        ("peaks", str(result["peaks"])),
        ("events", str(result["events"])),
    ]
    for number, peak, sigma in zip(result["numbers"], result["peak_mv"], result["sigma_mv"]):
        lines.append((f"peak_{number}_mv", f"{peak:.6g}"))
        lines.append((f"sigma_{number}_mv", f"{sigma:.6g}"))
    if expect_gain is not None:
        error = 100 * abs(result["gain_mv_pe"] - expect_gain) / expect_gain
        lines.append(("gain_error_pct", f"{error:.6g}"))
    return "".join(f"{name} = {value}\n" for name, value in lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Fit the SiPM gain to a dark-count spectrum.")
    parser.add_argument("path", help="held output values in volts, one a line")
    parser.add_argument("--expect-gain-mv", type=float, metavar="X",
                        help="known gain in mV/p.e., for gain_error_pct")
    options = parser.parse_args(arguments)
    if options.expect_gain_mv is not None and not options.expect_gain_mv > 0:
        parser.error("--expect-gain-mv must be positive")

    try:
        result = fit_spectrum(read_values(options.path))
    except SpectrumError as error:
        print(f"spectrum_fit.py: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(report(result, options.expect_gain_mv))
    return 0


if __name__ == "__main__":
    sys.exit(main())
