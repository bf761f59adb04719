"""Phase readout measurement and decoding."""
