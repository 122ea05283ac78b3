def build(cell):
    cell.rows(n=["VSS", "XMN", "Y"], p=["VDD", "XMP", "Y"])

    # a trunk this short is stretched to M1.d, towards the Y trunk
    cell.trunk("A", 7)
    cell.trunk("Y", 7)
    cell.pin("Y", 3, 7)
