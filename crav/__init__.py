"""CRAV design scripts: tank modes, measurements and the make front end."""
