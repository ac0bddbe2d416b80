# Ennet
