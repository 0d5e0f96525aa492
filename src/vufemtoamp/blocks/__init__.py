"""The tile's blocks, one package each; `registry` discovers them (each package's ENTRY)."""
