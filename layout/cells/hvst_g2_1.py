RISER = 7


def build(cell):
    cell.rows(
        n=["VSS", "XMN2", "s1", "XMN1", "x", "XMNK1", "n", "XMNK2", "x", "|", "n", "XMNF", "VSS", "XMNO", "Y"],
        p=["VDD", "XMP2", "s2", "XMP1", "x", "XMPK1", "p", "XMPK2", "x", "|", "p", "XMPF", "VDD", "XMPO", "Y"],
    )

    # n and p join over the narrow keeper columns inside their zones, so the
    # x column between them reaches the riser on a track below n and above p
    n_track, p_track = cell.inner("n"), cell.inner("p") - 1
    n_stub, p_stub = n_track - 1, p_track + 2
    first, second, third, last = cell.channel(0), cell.channel(1), cell.channel(2), cell.channel(3)
    cell.trunk("n", n_track)
    cell.trunk("p", p_track)
    cell.trunk("x", first, columns=[(4, "n"), ("m2", RISER)])
    cell.trunk("x", last, columns=[(4, "p"), ("m2", RISER)])
    cell.trunk("x", n_stub, columns=[(8, "n"), ("m2", RISER)])
    cell.trunk("x", p_stub, columns=[(8, "p"), ("m2", RISER)])
    cell.trunk("x", second, columns=[13, ("m2", RISER)])
    cell.riser("x", RISER, [n_stub, first, second, last, p_stub])

    cell.trunk("I1", second)
    cell.trunk("I2", third)
    cell.trunk("Y", third)
    cell.pin("I2", 2, third)
    cell.pin("I1", 4, second)
    cell.pin("Y", 11, third)
