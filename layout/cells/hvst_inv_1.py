def build(cell):
    cell.rows(n=["VSS", "XMN", "Y"], p=["VDD", "XMP", "Y"])
    low, high = cell.channel(1), cell.channel(3)
    cell.trunk("A", low)
    cell.trunk("Y", high)
    cell.pin("A", 1, low)
    cell.pin("Y", 3, high)
