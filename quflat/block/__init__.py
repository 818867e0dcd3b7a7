"""Blocks: the library block, the GF(2^4) multiplier and its dual-rail rewrite."""
