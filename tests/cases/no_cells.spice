* An empty cell netlist: every cell of the loop is replaced by its stand-in.
