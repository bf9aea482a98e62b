"""Rule arithmetic tests."""

import pytest

from gunlay import LayoutError, rules
from gunlay.contacts import SPACE, fit


@pytest.mark.parametrize("value, snapped", [(180, 180), (180.4, 185), (181, 185), (184.999, 185), (185, 185), (0, 0)])
def test_snap_rounds_up_to_the_grid(value, snapped):
    assert rules.snap(value) == snapped


def test_one_contact_is_centred():
    print("one contact in 420 nm", flush=True)
    assert fit(0, 420, 170, SPACE, 60) == [125]


def test_contacts_fill_a_span():
    print("contacts in 2000 nm", flush=True)
    edges = fit(0, 2000, 170, SPACE, 60)
    assert len(edges) == 5
    assert edges[0] >= 60 and edges[-1] + 170 <= 1940
    assert all(b - a == 170 + SPACE for a, b in zip(edges, edges[1:]))
    assert all(edge % rules.GRID == 0 for edge in edges)


def test_contact_count_just_past_one():
    assert len(fit(0, 290 + 360 - 5, 170, SPACE, 60)) == 1
    assert len(fit(0, 290 + 360, 170, SPACE, 60)) == 2


def test_span_too_short_for_a_contact():
    with pytest.raises(LayoutError, match="contacts"):
        fit(0, 285, 170, SPACE, 60)


def test_ring_width_is_bound_by_the_met1_strap():
    from gunlay.guard_ring import WIDTH
    print(f"ring width {WIDTH} nm", flush=True)
    assert WIDTH == rules.MCON_1_SIZE + 2 * rules.MET1_4_MCON_ENCLOSURE
    assert WIDTH > rules.LICON_1_SIZE and WIDTH > rules.LI_1_WIDTH


@pytest.mark.parametrize("width", [230, 260, 290])
def test_corner_contacts_keep_mcon_spacing(width):
    from gunlay.guard_ring import corner_clearance
    offset = corner_clearance(width) + (width - rules.LICON_1_SIZE) // 2
    print(f"ring of {width} nm: corner contacts {offset} nm apart each way", flush=True)
    assert offset * 2 ** 0.5 >= rules.MCON_2_SPACE
    assert (offset - rules.GRID) * 2 ** 0.5 < rules.MCON_2_SPACE or corner_clearance(width) == 0
