# Other module
WIDTH = 1.0
