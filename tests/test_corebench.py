import pytest

from measure import corebench


def test_code_comes_as_a_row_gives_it_or_as_signoff_sim_at_gives_it():
    assert corebench.code_of("16") == 16
    assert corebench.code_of("31.0") == 31


def test_a_code_that_is_not_a_whole_number_from_0_to_31_is_refused():
    for text in ("12.5", "32", "-1", "twelve"):
        with pytest.raises(ValueError):
            corebench.code_of(text)
