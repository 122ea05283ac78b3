def build(cell):
    cell.rows(n=["VSS", "XMN", "Y"], p=["VDD", "XMP", "Y"])
    cell.trunk("A", 7)
    cell.trunk("Y", 9)
    cell.pin("A", 1, 7)
    cell.pin("Y", 2, 9)
    cell.riser("Y", 1, [8, 9])
