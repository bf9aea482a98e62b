"""SKY130 layer map."""

# GDS layer and datatype of each drawing and pin layer
SKY130_LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li1": (67, 20),
    "li1_pin": (67, 16),
    "li1_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_pin": (68, 16),
    "met1_label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_pin": (69, 16),
    "met2_label": (69, 5),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_pin": (70, 16),
    "met3_label": (70, 5),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_pin": (71, 16),
    "met4_label": (71, 5),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "cap2m": (97, 44),
    # areaid.analog, which marks each matched group
    "marker": (81, 79),
}

# Pin layer of each routing layer
PIN_LAYERS = {
    "li1": "li1_pin",
    "met1": "met1_pin",
    "met2": "met2_pin",
    "met3": "met3_pin",
    "met4": "met4_pin",
}

# Label purpose of each routing layer, where the port text goes
LABEL_LAYERS = {
    "li1": "li1_label",
    "met1": "met1_label",
    "met2": "met2_label",
    "met3": "met3_label",
    "met4": "met4_label",
}

KITS = {"sky130": SKY130_LAYERS}


class UnknownKitError(ValueError):
    """Raised for a kit that has no layer map here."""


def layer_map(kit="sky130"):
    """Return the layer map of a kit by name."""
    try:
        return dict(KITS[kit])
    except KeyError:
        raise UnknownKitError(
            f"kit: no layer map for {kit!r}; known kits are {', '.join(sorted(KITS))}"
        ) from None


def layer(name, kit="sky130"):
    """Return the (layer, datatype) pair of one named layer."""
    layers = layer_map(kit)
    if name not in layers:
        raise KeyError(f"layer: {name!r} is not in the {kit} layer map")
    return layers[name]
