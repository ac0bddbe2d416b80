# Second module of the circle
LENGTH = 1.0


def area():
    from .third import height
    return LENGTH * height()
