"""Layer map tests."""

import pytest

from gunlay import Drawing, UnknownKitError, layer_map
from gunlay.backend import GdstkBackend
from gunlay.layers import layer


def test_sky130_layers():
    layers = layer_map("sky130")
    print(f"{len(layers)} layers in the sky130 map", flush=True)
    assert layers["diff"] == (65, 20)
    assert layers["tap"] == (65, 44)
    assert layers["poly"] == (66, 20)
    assert layers["licon"] == (66, 44)
    assert layers["li1"] == (67, 20)
    assert layers["mcon"] == (67, 44)
    assert layers["met1"] == (68, 20)
    assert layers["met1_pin"] == (68, 16)
    assert layers["nwell"] == (64, 20)
    assert layers["nsdm"] == (93, 44)
    assert layers["psdm"] == (94, 20)
    assert layers["npc"] == (95, 20)
    assert layers["capm"] == (89, 44)


def test_layer_pairs_are_unique():
    pairs = list(layer_map("sky130").values())
    assert len(pairs) == len(set(pairs))


def test_made_up_kit_fails():
    with pytest.raises(UnknownKitError, match="nokit"):
        layer_map("nokit")


def test_made_up_kit_fails_in_a_drawing():
    with pytest.raises(UnknownKitError, match="nokit"):
        Drawing("cell", backend=GdstkBackend(), kit="nokit")


def test_unknown_layer_fails():
    with pytest.raises(KeyError, match="nolayer"):
        layer("nolayer")


def test_label_purposes():
    layers = layer_map("sky130")
    print("label purposes of li1 to met4", flush=True)
    assert [layers[f"{name}_label"] for name in ("li1", "met1", "met2", "met3", "met4")] == [
        (67, 5), (68, 5), (69, 5), (70, 5), (71, 5)]
