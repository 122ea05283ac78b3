def build(cell):
    cell.rows(n=["VSS", "XMN", "A"], p=["VDD", "XMP", "Y"])
    cell.trunk("A", 7)
    cell.trunk("Y", 9)
    cell.pin("A", 1, 7)
    cell.pin("Y", 2, 9)
