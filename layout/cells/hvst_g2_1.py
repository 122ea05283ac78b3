def build(cell):
    cell.rows(
        n=["n", "XMNK2", "x", "|", "VSS", "XMN2", "s1", "XMN1", "x", "XMNK1", "n", "XMNF", "VSS", "XMNO", "Y"],
        p=["p", "XMPK2", "x", "|", "VDD", "XMP2", "s2", "XMP1", "x", "XMPK1", "p", "XMPF", "VDD", "XMPO", "Y"],
    )

    # x joins its n and p diffusions through a Metal2 riser
    cell.trunk("x", 5, columns=[(2, "n"), (8, "n"), ("m2", 6)])
    cell.trunk("x", 10, columns=[(2, "p"), (8, "p"), ("m2", 6)])
    cell.trunk("x", 8, columns=[13, ("m2", 6)])
    cell.riser("x", 6, [5, 8, 10])

    cell.trunk("n", 6)
    cell.trunk("p", 9)
    cell.trunk("I2", 7)
    cell.trunk("I1", 7)
    cell.trunk("Y", 7)
    cell.pin("I2", 3, 7)
    cell.pin("I1", 9, 7)
    cell.pin("Y", 12, 7)
