from pathlib import Path

import pytest

from idle_aggressor import nets, proof, spice

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def late_aggressor(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("IDLE_AGGRESSOR_BUILD", str(build))
        net = nets.read_net_set(CASES / "nets_review.toml")[0]
        chosen = spice.setting("tt")
        scenario = next(item for item in nets.scenarios(net) if item.name == "delay_rise_opposite")
        return proof.simulate([proof.Job(net, proof.PREDICTION, scenario)], chosen, workers=1)[0]


def test_late_opposing_aggressor_pulls_the_victim_back_across_half_vdd(late_aggressor):
    # The first 50% crossing comes before the aggressor's edge and the last one
    # well after it, so only the last crossing gives the delay of valid data.
    assert late_aggressor["delay_late_s"] - late_aggressor["delay_early_s"] > 100e-12
