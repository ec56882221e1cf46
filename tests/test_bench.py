import pytest

from bakeplate.bench import BenchError, read_figures

# every figure that a bench of the sweep prints, and the ones the mismatch report reads
FIGURES = ["ratio_error_pct", "cascode_change_pct", "imbalance_pct", "wrong_outputs",
           "delay_rise_ps", "delay_fall_ps", "change", "vgs",
           "icp_ua", "mismatch_pct", "icp_change_pct", "pull_ua"]


@pytest.mark.parametrize("name", FIGURES)
@pytest.mark.parametrize("text", [
    "",
    "some other = 1.0\n",
    "{name} = abc\n",
    "{name} = nan\n",
    "{name} = inf\n",
    "{name} = 1.0 %\n",
    "{name}: 1.0\n",
])
def test_missing_or_garbled_output_fails(text, name):
    with pytest.raises(BenchError):
        read_figures(text.format(name=name), name)


def test_every_value_in_order():
    assert read_figures("x = 1\ny = 5\nx = 2.5e-3\n", "x") == [1, 2.5e-3]
