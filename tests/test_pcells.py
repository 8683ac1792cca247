"""Sizes that the kit's PCells would draw broken are refused, each just past its limit."""

import pytest

from necmix.pcells import SizeError, check_mos, um_str


def test_limits_hold_at_the_limit():
    assert check_mos(0.15, 0.13, 1) == 0.15      # Wmin, Lmin
    assert check_mos(0.29, 0.13, 1) == 0.29      # under 0.3 um, a multiple of 10 nm
    assert check_mos(0.30, 0.13, 1) == 0.30
    assert check_mos(0.305, 0.13, 1) == 0.305    # 0.3 um or more: the 5 nm grid is enough
    assert check_mos(64, 0.13, 32) == 2.0


@pytest.mark.parametrize("w, l, ng, words", [
    (0.145, 0.13, 1, "Wmin"),
    (0.15, 0.125, 1, "Lmin"),
    (0.295, 0.13, 1, "without contacts"),
    (0.59, 0.13, 2, "without contacts"),    # 0.295 um fingers
    (1.002, 0.13, 1, "grid"),
    (0.15, 0.132, 1, "grid"),
    (1.001, 0.13, 2, "equal fingers"),
    (2.0, 0.13, 0, "whole number"),
    (2.0, 0.13, 2.0, "whole number"),
    (0.0004, 0.13, 1, "grid"),
])
def test_size_just_past_a_limit_is_refused(w, l, ng, words):
    with pytest.raises(SizeError, match=words):
        check_mos(w, l, ng)


def test_strings_the_pcells_take():
    assert um_str(0.13) == "0.13u" and um_str(64) == "64u" and um_str(2.5) == "2.5u"
    with pytest.raises(SizeError):
        um_str(0.1305)
