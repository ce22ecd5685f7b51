import itertools
import random

import pytest

# Logic of cells/tspc23.spice and cells/counter.spice, one step per input cycle. Ring bits
# j[0..7] are j1..j8.


def ring_next(j):
    nxt = [1 - (j[6] | j[7])] + j[:7]
    nxt[3] = (j[0] & j[2]) | (j[0] & j[3]) | (j[2] & j[3])  # stage 4 takes MAJ(j1, j3, j4)
    return nxt


def plain_next(j):
    return [1 - (j[6] | j[7])] + j[:7]


def legal_ring():
    state, ring = [0] * 8, []
    for _ in range(15):
        ring.append(tuple(state))
        state = plain_next(state)
    return ring


def run_divider(ndiv31, q1, q2, ring, mc, fb, cycles=1200):
    """Prescaler and counter from a given power-up state; returns fb per input cycle."""
    trace = []
    for _ in range(cycles):
        n1 = 1 - (q1 | (q2 & mc))
        rise = n1 == 1 and q1 == 0
        q1, q2 = n1, q1
        if rise:
            sel = ring[0] if ndiv31 else ring[1]
            mc = 1 - (ring[6] | ring[7] | sel)
            fb = 1 - (ring[6] | ring[7])
            ring = ring_next(ring)
        trace.append(fb)
    return trace


def periods(trace):
    rises = [i for i in range(1, len(trace)) if trace[i] and not trace[i - 1]]
    return [(b - a, sum(trace[a:b])) for a, b in zip(rises, rises[1:])]


def test_plain_ring_has_stray_cycles():
    ring = set(legal_ring())
    stray = 0
    for bits in itertools.product((0, 1), repeat=8):
        state = list(bits)
        for _ in range(60):
            state = plain_next(state)
        stray += tuple(state) not in ring
    assert stray > 0


def test_majority_keeps_legal_ring():
    ring = legal_ring()
    for k, state in enumerate(ring):
        assert tuple(ring_next(list(state))) == ring[(k + 1) % 15]


def test_every_power_up_state_reaches_ring():
    ring = set(legal_ring())
    worst = 0
    for bits in itertools.product((0, 1), repeat=8):
        state, steps = list(bits), 0
        while tuple(state) not in ring:
            state = ring_next(state)
            steps += 1
            assert steps < 16
        worst = max(worst, steps)
    assert worst == 9


@pytest.mark.parametrize("ndiv31, ratio, high", [(0, 32, 16), (1, 31, 15)])
def test_ratio_and_duty_from_random_power_up(ndiv31, ratio, high):
    rng = random.Random(7)
    for _ in range(200):
        state = dict(q1=rng.randint(0, 1), q2=rng.randint(0, 1),
                     ring=[rng.randint(0, 1) for _ in range(8)],
                     mc=rng.randint(0, 1), fb=rng.randint(0, 1))
        found = periods(run_divider(ndiv31, **state))
        assert all(p == (ratio, high) for p in found[2:])


def test_ratio_follows_ndiv31():
    assert periods(run_divider(1, 0, 0, [0] * 8, 0, 0))[-1][0] == 31
    assert periods(run_divider(0, 0, 0, [0] * 8, 0, 0))[-1][0] == 32
