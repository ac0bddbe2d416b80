# Module cut short
from .other import (WIDTH,
