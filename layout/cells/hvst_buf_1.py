def build(cell):
    cell.rows(
        n=["a_n", "XMN1", "VSS", "XMN2", "X"],
        p=["a_n", "XMP1", "VDD", "XMP2", "X"],
    )
    a_track, inner_track, x_track = cell.channel(0), cell.channel(2), cell.channel(4)
    cell.trunk("A", a_track)
    cell.trunk("a_n", inner_track)
    cell.trunk("X", x_track)
    cell.pin("A", 2, a_track)
    cell.pin("X", 4, x_track)
