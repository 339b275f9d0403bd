#!/usr/bin/env python3
# Block comparison vectors

import argparse
import random
import sys
from pathlib import Path

SEED = 4417
WORDS = 4
HERE = Path(__file__).resolve().parent


def write(word, data, read):
    return (1, word, data, read)


def read(word, rng):
    return (0, rng.randrange(WORDS), rng.randrange(16), word)


def sections(rng):
    def data():
        return rng.randrange(16)

    # Initialise every word, reading it back through the write
    yield "write every word", [write(word, data(), word) for word in range(WORDS)]

    # Read random words with the write port idle
    yield "reads", [read(rng.randrange(WORDS), rng) for _ in range(24)]

    # Write, then read that word in the next cycle while the write port idles
    cycles = []
    for _ in range(16):
        word = rng.randrange(WORDS)
        cycles += [write(word, data(), rng.randrange(WORDS)), read(word, rng)]
    yield "write then read the same word in the next cycle", cycles

    # Read the word being written, through the write and in the cycle after
    cycles = []
    for _ in range(16):
        word = rng.randrange(WORDS)
        other = rng.choice([index for index in range(WORDS) if index != word])
        cycles += [write(word, data(), word), write(other, data(), word)]
    yield "reads of a word just written", cycles

    # Write one word in consecutive cycles with its inverse and fresh data
    cycles = []
    for _ in range(8):
        word = rng.randrange(WORDS)
        first = data()
        cycles += [write(word, first, word), write(word, first ^ 15, word),
                   write(word, data(), rng.randrange(WORDS))]
    yield "back-to-back writes to one word", cycles

    # Random cycles, with WE low on about half of them
    cycles = []
    for _ in range(84):
        cycles.append((rng.randrange(2), rng.randrange(WORDS), data(), rng.randrange(WORDS)))
    yield "random cycles", cycles


def vectors_text(seed=SEED):
    rng = random.Random(seed)
    lines = [f"# kuslice_block vectors from tests/cases/block/make_vectors.py, seed {seed}",
             "# one cycle a line: WE WA WD RA, in hex"]
    total = 0
    for title, cycles in sections(rng):
        lines.append(f"# {title}")
        for cycle in cycles:
            lines.append("{:x} {:x} {:x} {:x}".format(*cycle))
        total += len(cycles)
    return "\n".join(lines) + "\n", total


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=HERE / "vectors.txt")
    parser.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args(argv)
    text, total = vectors_text(args.seed)
    args.out.write_text(text)
    print(f"wrote {total} cycles to {args.out} with seed {args.seed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
