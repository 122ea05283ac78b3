def build(cell):
    cell.rows(
        n=["VSS", "XMN2", "s1", "XMN1", "x", "XMNW", "VSS", "XMNO", "Y"],
        p=["VDD", "XMP2", "s2", "XMP1", "x", "XMPW", "VDD", "XMPO", "Y"],
    )
    cell.trunk("I2", 7)
    cell.trunk("I1", 9)
    cell.trunk("x", 8)
    cell.trunk("Y", 10)
    cell.pin("I2", 2, 7)
    cell.pin("I1", 3, 9)
    cell.pin("Y", 8, 10)
