import pytest

from benches import cmos_demux_deck as generator


def test_committed_deck_is_what_the_generator_writes():
    assert generator.DECK.read_text() == generator.deck()


def test_check_fails_on_a_deck_edited_by_hand(tmp_path, monkeypatch):
    edited = tmp_path / "cmos_demux.sp"
    edited.write_text(generator.deck().replace("cw_clk clk 0 40f", "cw_clk clk 0 20f"))
    monkeypatch.setattr(generator, "DECK", edited)
    monkeypatch.setattr(generator, "ROOT", tmp_path)
    with pytest.raises(SystemExit, match="differs"):
        generator.main(["--check"])


def test_unknown_argument_fails():
    with pytest.raises(SystemExit, match="usage"):
        generator.main(["--write"])


def test_offsets_sweep_a_quarter_period_either_way():
    assert min(generator.OFFSETS) == -generator.BIT_PERIOD / 4
    assert max(generator.OFFSETS) == generator.BIT_PERIOD / 4


def points(lines):
    fields = " ".join(line[2:] for line in lines[1:-1]).split()
    return [(float(time.rstrip("p")), int(level)) for time, level in zip(fields[::2], fields[1::2])]


def test_lane_edges_sit_at_their_offset_from_the_rising_clock_crossing():
    # the clock's rising edge crosses at 1515 ps and every 500 ps after
    for lane, offset in enumerate(generator.OFFSETS):
        corners = points(generator.bit_source(lane, offset))
        assert corners[0] == (0.0, 0)
        for (start, before), (end, after) in zip(corners[1::2], corners[2::2]):
            assert end - start == 30.0 and before != after
            assert ((start + end) / 2 - 1515.0 - offset) % 500.0 == 0.0
            assert end <= 45000.0


def test_every_lane_sends_its_bits_one_per_500_ps():
    for lane, offset in enumerate(generator.OFFSETS):
        corners = points(generator.bit_source(lane, offset))
        times = [time for time, _ in corners]
        centres = [1515.0 + offset + 500.0 * index + 250.0 for index in range(86)]
        sent = [corners[max(i for i, time in enumerate(times) if time <= centre)][1] for centre in centres]
        assert sent == generator.lane_bits(lane, 86)
    assert len(points(generator.bit_source(0, -125.0))) == 87


def test_lane_bits_are_prbs7_from_the_lane_seed():
    # seed 0x01 holds 0000001, so the next bits are 00000 1 1 (x^7 + x^6 + 1)
    assert generator.lane_bits(0, 7) == [0, 0, 0, 0, 0, 1, 1]
    assert generator.lane_bits(1, 7) != generator.lane_bits(0, 7)
    corners = points(generator.bit_source(0, -125.0))
    assert corners[1:3] == [(3875.0, 0), (3905.0, 1)]
    assert points(generator.bit_source(2, 0.0))[1:3] == [(1500.0, 0), (1530.0, 1)]


BUFFER = """\
.subckt buffer a y vdd vss
xmp1 m a vdd vdd sg13_lv_pmos w=1u l=0.13u ; comment
xmn1 m a vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp2 y m vdd vdd sg13_lv_pmos w=2u
+ l=0.13u
xmn2 y m vss vss sg13_lv_nmos w=1u l=0.13u
xq1 vdd a e vss npn13G2 Nx=1
.ends buffer
"""


def test_stress_lines_of_a_known_buffer(tmp_path):
    (tmp_path / "buffer.sp").write_text(BUFFER)
    blocks = {"buffer": generator.block("buffer", tmp_path)}
    assert blocks["buffer"][0] == ["a", "y", "vdd", "vss"]
    assert len(blocks["buffer"][1]) == 4
    top = ["xb1 in out vdd 0 buffer", "xmz zz out vdd vdd sg13_lv_pmos w=1u l=0.13u"]
    lines = generator.lv_stress(top, blocks, order=("buffer",))
    line = "let lv_max_v = max(lv_max_v, vecmax(abs({})))"
    assert lines == [
        "foreach x xb1",
        "  " + line.format("v($x[1].m) - v(vdd)"),
        "  " + line.format("v($x[1].m)"),
        "end",
        line.format("v(in) - v(xb1.m)"),
        line.format("v(in) - v(vdd)"),
        line.format("v(in)"),
        line.format("v(out) - v(xb1.m)"),
        line.format("v(out) - v(vdd)"),
        line.format("v(out)"),
        line.format("v(out) - v(zz)"),
        line.format("v(vdd) - v(zz)"),
    ]


def test_an_instance_with_the_wrong_port_count_fails(tmp_path):
    (tmp_path / "buffer.sp").write_text(BUFFER)
    blocks = {"buffer": generator.block("buffer", tmp_path)}
    with pytest.raises(ValueError, match="ports"):
        generator.lv_stress(["xb1 in out vdd buffer"], blocks, order=("buffer",))


def test_a_missing_or_garbled_block_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        generator.block("buffer", tmp_path)
    (tmp_path / "buffer.sp").write_text(BUFFER.replace(".subckt buffer", ".subckt other"))
    with pytest.raises(ValueError, match="exactly once"):
        generator.block("buffer", tmp_path)
    (tmp_path / "buffer.sp").write_text(BUFFER.replace("sg13_lv", "nokit_lv"))
    with pytest.raises(ValueError, match="no sg13_lv"):
        generator.block("buffer", tmp_path)
