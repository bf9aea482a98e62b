"""Repairs from a random draw of primitives"""

import pytest

from gunlay import LayoutError, mim_array, mirror, pair, rules
from gunlay.backend import GdstkBackend
from gunlay.library import MIM_ARRAYS
from gunlay.mim import least_width
from tests.cases import random_draw


@pytest.mark.parametrize("parameters", random_draw.MIM_ONE_COLUMN, ids=lambda parameters: f"w{parameters['w']}")
def test_one_column_capacitor_keeps_the_met3_area(parameters):
    cell = mim_array(**parameters, backend=GdstkBackend())
    areas = [(box[2] - box[0]) * (box[3] - box[1]) for box in cell.drawing.shapes["met3"]]
    print(f"{cell.name}: least met3 area {min(areas) / 1e6:.4f} um2", flush=True)
    assert min(areas) > rules.MET3_6_AREA


@pytest.mark.parametrize("parameters", random_draw.MIM_ONE_COLUMN, ids=lambda parameters: f"w{parameters['w']}")
def test_one_column_capacitor_is_signed_off(parameters):
    print(f"w = {parameters['w']} um in the library's sweep", flush=True)
    assert parameters in MIM_ARRAYS


def test_least_unit_names_the_width_it_needs():
    print("1 um units with one capacitor to a column", flush=True)
    with pytest.raises(LayoutError, match=r"^w: 1 um .* at least 1\.24 um wide"):
        mim_array(**random_draw.MIM_LEAST_UNIT, backend=GdstkBackend())


def test_least_width_draws_and_just_under_fails():
    width = least_width(2) / 1000
    print(f"units of {width} um draw, {width - 0.005} um do not", flush=True)
    assert mim_array(width, width, (("A", "A"),), backend=GdstkBackend())
    with pytest.raises(LayoutError, match=r"^w: "):
        mim_array(width - 0.005, width, (("A", "A"),), backend=GdstkBackend())


@pytest.mark.parametrize("generator, parameters", [(pair, random_draw.PAIR_PAST_REACH),
                                                   (mirror, random_draw.MIRROR_PAST_REACH)],
                         ids=["pair", "mirror"])
def test_past_the_latch_up_reach_fails_on_w(generator, parameters):
    print(f"{generator.__name__} of 50/20 units", flush=True)
    with pytest.raises(LayoutError, match=r"^w: .*latch-up reach"):
        generator(**parameters, backend=GdstkBackend())
