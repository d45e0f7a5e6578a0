import pytest
from conftest import signoff_figures

# input B of udm_nand2_1 is the worse at tt and input A at ss, so the two corners hold
# the two orders of the inputs for imbalance
WORSE = {"tt": "b", "ss": "a"}


@pytest.fixture(scope="module", params=["tt", "ss"])
def balance(request):
    return request.param, signoff_figures("balance_udm_nand2_1", request.param)


def test_imbalance_is_that_of_the_worse_input(balance):
    corner, values = balance
    worse = WORSE[corner]
    better = "a" if worse == "b" else "b"
    assert values[f"imbalance_{worse}_pct"] > values[f"imbalance_{better}_pct"], values
    assert values["imbalance_pct"] == values[f"imbalance_{worse}_pct"]
