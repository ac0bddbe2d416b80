# Garbled case
