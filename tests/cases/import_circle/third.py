# Third module of the circle
from . import first


def height():
    return first.WIDTH
