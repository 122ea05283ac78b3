KIND = "tap"
SITES = 2


def build(cell):
    pass
