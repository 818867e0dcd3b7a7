"""Stand-in package with a module outside every stage."""
