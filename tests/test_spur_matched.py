import pytest

from jelra.benches.spur_matched import next_factor


def linear_ratio(factor, units=1.0, trim=0.3):
    return units * factor + trim


def test_first_step_scales_by_the_ratio():
    assert next_factor([(1.0, 1.3)]) == pytest.approx(1 / 1.3)


def test_secant_lands_on_a_linear_ratio_at_once():
    tried = [(1.0, linear_ratio(1.0))]
    factor = next_factor(tried)
    tried.append((factor, linear_ratio(factor)))
    assert linear_ratio(next_factor(tried)) == pytest.approx(1.0, abs=1e-12)


def test_secant_uses_the_last_two_points_in_either_order_of_size():
    high_first = next_factor([(1.0, 1.3), (0.8, 1.1)])
    low_first = next_factor([(0.8, 1.1), (1.0, 1.3)])
    assert high_first == pytest.approx(0.7)
    assert low_first == pytest.approx(0.7)


@pytest.mark.parametrize("tried", [[], [(1.0, float("nan"))], [(0.0, 1.2)], [(1.0, 1.2), (0.8, 1.2)],
                                   [(1.0, 1.3), (0.9, 1.4)]])
def test_unusable_history_fails(tried):
    with pytest.raises(ValueError):
        next_factor(tried)
