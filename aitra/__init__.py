"""Aitra clock generator: bench drivers, measurements and the loop model."""
