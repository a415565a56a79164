# Interleaved decomposition of a level code

WAYS = 3
SLOTS = 6
OFFSET = 2
CYCLES_PER_SLOT = 4
LEVELS = WAYS * SLOTS


def rank(way, ways=WAYS):
    """Order in which ways take the remainder slots: even ways first, then odd."""
    return way // 2 if way % 2 == 0 else (ways + 1) // 2 + way // 2


def clamp(code, levels=LEVELS):
    if code < 0:
        raise ValueError("a code is never negative")
    return min(code, levels)


def slot_counts(code, ways=WAYS, slots=SLOTS):
    """Slots a frame for each way: q, plus one for the first r ways by rank."""
    level = clamp(code, ways * slots)
    quotient, remainder = divmod(level, ways)
    return [quotient + (1 if rank(way, ways) < remainder else 0) for way in range(ways)]


def way_on(code, way, slot, ways=WAYS, slots=SLOTS, offset=OFFSET):
    """True when `way` drives in `slot` of a frame at `code`."""
    return (slot - offset * way) % slots < slot_counts(code, ways, slots)[way]
