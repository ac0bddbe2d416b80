# Module outside the circle
from .first import WIDTH

PERIMETER = 4 * WIDTH
