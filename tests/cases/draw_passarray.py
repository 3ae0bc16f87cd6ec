"""Random pass-array parameter sets from the ranges that check() accepts.

    python tests/cases/draw_passarray.py SEED COUNT

Prints COUNT legal sets, drawn with random.Random(SEED), as (w, l, fingers, rows, current_ma),
and how many draws check() refused on the way.
"""

import random
import sys

from garprim import passarray, tech


def draw(seed, count):
    rng = random.Random(seed)
    legal, refused = [], 0
    while len(legal) < count:
        rows = rng.randint(1, 8)
        per_row = 2 * rng.randint(1, 100 // rows)
        params = passarray.Params(
            w=tech.snap(rng.uniform(passarray.W_NARROWEST, tech.FINGER_W_MAX)),
            l=tech.snap(rng.uniform(tech.L_MIN[passarray.MODEL], 2.0)),
            fingers=per_row * rows,
            rows=rows,
            current_ma=round(rng.uniform(1.0, 40.0), 1),
        )
        try:
            passarray.check(params)
        except ValueError:
            refused += 1
            continue
        legal.append(params)
    return legal, refused


if __name__ == "__main__":
    seed, count = int(sys.argv[1]), int(sys.argv[2])
    legal, refused = draw(seed, count)
    for params in legal:
        print(f"({params.w}, {params.l}, {params.fingers}, {params.rows}, {params.current_ma})")
    print(f"# seed {seed}: {count} legal sets, {refused} draws refused by check()")
