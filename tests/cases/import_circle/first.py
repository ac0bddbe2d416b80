# First module of the circle
from .second import LENGTH

WIDTH = 2 * LENGTH
