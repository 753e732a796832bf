import re
from pathlib import Path

from benches import gvco_tune_codes as codes

DECK = Path(__file__).resolve().parent.parent / "benches" / "gvco_tune.sp"


def deck_lines():
    """The deck's lines with continuations joined."""
    joined = []
    for line in DECK.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def test_deck_holds_the_generated_trim_sources():
    spans = codes.schedule()
    lines = deck_lines()
    for bit in range(codes.BITS):
        assert codes.bit_source(bit, spans) in lines


def test_deck_windows_are_the_last_part_of_each_dwell():
    spans = codes.schedule()
    found = [line for line in deck_lines() if line.strip().startswith("foreach window")]
    assert len(found) == 1
    windows = [float(value) for value in found[0].split()[2:]]
    assert len(windows) == len(spans)
    for window, (start, stop, _) in zip(windows, spans):
        assert abs(window + 1.5e-9 - stop) < 1e-12
        assert window - start > 5.5e-9 - 1e-12


def test_deck_stops_at_the_last_dwell():
    stop = codes.schedule()[-1][1]
    runs = [line for line in deck_lines() if re.match(r"\s*tran 2\.5p", line)]
    assert runs == [f"tran 2.5p {stop * 1e9:g}n 0 2.5p"]


def test_codes_pair_the_ends_and_the_carries_into_bits_3_to_5():
    pairs = list(zip(codes.CODES[0::2], codes.CODES[1::2]))
    assert (0, 1) in pairs and (62, 63) in pairs
    carries = [(code - 1, code) for code in range(8, 64, 8)]
    assert all(carry in pairs for carry in carries)
    assert 32 in codes.CODES


def test_bit_source_follows_the_code_with_a_short_edge():
    spans = [(3e-9, 7e-9, 5), (7e-9, 11e-9, 6)]
    assert codes.bit_source(0, spans) == "vmt0 mtrim0 0 pwl(0 0 3n 0 3.02n {vcc} 7n {vcc} 7.02n 0)"
    assert codes.bit_source(5, spans) == "vmt5 mtrim5 0 pwl(0 {vcc} 3n {vcc} 3.02n 0 7n 0 7.02n 0)"
