"""Production trim of the output voltage."""
