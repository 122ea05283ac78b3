def build(cell):
    cell.rows(
        n=["VSS", "XMN3", "s2", "XMN2", "s1", "XMN1", "x", "XMNW", "VSS", "XMNO", "Y"],
        p=["VDD", "XMP3", "s4", "XMP2", "s3", "XMP1", "x", "XMPW", "VDD", "XMPO", "Y"],
    )
    low, middle, high = cell.channel(0), cell.channel(1), cell.channel(2)
    cell.trunk("I3", low)
    cell.trunk("I2", high)
    cell.trunk("I1", low)
    cell.trunk("x", middle)
    cell.trunk("Y", high)
    cell.pin("I3", 2, low)
    cell.pin("I2", 3, high)
    cell.pin("I1", 4, low)
    cell.pin("Y", 10, high)
