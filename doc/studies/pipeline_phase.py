#!/usr/bin/env python3
"""Clock-level model of the pipelined phase accumulator, with and without skew flip-flops."""

import random
import sys

WIDTH = 4
LATENCIES = range(0, 9)
POWER_UP_SAMPLES = 512
SEED = 1


def _check_word(name, value, width):
    if isinstance(value, bool) or not isinstance(value, int):
        raise TypeError(f"{name} must be an integer, got {value!r}")
    if not 0 <= value < (1 << width):
        raise ValueError(f"{name} {value} does not fit in {width} bits")


def _bit(word, k):
    return (word >> k) & 1


class Accumulator:
    """One bit per column, each with an AND, a sum latch and a carry latch into the next bit."""

    def __init__(self, width=WIDTH, skew=False, sums=0, carries=0, delays=None):
        if isinstance(width, bool) or not isinstance(width, int) or width < 1:
            raise ValueError(f"width must be a positive integer, got {width!r}")
        _check_word("sums", sums, width)
        _check_word("carries", carries, width)
        if carries & 1:
            raise ValueError("bit 0 has no carry latch, so carries bit 0 must be 0")
        self.width = width
        self.skew = skew
        self.sums = [_bit(sums, k) for k in range(width)]
        self.carries = [_bit(carries, k) for k in range(width)]

        # skew flip-flops, k ahead of bit k and width-1-k after it
        self.increment_line = [[0] * (k if skew else 0) for k in range(width)]
        self.output_line = [[0] * (width - 1 - k if skew else 0) for k in range(width)]
        if delays is not None:
            if not skew:
                raise ValueError("delays are only defined with skew flip-flops")
            count = sum(len(line) for line in self.increment_line + self.output_line)
            if len(delays) != count or any(d not in (0, 1) for d in delays):
                raise ValueError(f"delays must be {count} bits of 0 or 1")
            flat = iter(delays)
            for line in self.increment_line + self.output_line:
                line[:] = [next(flat) for _ in line]

    def clock(self, increment, enable=1, clear=0):
        """Apply one rising edge and return the output word after it."""
        _check_word("increment", increment, self.width)
        if enable not in (0, 1) or clear not in (0, 1):
            raise ValueError("enable and clear must be 0 or 1")

        # The clear gates the increment ahead of the skew flip-flops as well as in each bit.
        # Gating it in the bits alone would let power-up contents of those flip-flops through.
        gated = increment if (enable and not clear) else 0

        # operands of every bit from the old state
        operands = []
        for k in range(self.width):
            line = self.increment_line[k]
            operand = 0 if clear else (line[-1] if line else _bit(gated, k))
            fed_back = 0 if clear else self.sums[k]
            carry_in = 0 if clear else self.carries[k]
            operands.append((fed_back, operand, carry_in))

        # shift the skew flip-flops
        for k in range(self.width):
            line = self.increment_line[k]
            if line:
                line[:] = [_bit(gated, k)] + line[:-1]
            out = self.output_line[k]
            if out:
                out[:] = [self.sums[k]] + out[:-1]

        # sum and carry latches
        new_carries = [0] * self.width
        for k, (a, b, c) in enumerate(operands):
            self.sums[k] = a ^ b ^ c
            if k + 1 < self.width:
                new_carries[k + 1] = (a & b) | (a & c) | (b & c)
        self.carries = new_carries

        return sum((out[-1] if out else self.sums[k]) << k for k, out in enumerate(self.output_line))


def ideal(start, inputs, width=WIDTH):
    """Phase after each edge of an accumulator with no pipeline."""
    _check_word("start", start, width)
    phase, phases = start, []
    for increment, enable, clear in inputs:
        _check_word("increment", increment, width)
        if clear:
            phase = 0
        elif enable:
            phase = (phase + increment) % (1 << width)
        phases.append(phase)
    return phases


def run(accumulator, inputs):
    return [accumulator.clock(*step) for step in inputs]


def matching_latencies(outputs, expected, first, mask=None):
    """Latencies L for which outputs[t] equals expected[t-L] from edge first on."""
    if len(outputs) != len(expected):
        raise ValueError("outputs and expected differ in length")
    if first < max(LATENCIES) or first >= len(outputs):
        raise ValueError(f"compare window must start between {max(LATENCIES)} and {len(outputs) - 1}")
    every = ~0 if mask is None else mask
    return [
        latency
        for latency in LATENCIES
        if all((outputs[t] ^ expected[t - latency]) & every == 0 for t in range(first, len(outputs)))
    ]


def per_bit_latencies(outputs, expected, first, width=WIDTH):
    return [matching_latencies(outputs, expected, first, mask=1 << k) for k in range(width)]


def random_inputs(count, width=WIDTH, seed=SEED, hold_rate=0.2):
    generator = random.Random(seed)
    inputs = []
    increment = generator.randrange(1 << width)
    for _ in range(count):
        if generator.random() < 0.1:
            increment = generator.randrange(1 << width)
        enable = 0 if generator.random() < hold_rate else 1
        inputs.append((increment, enable, 0))
    return inputs


def random_power_up(generator, width=WIDTH):
    delay_bits = width * (width - 1)
    sums = generator.randrange(1 << width)
    carries = generator.randrange(1 << width) & ~1
    delays = [generator.randrange(2) for _ in range(delay_bits)]
    return sums, carries, delays


def shortest_clear(width=WIDTH, samples=POWER_UP_SAMPLES, seed=SEED, longest=8, cycles=40):
    """Fewest clear edges after which every sampled power-up state follows the ideal from 0."""
    generator = random.Random(seed)
    states = [random_power_up(generator, width) for _ in range(samples)]
    traffic = random_inputs(cycles, width, seed)
    latency = width - 1
    for length in range(1, longest + 1):
        inputs = [(increment, 1, 1) for increment, _, _ in traffic[:length]] + traffic[length:]
        expected = ideal(0, inputs, width)
        first = length + latency
        for sums, carries, delays in states:
            outputs = run(Accumulator(width, True, sums, carries, delays), inputs)
            if any(outputs[t] != expected[t - latency] for t in range(first, cycles)):
                break
        else:
            return length
    return None


def word_row(values, width=WIDTH):
    return " ".join(f"{value:>{width + 3}}" for value in values)


def main():
    width = WIDTH
    cycles = 24
    first = max(LATENCIES)

    # case 1, review sequence
    steady = [(1, 1, 0)] * cycles
    expected = ideal(1, steady)
    unskewed = run(Accumulator(width, False, sums=1), steady)
    skewed = run(Accumulator(width, True, sums=1), steady)
    print("case 1: start 1, increment 1, carries 0")
    print(f"{'edge':>7} {word_row(range(8))}")
    print(f"{'ideal':>7} {word_row(expected[:8])}")
    print(f"{'no skew':>7} {word_row(unskewed[:8])}")
    print(f"{'skewed':>7} {word_row(skewed[:8])}")
    print(f"whole-word latencies 0..8, no skew: {matching_latencies(unskewed, expected, first) or 'none'}")
    print(f"whole-word latencies 0..8, skewed: {matching_latencies(skewed, expected, first) or 'none'}")
    print(f"per-bit latencies, no skew: {per_bit_latencies(unskewed, expected, first)}")

    # changing increment and hold
    traffic = random_inputs(64)
    expected = ideal(0, traffic)
    unskewed = run(Accumulator(width, False), traffic)
    skewed = run(Accumulator(width, True), traffic)
    print(f"case 1: 64 edges, seed {SEED}, changing increment and hold")
    print(f"whole-word latencies 0..8, no skew: {matching_latencies(unskewed, expected, first) or 'none'}")
    print(f"whole-word latencies 0..8, skewed: {matching_latencies(skewed, expected, first) or 'none'}")
    print(f"per-bit latencies, no skew: {per_bit_latencies(unskewed, expected, first)}")

    # chained slices
    wide = 8
    traffic = random_inputs(64, width=wide)
    expected = ideal(0, traffic, wide)
    skewed = run(Accumulator(wide, True), traffic)
    print(f"8 bits as two chained slices, skewed: {matching_latencies(skewed, expected, first)}")

    # case 2, power-up state without a clear
    held = [(3, 0, 0)] * 6
    print("case 2: sums power up at 0101, carries 0")
    print(f"increment gated off, sum latches: {run(Accumulator(width, False, sums=5), held)}")
    steady = [(3, 1, 0)] * cycles
    expected = ideal(0, steady)
    skewed = run(Accumulator(width, True, sums=5), steady)
    offsets = sorted({(skewed[t] - expected[t - 3]) % (1 << width) for t in range(first, cycles)})
    print(f"increment 3, skewed output minus ideal from 0 at latency 3: {offsets}")

    # case 2, synchronous clear
    length = shortest_clear() or "none up to 8"
    print(f"shortest clear over {POWER_UP_SAMPLES} power-up states (seed {SEED}): {length}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
