import cmath
import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loopgain  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write_loop(response, start=1e2, stop=1e9, per_decade=40):
    """wrdata's four columns for a loop gain function of s, phase unwrapped as cph gives it."""
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    previous = None
    for index in range(count):
        freq = start * 10 ** (index / per_decade)
        value = response(2j * math.pi * freq)
        phase = math.degrees(cmath.phase(value))
        if previous is not None:
            while phase - previous > 180:
                phase -= 360
            while phase - previous < -180:
                phase += 360
        previous = phase
        handle.write(f"{freq:e} {20 * math.log10(abs(value)):e} {freq:e} {phase:e}\n")
    handle.close()
    return handle.name


def two_pole(gain, pole1, pole2):
    return lambda s: gain / ((1 + s / (2 * math.pi * pole1)) * (1 + s / (2 * math.pi * pole2)))


class Margins(unittest.TestCase):
    def test_two_pole_known_answer(self):
        # gain 1000, poles 1 kHz and 1 MHz: unity near 786 kHz, margin 180 - 90 - atan(0.786) = 51.8 deg
        path = write_loop(two_pole(1000, 1e3, 1e6))
        margin, crossing, gain_margin, count = loopgain.margins(loopgain.read_loop(path))
        self.assertAlmostEqual(margin, 51.8, delta=0.5)
        self.assertAlmostEqual(crossing, 786e3, delta=15e3)
        self.assertEqual(count, 1)
        self.assertTrue(math.isinf(gain_margin))

    def test_three_poles_give_gain_margin(self):
        # poles 1 kHz, 1 MHz, 1 MHz: phase -180 deg at 1 MHz, where the gain is 1000/1000/2 = -6 dB
        response = lambda s: two_pole(1000, 1e3, 1e6)(s) / (1 + s / (2 * math.pi * 1e6))
        margin, crossing, gain_margin, _ = loopgain.margins(loopgain.read_loop(write_loop(response)))
        low, high = 1e3, 1e7
        for _ in range(100):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if abs(response(2j * math.pi * middle)) > 1 else (low, middle)
        expected = 180 + math.degrees(cmath.phase(response(2j * math.pi * low)))
        self.assertAlmostEqual(gain_margin, 6.0, delta=0.3)
        self.assertAlmostEqual(crossing, low, delta=0.02 * low)
        self.assertAlmostEqual(margin, expected, delta=0.5)

    def test_worst_of_three_crossings_either_order(self):
        # the gain crosses 0 dB at 1, 3 and 10 MHz; the phase there is set row by row
        def rows(phases):
            gains = {1e5: 40, 1e6: 0, 2e6: -10, 3e6: 0, 5e6: 10, 1e7: 0, 3e7: -30}
            table = [(1e2, 60, -1)] + [(freq, gain, -90) for freq, gain in sorted(gains.items())]
            for freq, phase in zip((1e6, 3e6, 1e7), phases):
                table = [(f, g, phase if f == freq else p) for f, g, p in table]
            return table
        first = loopgain.margins(rows((-150, -120, -100)))
        last = loopgain.margins(rows((-100, -120, -150)))
        self.assertEqual((round(first[0]), first[1], first[3]), (30, 1e6, 3))
        self.assertEqual((round(last[0]), last[1], last[3]), (30, 1e7, 3))

    def test_factor_of_two_in_gain_moves_crossing(self):
        low = loopgain.margins(loopgain.read_loop(write_loop(two_pole(1000, 1e3, 1e6))))
        high = loopgain.margins(loopgain.read_loop(write_loop(two_pole(2000, 1e3, 1e6))))
        self.assertGreater(high[1] / low[1], 1.3)
        self.assertLess(high[0], low[0] - 5)

    def test_inverted_loop_fails(self):
        path = write_loop(lambda s: -two_pole(1000, 1e3, 1e6)(s))
        with self.assertRaises(loopgain.MeasureError):
            loopgain.margins(loopgain.read_loop(path))

    def test_no_crossing_fails(self):
        path = write_loop(two_pole(1e9, 1e3, 1e12), stop=1e6)
        with self.assertRaises(loopgain.MeasureError):
            loopgain.margins(loopgain.read_loop(path))

    def test_missing_and_garbled_files_fail(self):
        for name in ("no_such_file.txt", "loop_garbled.txt", "loop_short_row.txt"):
            with self.assertRaises(loopgain.MeasureError):
                loopgain.read_loop(os.path.join(CASES, name))
        self.assertEqual(loopgain.main(["loopgain", os.path.join(CASES, "no_such_file.txt")]), 1)


if __name__ == "__main__":
    unittest.main()
