"""Corner selection"""

import pytest

from cim import spice


def test_every_corner_in_the_specification_order():
    names = [entry["name"] for entry in spice.select()]
    print(f"corners {names}", flush=True)
    assert names == ["tt", "ss", "ff", "sf", "fs"]


@pytest.mark.parametrize("asked", [["fs", "tt"], ["tt", "fs"]])
def test_named_corners_keep_the_specification_order(asked):
    names = [entry["name"] for entry in spice.select(asked)]
    print(f"{asked} gives {names}", flush=True)
    assert names == ["tt", "fs"]


@pytest.mark.parametrize("asked", [["tt", "nokit"], [], ["TT"]])
def test_unknown_or_no_corner_fails(asked):
    print(f"{asked} must fail", flush=True)
    with pytest.raises(spice.SimulationError):
        spice.select(asked)
