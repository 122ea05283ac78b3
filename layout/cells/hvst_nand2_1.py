def build(cell):
    cell.rows(
        n=["Y", "XMN1", "s1", "XMN2", "VSS"],
        p=["Y", "XMP1", "VDD", "XMP2", "Y"],
    )

    # Y takes the top channel track, so the n strap of its left column rises
    # past the gate trunks and the right p column stops above them
    a_track, b_track, y_track = cell.channel(1), cell.channel(2), cell.channel(-1)
    cell.trunk("A", a_track)
    cell.trunk("B", b_track)
    cell.trunk("Y", y_track)
    cell.pin("A", 2, a_track)
    cell.pin("B", 3, b_track)
    cell.pin("Y", 4, y_track)
