import pytest

from kealdosizer import fom


# the charge-pump DLDO paper: 42 pF in all, 4.9 uA, a 100 mA step
@pytest.mark.parametrize("droop, figure", [(0.088, 1.8), (0.185, 3.8)])
def test_the_papers_figures(droop, figure):
    assert fom.fom_fs(42e-12, droop, 4.9e-6, 100e-3) == pytest.approx(figure, abs=0.05)


def test_the_printed_formula_without_the_square_differs():
    printed = 42e-12 * 0.088 * 4.9e-6 / 100e-3 * 1e15
    assert printed == pytest.approx(0.181, abs=0.001)
    assert abs(fom.fom_fs(42e-12, 0.088, 4.9e-6, 100e-3) - printed) > 1.0


def test_fom_by_hand_for_dldo10m_figures():
    # 21 pF, 180 mV, 30 uA and a 9.9 mA step
    assert fom.fom_fs(21e-12, 0.180, 30e-6, 9.9e-3) == pytest.approx(21e-12 * 0.18 * 30e-6 / 9.9e-3 ** 2 * 1e15)
    assert fom.fom_fs(21e-12, 0.180, 30e-6, 9.9e-3) == pytest.approx(1157, abs=1)


@pytest.mark.parametrize("arguments", [(0, 0.1, 1e-6, 1e-3), (1e-12, -0.1, 1e-6, 1e-3), (1e-12, 0.1, None, 1e-3),
                                       (1e-12, 0.1, 1e-6, float("inf")), (1e-12, 0.1, 1e-6, "1m"), (1e-12, 0.1, True, 1e-3)])
def test_garbled_inputs(arguments):
    with pytest.raises(fom.FomError):
        fom.fom_fs(*arguments)
