"""Random single-device parameter sets from the ranges that limits() accepts.

    python tests/cases/draw_mos.py SEED COUNT

Prints COUNT sets drawn with random.Random(SEED) as entries for tests/cases/mos_sets.py,
each with "built" or the words that check() refuses it with.
"""

import math
import random
import sys

from garprim import mos, tech

# design current, drawn log-uniform
CURRENT_UA = (1.0, 20000.0)


def draw(seed, count):
    """COUNT (name, Params) pairs, each inside limits() and so either built or refused by a strap limit."""
    rng = random.Random(seed)
    low, high = (math.log10(value) for value in CURRENT_UA)
    found = []
    for index in range(count):
        model = rng.choice(mos.MODELS)
        params = mos.Params(
            model=model,
            w=tech.snap(rng.uniform(mos.W_MIN, tech.FINGER_W_MAX)),
            l=tech.snap(rng.uniform(tech.L_MIN[model], tech.FINGER_L_MAX)),
            fingers=rng.randint(1, mos.FINGERS_MAX),
            dummies=rng.randint(1, mos.DUMMIES_MAX),
            current_ua=float(f"{10 ** rng.uniform(low, high):.3g}"),
        )
        mos.limits(params)
        found.append((f"draw_{seed}_{index:02d}", params))
    return found


def outcome(params):
    """check()'s words after the part that repeats the current, or "built"."""
    try:
        mos.check(params)
    except ValueError as error:
        return str(error).split(", ", 1)[-1]
    return "built"


def entry(name, params):
    p = params
    return (f'    ("{name}", Params(model="{p.model}", w={p.w}, l={p.l}, fingers={p.fingers}, '
            f'dummies={p.dummies}, current_ua={p.current_ua}),\n     "{outcome(p)}"),')


if __name__ == "__main__":
    seed, count = int(sys.argv[1]), int(sys.argv[2])
    sets = draw(seed, count)
    for name, params in sets:
        print(entry(name, params))
    built = sum(outcome(params) == "built" for _, params in sets)
    print(f"    # seed {seed}: {built} of {count} sets built, {count - built} refused by check()")
