"""Studies: the paths and cell studies, the spread figures and the datasheets."""
