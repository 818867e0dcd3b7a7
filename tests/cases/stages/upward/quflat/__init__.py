"""Stand-in package with one upward import."""
