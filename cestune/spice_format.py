"""Device sizes as the SPICE decks of the project write them."""


def micron(value):
    return f"{round(value, 4):g}u"
