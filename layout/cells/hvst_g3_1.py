PINS = {"I3": 2, "I2": 3, "I1": 4, "Y": 13}
RISERS = {6: 6, 10: 9}


def build(cell):
    cell.rows(
        n=["VSS", "XMN3", "s2", "XMN2", "s1", "XMN1", "x", "XMNK1", "n", "XMNK2", "x", "XMNK3", "n",
           "XMNF", "VSS", "XMNO", "Y"],
        p=["VDD", "XMP3", "s4", "XMP2", "s3", "XMP1", "x", "XMPK1", "p", "XMPK2", "x", "XMPK3", "p",
           "XMPF", "VDD", "XMPO", "Y"],
    )

    # n and p join over the narrow keeper columns inside their zones; the x
    # column between them reaches a riser on a track below n and above p
    n_track, p_track = cell.inner("n"), cell.inner("p") - 1
    n_stub, p_stub = n_track - 1, p_track + 2
    cell.trunk("n", n_track)
    cell.trunk("p", p_track)
    inner = RISERS[10]
    cell.trunk("x", n_stub, columns=[(10, "n"), ("m2", inner)])
    cell.trunk("x", p_stub, columns=[(10, "p"), ("m2", inner)])

    if len(cell.template.channel) >= 5:
        # the outer x column meets the riser on the first and last channel tracks
        first, last = cell.channel(0), cell.channel(4)
        inputs = [cell.channel(1), cell.channel(2), cell.channel(3)]
        output = inputs[2]
        cell.trunk("x", first, columns=[(6, "n"), ("m2", inner)])
        cell.trunk("x", last, columns=[(6, "p"), ("m2", inner)])
        cell.trunk("x", output, columns=[15, ("m2", inner)])
        cell.riser("x", inner, [n_stub, first, output, last, p_stub])
    else:
        # a narrower channel leaves the outer x column a riser of its own
        inputs = [cell.channel(1), cell.channel(2), cell.channel(3)]
        output = cell.channel(0)
        outer = RISERS[6]
        cell.trunk("x", n_stub, columns=[(6, "n"), ("m2", outer)])
        cell.trunk("x", p_stub, columns=[(6, "p"), ("m2", outer)])
        cell.trunk("x", output, columns=[15, ("m2", outer), ("m2", inner)])
        cell.riser("x", outer, [n_stub, output, p_stub])
        cell.riser("x", inner, [n_stub, output, p_stub])

    tracks = {"I3": inputs[0], "I2": inputs[1], "I1": inputs[2], "Y": inputs[1]}
    for net, track in tracks.items():
        cell.trunk(net, track)
        cell.pin(net, PINS[net], track)
