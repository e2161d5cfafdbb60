# ------------------------------------------------------------------------
# test_spectrum_fit.py   tests of the dark-count spectrum fit
# ------------------------------------------------------------------------

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "spectrum_fit.py"
sys.path.insert(0, str(SCRIPT.parent))

import spectrum_fit

PEDESTAL_MV = 250.0
STEP_NS     = 2.0
WINDOW_NS   = 2550.0
DARK_RATE   = 500e3


# ---------------------------------------------------------------- spectra
# Gaussian peaks in the given ratio of events, with a share of events
# lifted by pile-up: half by a few mV, half anywhere up to the next gap.
def peak_spectrum(seed, heights, gain=40.0, noise=2.5, events=3000, pileup=0.15):
    rng = np.random.default_rng(seed)
    heights = np.asarray(heights, dtype=float)
    number = 1 + rng.choice(heights.size, size=events, p=heights / heights.sum())
    small = rng.exponential(0.05 * gain, events)
    spread = rng.uniform(0, 1.2 * gain, events)
    lift = np.where(rng.random(events) < 0.5, small, spread)
    lift *= rng.random(events) < pileup
    held = PEDESTAL_MV + number * gain + lift + rng.normal(0, noise, events)
    return held / 1000


def falling(ratio, peaks=6):
    return ratio ** np.arange(peaks)


# Dark pulses through the shaper's poles (49, 110 and 110 ns), held at
# the largest sum in the window that the first one opens. Every pulse
# fires further cells with the cross-talk probability.
def pulse_train_spectrum(seed, gain=40.0, noise=2.5, events=3000, crosstalk=0.08):
    rng = np.random.default_rng(seed)
    time = np.arange(0, 4000, STEP_NS)
    shape = np.convolve(np.exp(-time / 49), time * np.exp(-time / 110))[:time.size]
    shape /= shape.max()
    samples = int(WINDOW_NS / STEP_NS)

    later = rng.poisson(DARK_RATE * WINDOW_NS * 1e-9, events)
    held = np.empty(events)
    for event in range(events):
        arrivals = np.concatenate([[0.0], rng.uniform(0, WINDOW_NS, later[event])])
        cells = rng.geometric(1 - crosstalk, arrivals.size)
        trace = np.zeros(samples)
        for arrival, size in zip(arrivals, cells):
            first = int(arrival / STEP_NS)
            trace[first:] += size * shape[:samples - first]
        held[event] = trace.max()
    return (PEDESTAL_MV + gain * held + rng.normal(0, noise, events)) / 1000


def write_values(folder, name, values, header="# held output (V)\n"):
    path = Path(folder) / name
    path.write_text(header + "".join(f"{value:.7f}\n" for value in values))
    return path


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


def figures(stdout):
    table = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        table[name] = float(value)
    return table


# ---------------------------------------------------------------- input
class ReadValuesTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def test_comments_and_blank_lines_skipped(self):
        path = Path(self.folder.name) / "spectrum_short.txt"
        path.write_text("# held output\n0.29\n\n  0.33  \n# 0.5\n2.9e-1\n")
        self.assertEqual(list(spectrum_fit.read_values(path)), [0.29, 0.33, 0.29])

    def test_missing_file_raises(self):
        with self.assertRaisesRegex(spectrum_fit.SpectrumError, "no such file"):
            spectrum_fit.read_values(Path(self.folder.name) / "spectrum_missing.txt")

    def test_empty_file_raises(self):
        path = Path(self.folder.name) / "spectrum_empty.txt"
        path.write_text("# no events\n\n")
        with self.assertRaisesRegex(spectrum_fit.SpectrumError, "no values"):
            spectrum_fit.read_values(path)

    def test_garbled_line_raises(self):
        values = peak_spectrum(11, falling(0.12))
        path = write_values(self.folder.name, "spectrum_garbled.txt", values)
        lines = path.read_text().splitlines()
        lines[1500] = "0.29O1"
        path.write_text("\n".join(lines) + "\n")
        with self.assertRaisesRegex(spectrum_fit.SpectrumError, ":1501: not a number"):
            spectrum_fit.read_values(path)

    def test_not_finite_raises(self):
        path = Path(self.folder.name) / "spectrum_nan.txt"
        path.write_text("0.29\nnan\n")
        with self.assertRaisesRegex(spectrum_fit.SpectrumError, ":2: not a finite"):
            spectrum_fit.read_values(path)


# ---------------------------------------------------------------- fit
class FitSpectrumTest(unittest.TestCase):
    def check_gain(self, result, gain, tolerance_pct, pedestal_tolerance_mv):
        error = 100 * (result["gain_mv_pe"] - gain) / gain
        self.assertLess(abs(error), tolerance_pct, f"gain {result['gain_mv_pe']:.3f} mV/p.e.")
        self.assertAlmostEqual(result["pedestal_mv"], PEDESTAL_MV, delta=pedestal_tolerance_mv)

    def test_known_spectrum(self):
        result = spectrum_fit.fit_spectrum(peak_spectrum(1, falling(0.12)))
        self.check_gain(result, 40.0, 1.0, 1.5)
        self.assertGreaterEqual(result["peaks"], 3)
        self.assertEqual(result["numbers"][:3], [1, 2, 3])
        self.assertAlmostEqual(result["peak_mv"][0], 290.0, delta=1.0)
        self.assertAlmostEqual(result["sigma_mv"][0], 2.5, delta=0.4)
        self.assertEqual(result["events"], 3000)

    def test_rising_and_falling_heights_agree(self):
        first_largest = spectrum_fit.fit_spectrum(peak_spectrum(2, [1.0, 0.15, 0.02]))
        second_largest = spectrum_fit.fit_spectrum(peak_spectrum(2, [0.5, 1.0, 0.3, 0.05]))
        for result in (first_largest, second_largest):
            self.check_gain(result, 40.0, 1.0, 2.0)
            self.assertEqual(result["numbers"][0], 1)
        self.assertAlmostEqual(first_largest["gain_mv_pe"], second_largest["gain_mv_pe"],
                               delta=0.4)

    def test_low_range(self):
        values = peak_spectrum(3, falling(0.12), gain=5.0, noise=0.6, events=8000)
        result = spectrum_fit.fit_spectrum(values)
        self.check_gain(result, 5.0, 1.5, 0.3)
        self.assertAlmostEqual(result["sigma_mv"][0], 0.6, delta=0.1)

    def test_quantised_values(self):
        values = np.round(peak_spectrum(4, falling(0.12)), 4)
        self.check_gain(spectrum_fit.fit_spectrum(values), 40.0, 1.0, 1.5)

    def test_pulse_train_spectrum(self):
        result = spectrum_fit.fit_spectrum(pulse_train_spectrum(5))
        self.check_gain(result, 40.0, 1.5, 2.0)

    def test_single_peak_raises(self):
        rng = np.random.default_rng(6)
        held = 290.0 + rng.normal(0, 2.5, 3000)
        held[:300] += rng.uniform(0, 30, 300)
        with self.assertRaisesRegex(spectrum_fit.SpectrumError, "fewer than two peaks"):
            spectrum_fit.fit_spectrum(held / 1000)

    def test_too_few_events_raise(self):
        with self.assertRaisesRegex(spectrum_fit.SpectrumError, "fewer than 200"):
            spectrum_fit.fit_spectrum(peak_spectrum(7, falling(0.12), events=199))


# ---------------------------------------------------------------- command
class CommandTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def assert_fails(self, path, message):
        run = run_script(path)
        self.assertNotEqual(run.returncode, 0)
        self.assertEqual(run.stdout, "")
        self.assertIn("spectrum_fit.py: ", run.stderr)
        self.assertIn(message, run.stderr)

    def test_figures(self):
        path = write_values(self.folder.name, "spectrum_known.txt", peak_spectrum(1, falling(0.12)))
        run = run_script(path, "--expect-gain-mv", 40)
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertEqual(run.stderr, "")
        table = figures(run.stdout)
        names = ["gain_mv_pe", "pedestal_mv", "peaks", "events"]
        names += [f"{kind}_{number}_mv" for number in range(1, int(table["peaks"]) + 1)
                  for kind in ("peak", "sigma")]
        self.assertEqual(list(table), names + ["gain_error_pct"])
        self.assertEqual(table["events"], 3000)
        self.assertAlmostEqual(table["gain_mv_pe"], 40.0, delta=0.4)
        expected = 100 * abs(table["gain_mv_pe"] - 40.0) / 40.0
        self.assertAlmostEqual(table["gain_error_pct"], expected, delta=0.01)

    def test_no_error_figure_unasked(self):
        path = write_values(self.folder.name, "spectrum_known.txt", peak_spectrum(1, falling(0.12)))
        run = run_script(path)
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertNotIn("gain_error_pct", run.stdout)

    def test_missing_file_fails(self):
        self.assert_fails(Path(self.folder.name) / "spectrum_missing.txt", "no such file")

    def test_empty_file_fails(self):
        path = write_values(self.folder.name, "spectrum_empty.txt", [], header="# none\n\n")
        self.assert_fails(path, "no values")

    def test_garbled_file_fails(self):
        path = write_values(self.folder.name, "spectrum_garbled.txt",
                            peak_spectrum(11, falling(0.12)), header="held output (V)\n")
        self.assert_fails(path, ":1: not a number")

    def test_single_peak_fails(self):
        rng = np.random.default_rng(8)
        held = (290.0 + rng.normal(0, 2.5, 3000)) / 1000
        path = write_values(self.folder.name, "spectrum_single.txt", held)
        self.assert_fails(path, "fewer than two peaks")


if __name__ == "__main__":
    unittest.main()
