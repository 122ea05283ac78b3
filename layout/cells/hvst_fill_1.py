KIND = "fill"
SITES = 1


def build(cell):
    pass
