"""Tests of the pipelined phase accumulator model in doc/studies."""

import pathlib
import random
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "doc" / "studies"))

import pipeline_phase as model  # noqa: E402

FIRST = max(model.LATENCIES)


class WholeWordTest(unittest.TestCase):
    def test_review_sequence_by_hand(self):
        # worked through the four bits edge by edge from sums 0001 and carries 0
        outputs = model.run(model.Accumulator(4, False, sums=1), [(1, 1, 0)] * 5)
        self.assertEqual(outputs, [0, 3, 2, 1, 4])

    def test_unskewed_matches_at_no_latency(self):
        steady = [(1, 1, 0)] * 24
        outputs = model.run(model.Accumulator(4, False, sums=1), steady)
        self.assertEqual(model.matching_latencies(outputs, model.ideal(1, steady), FIRST), [])

    def test_unskewed_passes_a_per_bit_compare(self):
        steady = [(1, 1, 0)] * 24
        outputs = model.run(model.Accumulator(4, False, sums=1), steady)
        per_bit = model.per_bit_latencies(outputs, model.ideal(1, steady), FIRST)
        self.assertTrue(all(k in latencies for k, latencies in enumerate(per_bit)))

    def test_skewed_matches_at_one_latency(self):
        traffic = model.random_inputs(64)
        outputs = model.run(model.Accumulator(4, True), traffic)
        self.assertEqual(model.matching_latencies(outputs, model.ideal(0, traffic), FIRST), [3])

    def test_one_wrong_word_breaks_the_match(self):
        traffic = model.random_inputs(64)
        expected = model.ideal(0, traffic)
        outputs = model.run(model.Accumulator(4, True), traffic)
        outputs[40] ^= 1 << 3
        self.assertEqual(model.matching_latencies(outputs, expected, FIRST), [])


class PowerUpTest(unittest.TestCase):
    def test_state_persists_without_clear(self):
        outputs = model.run(model.Accumulator(4, False, sums=5), [(3, 0, 0)] * 6)
        self.assertEqual(outputs, [5] * 6)

    def test_clear_of_three_edges(self):
        self.assertEqual(model.shortest_clear(samples=64), 3)

    def test_two_edges_leave_a_power_up_increment(self):
        # the first increment flip-flop of bit 3 is read on the third edge
        delays = [0] * 12
        delays[3] = 1
        inputs = [(0, 1, 1)] * 2 + [(0, 1, 0)] * 10
        outputs = model.run(model.Accumulator(4, True, 0, 0, delays), inputs)
        self.assertEqual(outputs[-1], 8)
        inputs = [(0, 1, 1)] * 3 + [(0, 1, 0)] * 10
        outputs = model.run(model.Accumulator(4, True, 0, 0, delays), inputs)
        self.assertEqual(outputs[-1], 0)


class GarbledInputTest(unittest.TestCase):
    def test_negative_width(self):
        with self.assertRaises(ValueError):
            model.Accumulator(-4)

    def test_increment_too_wide(self):
        with self.assertRaises(ValueError):
            model.Accumulator(4).clock(16)

    def test_increment_not_a_number(self):
        with self.assertRaises(TypeError):
            model.Accumulator(4).clock("1")

    def test_carry_into_bit_zero(self):
        with self.assertRaises(ValueError):
            model.Accumulator(4, sums=0, carries=1)

    def test_short_delay_list(self):
        with self.assertRaises(ValueError):
            model.Accumulator(4, True, delays=[0] * 11)

    def test_window_before_the_longest_latency(self):
        with self.assertRaises(ValueError):
            model.matching_latencies([0] * 24, [0] * 24, FIRST - 1)

    def test_fixed_seed(self):
        self.assertEqual(model.random_inputs(16), model.random_inputs(16))
        self.assertNotEqual(model.random_inputs(16, seed=2), model.random_inputs(16))


if __name__ == "__main__":
    unittest.main()
