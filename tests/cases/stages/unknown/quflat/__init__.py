"""Stand-in package that imports a module it does not have."""
