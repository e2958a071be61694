import numpy as np
import pytest

from bench import bias_mismatch as bm


def test_currents_read():
    values = bm.read_currents("ivco 9.9e-06\nipump 1e-05\nipdvc 1.01e-05\n")
    assert values == {"ivco": 9.9e-06, "ipump": 1e-05, "ipdvc": 1.01e-05}


@pytest.mark.parametrize("text", ["ivco 9.9e-06\nipump 1e-05\n", "ivco 9.9e-06\nipump x\nipdvc 1e-05\n",
                                  "ivco 9.9e-06 extra\nipump 1e-05\nipdvc 1e-05\n", ""])
def test_currents_missing_or_garbled(text):
    with pytest.raises((bm.MismatchError, ValueError)):
        bm.read_currents(text)


def test_spread_known_answer():
    nominal = {"ivco": 10e-6, "ipump": 10e-6, "ipdvc": 5e-6}
    samples = [{"ivco": 10.2e-6, "ipump": 9.9e-6, "ipdvc": 5e-6}, {"ivco": 9.8e-6, "ipump": 10e-6, "ipdvc": 5.5e-6}]
    errors = bm.spread(nominal, samples)
    assert np.allclose(errors["ivco"], [2.0, -2.0])
    assert np.allclose(errors["ipump"], [-1.0, 0.0])
    assert np.allclose(errors["ipdvc"], [0.0, 10.0])


@pytest.mark.parametrize("order", [1, -1])
def test_record_worst_in_both_orders(order):
    nominal = {"ivco": 10e-6, "ipump": 10e-6, "ipdvc": 10e-6}
    errors = {"ivco": np.array([1.0, -4.0, 2.0])[::order], "ipump": np.array([3.0, -1.0, 0.5])[::order],
              "ipdvc": np.zeros(3)}
    lines = {line.split()[0]: line.split() for line in bm.record(nominal, errors).splitlines()
             if line.split() and line.split()[0] in bm.OUTPUTS}
    assert float(lines["ivco"][4]) == -4.0
    assert float(lines["ipump"][4]) == 3.0
