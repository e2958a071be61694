import pytest

from bench import fault_vco as fv


def printed(skip=None):
    return "\n".join(f"{name} = {index + 1.5}" for index, name in enumerate(fv.FIGURES) if name != skip)


def test_figures_read():
    values = fv.figures("run vco: 110.2 s of CPU, 120000 time points\n" + printed() + "\nnoise line\n")
    assert values["fmin_mhz"] == 1.5
    assert values["cpu_s"] == len(fv.FIGURES) + 0.5


def test_figure_missing_fails():
    with pytest.raises(fv.FaultError):
        fv.figures(printed(skip="overlap_pct"))


def test_record_change_sign():
    clean = {corner: {name: 1.0 for name in fv.FIGURES} for corner in fv.CORNERS}
    faulty = {corner: dict(values) for corner, values in clean.items()}
    faulty["ss"]["overlap_pct"] = -2.0
    faulty["ff"]["fmax_mhz"] = 3.0
    rows = {tuple(line.split()[:2]): line.split() for line in fv.record(clean, faulty).splitlines()
            if len(line.split()) == 5}
    assert float(rows[("overlap_pct", "ss")][4]) == -3.0
    assert float(rows[("fmax_mhz", "ff")][4]) == 2.0
    assert float(rows[("overlap_pct", "tt")][4]) == 0.0
