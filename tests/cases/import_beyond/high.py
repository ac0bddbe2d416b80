# Import past the top
from ... import nothing
