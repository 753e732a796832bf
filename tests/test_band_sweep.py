import pytest

from benches.band_sweep import RING_NODES, cover_margin, deck, nearest_code, overlaps


def test_margin_is_the_room_to_the_nearer_end():
    # 8 GHz sits 2 % above the bottom and 10 % below the top
    band, room = cover_margin([(7.84e9, 8.8e9)])
    assert band == 0
    assert room == pytest.approx(0.02)


def test_margin_picks_the_band_with_more_room_in_either_order():
    tight, roomy = (7.9e9, 9.0e9), (7.0e9, 8.4e9)
    assert cover_margin([tight, roomy]) == (1, pytest.approx(0.05))
    assert cover_margin([roomy, tight]) == (0, pytest.approx(0.05))


def test_no_band_holding_the_target_gives_none():
    assert cover_margin([(5e9, 7.5e9), (8.2e9, 9e9)]) is None
    assert nearest_code([(5e9, 7.5e9), (8.2e9, 9e9)]) is None


def test_swapped_or_missing_band_ends_fail():
    with pytest.raises(ValueError):
        cover_margin([(8.8e9, 7.84e9)])
    with pytest.raises(ValueError):
        cover_margin([(0.0, 8.8e9)])
    with pytest.raises(ValueError):
        cover_margin([(7.8e9, float("nan"))])
    with pytest.raises(ValueError):
        cover_margin([])


def test_nearest_code_interpolates_from_the_low_end_at_dac_63():
    # 8 GHz a quarter of the way up from the low end, which is dac 63
    band, dac = nearest_code([(7.5e9, 9.5e9)])
    assert (band, dac) == (0, 47)


def test_overlap_is_a_share_of_the_lower_band():
    assert overlaps([(6e9, 7e9), (6.5e9, 8e9)]) == [pytest.approx(0.5)]
    assert overlaps([(6e9, 7e9), (7.2e9, 8e9)]) == [pytest.approx(-0.2)]


def test_wire_load_goes_on_every_ring_node_and_only_when_asked():
    corner = {"name": "typical", "process": "tt", "temp": 25, "vdd": 1.2, "params": {"vcc": 2.5}}
    plain = deck(corner, "x", 0, 0, ".nodeset v(vload)=1")
    loaded = deck(corner, "x", 0, 0, ".nodeset v(vload)=1", wire=4e-15)
    added = [line for line in loaded if line.startswith("cx_")]
    assert not [line for line in plain if line.startswith("cx_")]
    assert len(added) == len(RING_NODES) == 20
    assert "cx_c3p xosc.c3p 0 4e-15" in added
    assert "cx_clkp clkp 0 4e-15" in added
