"""Known answers of the transition bench's figure"""

import pytest

from diosar.transition import outside
from diosar.waveforms import BenchDataError


def test_codes_either_side_pass():
    assert outside([155, 156, 156, 155], 155, 156) == 0


def test_code_a_step_above_fails():
    assert outside([155, 156, 157, 156], 155, 156) == 1


def test_code_below_is_seen_in_either_order():
    assert outside([156, 153, 155], 156, 155) == 2


@pytest.mark.parametrize("below, above", [(155, 155), (155, 157)])
def test_level_off_a_transition_fails(below, above):
    with pytest.raises(BenchDataError):
        outside([155], below, above)
