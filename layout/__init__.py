"""Layout generators (Python writing Magic Tcl) and the layout rule script."""
