# limits only, never a cell list: the check must not read this file
[library
