import pytest

from bench import fault_model as fm


def printed(skip=None):
    return "\n".join(f"{name} = {index + 1.5}" for index, name in enumerate(fm.FIGURES) if name != skip)


def test_figures_read():
    values = fm.figures("band = 4\n" + printed() + "\nnoise line\n")
    assert values["pump_gain_up_ua"] == 1.5
    assert values["cpu_s"] == len(fm.FIGURES) + 0.5


def test_figure_missing_fails():
    with pytest.raises(fm.FaultError):
        fm.figures(printed(skip="spur_dbc"))


def test_record_change_sign():
    clean = {name: 1.0 for name in fm.FIGURES}
    faulty = dict(clean, spur_dbc=3.0, pm_base_deg=0.5)
    rows = {line.split()[0]: line.split() for line in fm.record("tt", clean, faulty).splitlines() if line.split()}
    assert float(rows["spur_dbc"][3]) == 2.0
    assert float(rows["pm_base_deg"][3]) == -0.5
