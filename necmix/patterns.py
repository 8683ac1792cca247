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
