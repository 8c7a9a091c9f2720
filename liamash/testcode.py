CODE_BITS = 16


def read_code(tdo, tvalid):
    """The first frame under tvalid, MSB first, as a signed integer; it must be exactly 16 bits."""
    if len(tdo) != len(tvalid):
        raise ValueError("tdo and tvalid of unequal length")
    start = next((k for k, valid in enumerate(tvalid) if valid), None)
    if start is None:
        raise ValueError("tvalid never asserted")
    stop = start
    while stop < len(tvalid) and tvalid[stop]:
        stop += 1
    if stop == len(tvalid):
        raise ValueError("record ends while tvalid is asserted")
    if stop - start != CODE_BITS:
        raise ValueError(f"frame of {stop - start} bits, expected {CODE_BITS}")

    code = 0
    for bit in tdo[start:stop]:
        code = (code << 1) | int(bit)
    if code >= 1 << (CODE_BITS - 1):
        code -= 1 << CODE_BITS
    return code
