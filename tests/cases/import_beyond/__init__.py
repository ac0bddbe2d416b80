# Shallow case
