def build(cell):
    cell.rows(
        n=["VSS", "XMN3", "s2", "XMN2", "s1", "XMN1", "x", "XMNW", "VSS", "XMNO", "Y"],
        p=["VDD", "XMP3", "s4", "XMP2", "s3", "XMP1", "x", "XMPW", "VDD", "XMPO", "Y"],
    )
    cell.trunk("I3", 7)
    cell.trunk("I2", 9)
    cell.trunk("I1", 7)
    cell.trunk("x", 8)
    cell.trunk("Y", 10)
    cell.pin("I3", 2, 7)
    cell.pin("I2", 3, 9)
    cell.pin("I1", 4, 7)
    cell.pin("Y", 10, 10)
