* lock_window netlist cut before its subcircuit line
XQia    ci_a    i_p     ti      vss  npn13G2 Nx=1
