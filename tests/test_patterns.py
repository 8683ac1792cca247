"""Placement patterns: expansion, and refusal of malformed ones with a clear message."""

import pytest

from necmix.patterns import PatternError, expand_pattern, turns_into_swap


def test_pattern_repeats_to_the_units_of_each_device():
    full = expand_pattern("ABBABAAB", 16)
    assert len(full) == 32 and full.count("A") == full.count("B") == 16
    assert expand_pattern("AB", 1) == "AB"
    assert expand_pattern("ABBA", 4) == "ABBAABBA"


@pytest.mark.parametrize("pattern, units, words", [
    ("", 4, "empty"),
    ("ABDA", 4, "only A and B"),
    ("abba", 4, "only A and B"),
    ("AAB", 3, "as many of each"),
    ("ABBA", 3, "does not repeat"),
    ("ABBABAAB", 2, "does not repeat"),
    ("AB", 0, "whole number"),
])
def test_malformed_pattern_is_refused_with_a_reason(pattern, units, words):
    with pytest.raises(PatternError, match=words):
        expand_pattern(pattern, units)


def test_half_turn_symmetry_of_patterns():
    assert turns_into_swap("ABBABAAB") and turns_into_swap("ABAB") and turns_into_swap("AB")
    assert not turns_into_swap("ABBA") and not turns_into_swap("AABBBBAA")
