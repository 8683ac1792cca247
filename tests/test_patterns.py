import pytest

from necmix.patterns import PatternError, expand_pattern, turns_into_swap, two_rows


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


@pytest.mark.parametrize("pattern, rows, letters", [
    ("ABCD/DCBA", ["ABCD", "DCBA"], "ABCD"),
    ("AB/BA", ["AB", "BA"], "AB"),
    ("ABBA/BAAB", ["ABBA", "BAAB"], "AB"),
])
def test_two_rows_of_a_common_centroid(pattern, rows, letters):
    assert two_rows(pattern) == (rows, letters)


@pytest.mark.parametrize("pattern, words", [
    ("ABCD", "two rows"),
    ("AB/BA/AB", "two rows"),
    ("ABC/CB", "as many units"),
    ("A/A", "two or more"),
    ("ab/ba", "two or more"),
    ("AAB/BBA", "each row must hold as many"),
    ("AAB/ABB", "each row must hold as many"),
    ("ABCD/CDAB", "centred on column 1"),
    ("AB/AB", "centred on column 0"),
    ("ABBA/BAAB/", "two rows"),
])
def test_two_rows_refuses_what_is_no_common_centroid(pattern, words):
    with pytest.raises(PatternError, match=words):
        two_rows(pattern)
