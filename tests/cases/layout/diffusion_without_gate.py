def build(cell):
    cell.rows(n=["VSS", "XMN", "Y", "|", "VSS"], p=["VDD", "XMP", "Y", "|", "VDD"])
    cell.trunk("A", 7)
    cell.trunk("Y", 9)
    cell.pin("A", 1, 7)
    cell.pin("Y", 2, 9)
