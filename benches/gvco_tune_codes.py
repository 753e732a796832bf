"""Trim bit sources of benches/gvco_tune.sp, which holds this script's output between its source lines."""

# code 32 from the operating point, then each code below for one dwell; the first dwell is longer because
# the jump from 32 to 0 is the largest. at slow the steering node settles with a time constant of about 1 ns,
# and a carry kicks it by several codes' worth, so a code is read 5.5 ns after it is set
START = 3e-9
FIRST_DWELL = 8.5e-9
DWELL = 7e-9
EDGE = 20e-12
CODES = [0, 1, 7, 8, 15, 16, 23, 24, 31, 32, 39, 40, 47, 48, 55, 56, 62, 63]
BITS = 6


def schedule():
    """(start, stop, code) of every dwell after the start."""
    spans, time = [], START
    for index, code in enumerate(CODES):
        length = FIRST_DWELL if index == 0 else DWELL
        spans.append((time, time + length, code))
        time += length
    return spans


def bit_source(bit, spans):
    level = lambda code: "{vcc}" if (code >> bit) & 1 else "0"
    points, previous = [("0", level(32))], 32
    for start, _, code in spans:
        points += [(f"{start * 1e9:g}n", level(previous)), (f"{(start + EDGE) * 1e9:g}n", level(code))]
        previous = code
    text = " ".join(f"{time} {value}" for time, value in points)
    return f"vmt{bit} mtrim{bit} 0 pwl({text})"


if __name__ == "__main__":
    spans = schedule()
    for bit in range(BITS):
        print(bit_source(bit, spans))
    print(f"* stop {spans[-1][1] * 1e9:g}n")
