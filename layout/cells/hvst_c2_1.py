def build(cell):
    cell.rows(
        n=["VSS", "XMN2", "s1", "XMN1", "x", "XMNW", "VSS", "XMNO", "Y"],
        p=["VDD", "XMP2", "s2", "XMP1", "x", "XMPW", "VDD", "XMPO", "Y"],
    )
    low, middle, high = cell.channel(0), cell.channel(1), cell.channel(2)
    cell.trunk("I2", low)
    cell.trunk("I1", high)
    cell.trunk("x", middle)
    cell.trunk("Y", high)
    cell.pin("I2", 2, low)
    cell.pin("I1", 3, high)
    cell.pin("Y", 8, high)
