"""Stand-in package with one import cycle inside the block stage."""
