import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import events  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "events")
STEP = 10e-9


def trace(vout, pg, vset=3.3, stop=10e-6):
    """Rows sampled every 10 ns from functions of time."""
    rows = []
    count = int(round(stop / STEP)) + 1
    for index in range(count):
        time = index * STEP
        rows.append((time, vout(time), pg(time), vset(time) if callable(vset) else vset))
    return rows


def between(start, stop, inside, outside):
    return lambda time: inside if start <= time < stop else outside


class Peak(unittest.TestCase):
    def test_known_peak(self):
        rows = trace(between(4e-6, 4.5e-6, 3.52, 3.30), lambda time: 0.0)
        self.assertAlmostEqual(events.peak(rows), 3.52)

    def test_peak_before_start_is_left_out(self):
        rows = trace(between(1e-6, 2e-6, 4.9, 3.30), lambda time: 0.0)
        self.assertAlmostEqual(events.peak(rows, start=3e-6), 3.30)

    def test_no_point_after_start(self):
        rows = trace(lambda time: 3.3, lambda time: 0.0, stop=1e-6)
        with self.assertRaises(events.MeasureError):
            events.peak(rows, start=2e-6)


class PowerGood(unittest.TestCase):
    def test_inside_window_is_clean(self):
        rows = trace(lambda time: 3.29, between(2e-6, 10e-6, 1.0, 0.0))
        self.assertEqual(events.pg_faults(rows), 0)

    def test_rise_below_window(self):
        # PG rises at 2 us with the output at 2.9 V (88 %), which comes into the window at 2.5 us
        rows = trace(between(0, 2.5e-6, 2.9, 3.29), between(2e-6, 10e-6, 1.0, 0.0))
        self.assertEqual(events.pg_faults(rows), 1)

    def test_rise_above_window(self):
        # 3.50 V is 106.1 % of 3.3 V, above the upper allowance
        rows = trace(between(0, 2.5e-6, 3.50, 3.29), between(2e-6, 10e-6, 1.0, 0.0))
        self.assertEqual(events.pg_faults(rows), 1)

    def test_short_dip_under_filter(self):
        # 0.8 us below the window with PG still up is the filter's delay, not a fault
        rows = trace(between(4e-6, 4.8e-6, 2.9, 3.29), lambda time: 1.0)
        self.assertEqual(events.pg_faults(rows), 0)

    def test_long_dip_with_pg_up(self):
        rows = trace(between(4e-6, 6e-6, 2.9, 3.29), lambda time: 1.0)
        self.assertEqual(events.pg_faults(rows), 1)

    def test_long_dip_with_pg_falling_in_time(self):
        rows = trace(between(4e-6, 8e-6, 2.9, 3.29), between(0, 5e-6, 1.0, 0.0))
        self.assertEqual(events.pg_faults(rows), 0)

    def test_two_long_dips_counted_apart(self):
        vout = lambda time: 2.9 if (2e-6 <= time < 4e-6 or 6e-6 <= time < 8e-6) else 3.29
        rows = trace(vout, lambda time: 1.0)
        self.assertEqual(events.pg_faults(rows), 2)

    def test_long_stretch_counted_once(self):
        rows = trace(between(1e-6, 9e-6, 3.6, 3.29), lambda time: 1.0)
        self.assertEqual(events.pg_faults(rows), 1)

    def test_window_follows_the_set_output(self):
        # With the set output at 2.75 V an output of 2.74 V is inside, and 3.29 V is above
        inside = trace(lambda time: 2.74, between(2e-6, 10e-6, 1.0, 0.0), vset=2.75)
        above = trace(lambda time: 3.29, between(2e-6, 10e-6, 1.0, 0.0), vset=2.75)
        self.assertEqual(events.pg_faults(inside), 0)
        self.assertEqual(events.pg_faults(above), 1)

    def test_no_set_output_means_no_window(self):
        rows = trace(lambda time: 0.0, between(2e-6, 10e-6, 1.0, 0.0), vset=0.0)
        self.assertEqual(events.pg_faults(rows), 1)

    def test_before_start_is_left_out(self):
        rows = trace(between(0, 2e-6, 2.9, 3.29), between(1e-6, 10e-6, 1.0, 0.0))
        self.assertEqual(events.pg_faults(rows), 1)
        self.assertEqual(events.pg_faults(rows, start=3e-6), 0)


class Files(unittest.TestCase):
    def write(self, rows):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        for time, vout, pg, vset in rows:
            handle.write(f"{time:e} {vout:e} {time:e} {pg:e} {time:e} {vset:e}\n")
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_round_trip(self):
        rows = trace(between(4e-6, 6e-6, 2.9, 3.29), lambda time: 1.0)
        read = events.read_events(self.write(rows))
        self.assertEqual(len(read), len(rows))
        self.assertEqual(events.pg_faults(read), 1)

    def test_missing_file(self):
        with self.assertRaises(events.MeasureError):
            events.read_events(os.path.join(CASES, "no_such_file.txt"))

    def test_garbled(self):
        with self.assertRaises(events.MeasureError):
            events.read_events(os.path.join(CASES, "events_garbled.txt"))

    def test_short_row(self):
        with self.assertRaises(events.MeasureError):
            events.read_events(os.path.join(CASES, "events_short_row.txt"))

    def test_time_backwards(self):
        with self.assertRaises(events.MeasureError):
            events.read_events(os.path.join(CASES, "events_time_backwards.txt"))


if __name__ == "__main__":
    unittest.main()
