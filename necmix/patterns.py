"""Placement patterns as strings: 'ABBABAAB' names the order of two devices' units in a row.

A pattern is one repeat; it is repeated until each device has its units. A pattern that
reverses into its own swap (A for B) gives a row that turns into itself under a half turn.
"""


class PatternError(ValueError):
    """A placement pattern that is not a fair interleave of A and B."""


def expand_pattern(pattern, units_each):
    """The base pattern repeated to `units_each` units of A and as many of B."""
    if not isinstance(pattern, str) or not pattern:
        raise PatternError("the pattern is empty: give a string of A and B such as 'ABBABAAB'")
    bad = sorted(set(pattern) - {"A", "B"})
    if bad:
        raise PatternError(f"pattern '{pattern}' holds {bad}: only A and B may appear (dummies are added at the ends)")
    if pattern.count("A") != pattern.count("B"):
        raise PatternError(f"pattern '{pattern}' has {pattern.count('A')} A and {pattern.count('B')} B: "
                           "each repeat must hold as many of each")
    if not isinstance(units_each, int) or units_each < 1:
        raise PatternError(f"{units_each} units of each device: give a whole number of one or more")
    total = 2 * units_each
    if total % len(pattern):
        raise PatternError(f"pattern '{pattern}' ({len(pattern)} units) does not repeat into "
                           f"{total} units ({units_each} of each device)")
    return pattern * (total // len(pattern))


def turns_into_swap(pattern):
    """True if the reversed pattern is the pattern with A and B exchanged."""
    return pattern[::-1] == pattern.translate(str.maketrans("AB", "BA"))


def two_rows(pattern):
    """'ABCD/DCBA' -> (['ABCD', 'DCBA'], 'ABCD'): two rows of capacitor units, top row first.

    Every letter is one capacitor with as many units in each row, and all letters share one
    centroid, so that a gradient across the array moves each capacitor alike.
    """
    if not isinstance(pattern, str) or pattern.count("/") != 1:
        raise PatternError(f"pattern {pattern!r} must be two rows split by '/', such as 'ABCD/DCBA'")
    rows = pattern.split("/")
    if not rows[0] or len(rows[0]) != len(rows[1]):
        raise PatternError(f"pattern '{pattern}': the two rows must hold as many units, and at least one")
    letters = "".join(sorted(set(pattern) - {"/"}))
    if not letters.isalpha() or not letters.isupper() or len(letters) < 2:
        raise PatternError(f"pattern '{pattern}' must name two or more capacitors with capital letters")
    for c in letters:
        if rows[0].count(c) != rows[1].count(c):
            raise PatternError(f"pattern '{pattern}': {c} has {rows[0].count(c)} units in the top row and "
                               f"{rows[1].count(c)} in the bottom one; each row must hold as many")
    if len({pattern.count(c) for c in letters}) != 1:
        raise PatternError(f"pattern '{pattern}': the capacitors have unequal unit counts")
    centre = (len(rows[0]) - 1) / 2
    for c in letters:
        xs = [x for row in rows for x, u in enumerate(row) if u == c]
        if abs(sum(xs) / len(xs) - centre) > 1e-9:
            raise PatternError(f"pattern '{pattern}': the units of {c} are centred on column "
                               f"{sum(xs) / len(xs):g}, not on the array's centre {centre:g}")
    return rows, letters
