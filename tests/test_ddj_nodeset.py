import pytest

from benches import ddj_nodeset

PRINTED = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
isteer = 8.330000e-01
vload = 1.021000e+00
xdac.d0b = 2.500000e+00
xdac.mt5b = 0.000000e+00
xdac.pd = 1.375000e+00
xdac.sa0 = 1.142000e+00
vcc = 2.500000e+00
"""


def sets():
    loads = {"typical": 1.0, "slow": 0.35, "fast": 1.3, "cold": 0.8}
    return {corner: {"vload": load, "xdac.pd": 1.3} for corner, load in loads.items()}


def test_operating_point_keeps_idac_nets_and_leaves_out_the_bit_inverters():
    values = ddj_nodeset.operating_point(PRINTED)
    assert values == {"isteer": 0.833, "vload": 1.021, "xdac.pd": 1.375, "xdac.sa0": 1.142}


def test_operating_point_without_idac_fails():
    with pytest.raises(ValueError):
        ddj_nodeset.operating_point("vcc = 2.5\nisteer = 0.8\n")


def test_garbled_voltage_fails():
    with pytest.raises(ValueError):
        ddj_nodeset.operating_point(PRINTED.replace("1.375000e+00", "nan?"))


def test_block_picks_each_corner_and_ends_with_typical():
    lines = ddj_nodeset.block(sets())
    text = "\n".join(lines)
    assert lines[0] == ddj_nodeset.BEGIN and lines[-1] == ddj_nodeset.END
    assert lines[1] == ".if (hot == 1)" and lines.count(".else") == 1 and lines[-2] == ".endif"
    slow = lines.index("* slow")
    typical = lines.index("* typical")
    assert "v(vload)=0.350" in lines[slow + 1]
    assert "v(vload)=1.000" in lines[typical + 1]
    assert "v(vload)=1.300" in lines[lines.index("* fast") + 1]
    assert "v(vload)=0.800" in lines[lines.index("* cold") + 1]
    assert text.index(".elseif (vcc > 2.55)") < text.index(".elseif (vcc < 2.45)") < text.index(".else\n")


def test_block_without_a_corner_fails():
    partial = sets()
    del partial["cold"]
    with pytest.raises(ValueError, match="cold"):
        ddj_nodeset.block(partial)


def test_long_node_set_continues_on_plus_lines():
    values = {f"xdac.n{index}": 0.5 for index in range(12)}
    lines = ddj_nodeset.nodeset_lines(values)
    assert lines[0].startswith(".nodeset ") and all(line.startswith("+ ") for line in lines[1:])
    assert sum(line.count("v(") for line in lines) == 12


def test_replace_block_keeps_the_rest_of_the_deck():
    deck = f"title\nr1 a 0 1k\n{ddj_nodeset.BEGIN}\n.nodeset v(a)=1\n{ddj_nodeset.END}\n.end\n"
    text = ddj_nodeset.replace_block(deck, [ddj_nodeset.BEGIN, ".nodeset v(a)=2", ddj_nodeset.END])
    assert text == f"title\nr1 a 0 1k\n{ddj_nodeset.BEGIN}\n.nodeset v(a)=2\n{ddj_nodeset.END}\n.end\n"


def test_deck_without_the_markers_fails():
    with pytest.raises(ValueError):
        ddj_nodeset.replace_block("title\n.end\n", ["x"])


def test_record_with_a_bad_line_fails(tmp_path):
    record = tmp_path / "nodeset.txt"
    record.write_text("vload 1.02\nxdac.pd\n")
    with pytest.raises(ValueError):
        ddj_nodeset.read_record(record)


def test_write_without_a_corner_fails(tmp_path):
    with pytest.raises(SystemExit):
        ddj_nodeset.write(tmp_path)


def test_deck_holds_every_corner():
    text = ddj_nodeset.DECK.read_text()
    start, stop = text.index(ddj_nodeset.BEGIN), text.index(ddj_nodeset.END)
    for corner in ddj_nodeset.CONDITIONS:
        assert f"* {corner}\n.nodeset" in text[start:stop]
