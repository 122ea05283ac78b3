TRACKS = {"I1": 7, "I2": 9, "I3": 7, "I4": 9, "I5": 7, "I6": 9, "I7": 7, "I8": 9, "I9": 9, "Y": 7}
PINS = {"I9": 2, "I1": 4, "I2": 6, "I3": 8, "I4": 9, "I5": 11, "I6": 13, "I7": 15, "I8": 16, "Y": 22}

# Metal2 risers beside the x columns, which interleave with n and p
RISERS = {2: 3, 6: 7, 10: 10, 14: 14, 18: 17}


def build(cell):
    n = ["VSS", "XMNW", "x"]
    p = ["VDD", "XMPW", "x"]
    for k in range(1, 9):
        n += [f"XMN{k}", "n" if k % 2 else "x"]
        p += [f"XMP{k}", "p" if k % 2 else "x"]
    n += ["|", "n", "XMNF", "VSS", "XMNO", "Y"]
    p += ["|", "p", "XMPF", "VDD", "XMPO", "Y"]
    cell.rows(n=n, p=p)

    cell.trunk("n", 6)
    cell.trunk("p", 10)
    for column, track in RISERS.items():
        cell.trunk("x", 5, columns=[(column, "n"), ("m2", track)])
        cell.trunk("x", 11, columns=[(column, "p"), ("m2", track)])
        cell.riser("x", track, [5, 8, 11])
    cell.trunk("x", 8, columns=[23] + [("m2", track) for track in RISERS.values()])

    for net, track in TRACKS.items():
        cell.trunk(net, track)
        cell.pin(net, PINS[net], track)
