PINS = {"I9": 1, "I1": 4, "I2": 6, "I3": 8, "I4": 10, "I5": 11, "I6": 13, "I7": 15, "I8": 17, "Y": 20}

# Metal2 risers beside the x columns, so the channel tracks run past them
RISERS = {2: 2, 6: 5, 10: 9, 14: 12, 18: 16}


def build(cell):
    n = ["VSS", "XMNW", "x", "|", "n"]
    p = ["VDD", "XMPW", "x", "|", "p"]
    for k in range(1, 9):
        n += [f"XMN{k}", "x" if k % 2 else "n"]
        p += [f"XMP{k}", "x" if k % 2 else "p"]
    n += ["XMNF", "VSS", "XMNO", "Y"]
    p += ["XMPF", "VDD", "XMPO", "Y"]
    cell.rows(n=n, p=p)

    # odd inputs on the second channel track, even inputs, I9 and Y on the fourth
    odd, x_track, even = cell.channel(1), cell.channel(2), cell.channel(3)
    cell.trunk("n", cell.channel(0))
    cell.trunk("p", cell.channel(4))
    for column, track in RISERS.items():
        cell.trunk("x", cell.inner("n"), columns=[(column, "n"), ("m2", track)])
        cell.trunk("x", cell.inner("p"), columns=[(column, "p"), ("m2", track)])
        cell.riser("x", track, [cell.inner("n"), x_track, cell.inner("p")])
    cell.trunk("x", x_track, columns=[23] + [("m2", track) for track in RISERS.values()])

    tracks = {"I9": even, "Y": even}
    for k in range(1, 9):
        tracks[f"I{k}"] = odd if k % 2 else even
    for net, track in tracks.items():
        cell.trunk(net, track)
        cell.pin(net, PINS[net], track)
