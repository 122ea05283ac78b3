def build(cell):
    cell.rows(
        n=["VSS", "XMN3", "s2", "XMN2", "s1", "XMN1", "x", "XMNK1", "n", "XMNK2", "x", "XMNK3", "n",
           "XMNF", "VSS", "XMNO", "Y"],
        p=["VDD", "XMP3", "s4", "XMP2", "s3", "XMP1", "x", "XMPK1", "p", "XMPK2", "x", "XMPK3", "p",
           "XMPF", "VDD", "XMPO", "Y"],
    )

    # x and the keeper nodes n and p interleave, so each x column rises on Metal2
    cell.trunk("n", 6)
    cell.trunk("p", 10)
    for column, track in ((6, 6), (10, 9)):
        cell.trunk("x", 5, columns=[(column, "n"), ("m2", track)])
        cell.trunk("x", 11, columns=[(column, "p"), ("m2", track)])
        cell.riser("x", track, [5, 8, 11])
    cell.trunk("x", 8, columns=[15, ("m2", 6), ("m2", 9)])

    cell.trunk("I1", 6)
    cell.trunk("I2", 7)
    cell.trunk("I3", 9)
    cell.trunk("Y", 7)
    cell.pin("I1", 5, 6)
    cell.pin("I2", 4, 7)
    cell.pin("I3", 2, 9)
    cell.pin("Y", 14, 7)
