def build(cell):
    cell.rows(
        n=["nl", "XMND", "VSS", "XMNL", "LO"],
        p=["HI", "XMPH", "VDD", "XMPD", "nh"],
    )

    # each gate net joins a column of its own row: nl rises from the left
    # nMOS column below HI, and nh falls from the right pMOS column above LO
    nl_track, lo_track, nh_track, hi_track = cell.channel(0), cell.channel(1), cell.channel(3), cell.channel(4)
    cell.trunk("nl", nl_track)
    cell.trunk("LO", lo_track)
    cell.trunk("nh", nh_track)
    cell.trunk("HI", hi_track)
    cell.pin("HI", 1, hi_track)
    cell.pin("LO", 4, lo_track)
