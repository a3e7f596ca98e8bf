import math
import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "model"))
from measure import peak, peak_error_mv, read_wave, wake_error, wake_time  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "model")
MODEL_BENCH = os.path.join(os.path.dirname(__file__), "..", "benches", "model", "model.py")


def ramp(t_start, slope, final, step=1e-9, stop=12e-6):
    """A ramp from 0 V at t_start to final, then flat."""
    times = [k * step for k in range(int(round(stop / step)) + 1)]
    return times, [min(final, max(0.0, slope * (t - t_start))) for t in times]


class WakeTime(unittest.TestCase):
    def test_ramp_known_answer(self):
        # 3.3 V at 5 V/us from 1.5 us: enters 2 % (3.234 V) at 1.5 + 0.6468 us, 1.1468 us after 1 us
        times, values = ramp(1.5e-6, 5e6, 3.3)
        self.assertAlmostEqual(wake_time(times, values, 1e-6, 10e-6, 12e-6) * 1e6, 1.1468, places=3)

    def test_band_width_matters(self):
        # A 4 % band enters at 3.168 V, 0.0132 us earlier: catches a band taken as a factor of 2
        times, values = ramp(1.5e-6, 5e6, 3.3)
        narrow = wake_time(times, values, 1e-6, 10e-6, 12e-6, band=0.02)
        wide = wake_time(times, values, 1e-6, 10e-6, 12e-6, band=0.04)
        self.assertAlmostEqual((narrow - wide) * 1e6, 0.0132, places=3)

    def test_enable_time_subtracted(self):
        times, values = ramp(1.5e-6, 5e6, 3.3)
        early = wake_time(times, values, 0.5e-6, 10e-6, 12e-6)
        late = wake_time(times, values, 1.0e-6, 10e-6, 12e-6)
        self.assertAlmostEqual((early - late) * 1e6, 0.5, places=6)

    def test_last_entry_after_overshoot(self):
        # Up to 3.5 V at 2.2 us, then down at 0.5 V/us: the last entry into 3.366 V is on the way
        # down, at 2.2 + 0.134/0.5 us = 2.468 us
        times = [k * 1e-9 for k in range(12001)]
        values = []
        for t in times:
            if t < 1.5e-6:
                values.append(0.0)
            elif t < 2.2e-6:
                values.append(min(3.5, 5e6 * (t - 1.5e-6)))
            else:
                values.append(max(3.3, 3.5 - 0.5e6 * (t - 2.2e-6)))
        self.assertAlmostEqual(wake_time(times, values, 0.0, 10e-6, 12e-6) * 1e6, 2.468, places=3)

    def test_falling_output(self):
        # From 5 V down to 3.3 V at 5 V/us from 1 us: enters 3.366 V at 1.3268 us
        times = [k * 1e-9 for k in range(12001)]
        values = [max(3.3, 5.0 - 5e6 * max(0.0, t - 1e-6)) for t in times]
        self.assertAlmostEqual(wake_time(times, values, 0.0, 10e-6, 12e-6) * 1e6, 1.3268, places=3)

    def test_never_settles(self):
        times, values = ramp(1.5e-6, 5e6, 3.3)
        values = [v + (0.2 if k % 2 else -0.2) for k, v in enumerate(values)]
        with self.assertRaises(ValueError):
            wake_time(times, values, 1e-6, 10e-6, 12e-6)

    def test_window_outside_record(self):
        times, values = ramp(1.5e-6, 5e6, 3.3, stop=8e-6)
        with self.assertRaises(ValueError):
            wake_time(times, values, 1e-6, 10e-6, 12e-6)

    def test_never_outside(self):
        times = [k * 1e-9 for k in range(12001)]
        with self.assertRaises(ValueError):
            wake_time(times, [3.3] * len(times), 1e-6, 10e-6, 12e-6)


class WakeError(unittest.TestCase):
    def test_known_answer_both_orders(self):
        self.assertAlmostEqual(wake_error(1.8, 2.0), 10.0)
        self.assertAlmostEqual(wake_error(2.2, 2.0), 10.0)
        self.assertAlmostEqual(wake_error(2.0, 1.8), 11.111, places=3)

    def test_bad_times(self):
        for model, circuit in ((1.0, 0.0), (0.0, 1.0), (1.0, -2.0), (math.nan, 1.0)):
            with self.assertRaises(ValueError):
                wake_error(model, circuit)


class Peak(unittest.TestCase):
    def overshoot(self):
        """A ramp from 3.0 V to a 3.45 V peak at 2.0 us, then down to 3.3 V at 0.5 V/us."""
        times = [k * 1e-9 for k in range(12001)]
        values = []
        for t in times:
            if t < 1.7e-6:
                values.append(3.0)
            elif t < 2.0e-6:
                values.append(3.0 + 1.5e6 * (t - 1.7e-6))
            else:
                values.append(max(3.3, 3.45 - 0.5e6 * (t - 2.0e-6)))
        return times, values

    def test_known_answer(self):
        times, values = self.overshoot()
        self.assertAlmostEqual(peak(times, values, 1e-6, 12e-6), 3.45, places=6)

    def test_window_excludes_the_peak(self):
        # From 2.1 us on the highest point is the window's own start, 3.45 - 0.05 V
        times, values = self.overshoot()
        self.assertAlmostEqual(peak(times, values, 2.1e-6, 12e-6), 3.40, places=6)

    def test_window_edge_between_samples(self):
        # Samples 1 us apart on a 1 V/us rise: the end of the window at 2.5 us reads 2.5 V, not 2 V
        times = [0.0, 1e-6, 2e-6, 3e-6]
        values = [0.0, 1.0, 2.0, 3.0]
        self.assertAlmostEqual(peak(times, values, 0.5e-6, 2.5e-6), 2.5, places=9)

    def test_higher_bump_in_either_order(self):
        # Bumps of 3.35 and 3.40 V: the higher one wins whether it comes first or second
        times = [k * 1e-9 for k in range(4001)]

        def bumps(first, second):
            return [3.3 + (first if 1e-6 <= t <= 1.5e-6 else second if 2.5e-6 <= t <= 3e-6 else 0.0) for t in times]

        self.assertAlmostEqual(peak(times, bumps(0.05, 0.10), 0.0, 4e-6), 3.40, places=9)
        self.assertAlmostEqual(peak(times, bumps(0.10, 0.05), 0.0, 4e-6), 3.40, places=9)

    def test_sign_of_the_peak(self):
        # A dip is not a peak: the highest value is the level before it
        times = [k * 1e-9 for k in range(3001)]
        values = [3.3 - (0.2 if 1e-6 <= t <= 2e-6 else 0.0) for t in times]
        self.assertAlmostEqual(peak(times, values, 0.0, 3e-6), 3.3, places=9)

    def test_window_outside_record(self):
        times, values = self.overshoot()
        with self.assertRaises(ValueError):
            peak(times, values, 1e-6, 13e-6)
        with self.assertRaises(ValueError):
            peak(times, values, 3e-6, 2e-6)


class PeakError(unittest.TestCase):
    def test_known_answer_both_orders(self):
        self.assertAlmostEqual(peak_error_mv(3.45, 3.40), 50.0)
        self.assertAlmostEqual(peak_error_mv(3.40, 3.45), -50.0)

    def test_bad_peaks(self):
        for model, circuit in ((math.nan, 3.4), (3.4, math.inf)):
            with self.assertRaises(ValueError):
                peak_error_mv(model, circuit)


class ReadWave(unittest.TestCase):
    def test_reads(self):
        with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as handle:
            handle.write("0 0.5\n1e-9 0.25\n")
        self.assertEqual(read_wave(handle.name), ([0.0, 1e-9], [0.5, 0.25]))
        os.unlink(handle.name)

    def test_garbled(self):
        with self.assertRaises(ValueError):
            read_wave(os.path.join(CASES, "wave_garbled.txt"))

    def test_time_backwards(self):
        with self.assertRaises(ValueError):
            read_wave(os.path.join(CASES, "wave_time_backwards.txt"))

    def test_missing(self):
        with self.assertRaises(OSError):
            read_wave(os.path.join(CASES, "no_such_wave.txt"))

    def test_empty(self):
        with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as handle:
            pass
        with self.assertRaises(ValueError):
            read_wave(handle.name)
        os.unlink(handle.name)


class BenchCommand(unittest.TestCase):
    def run_bench(self, *arguments):
        environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
        return subprocess.run([sys.executable, MODEL_BENCH, *arguments], env=environment, capture_output=True,
                              text=True)

    def test_without_signoff_fails(self):
        # Both forms must stop before any run when signoff has not set the corner
        for arguments in ((), ("--model-only",)):
            result = self.run_bench(*arguments)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("SIGNOFF_DIR", result.stderr)

    def test_unknown_option_fails(self):
        # A shortened option is refused too, rather than taken for --model-only
        for option in ("--model", "--transistors-only"):
            result = self.run_bench(option)
            self.assertEqual(result.returncode, 2)
            self.assertIn("unrecognized arguments", result.stderr)


if __name__ == "__main__":
    unittest.main()
