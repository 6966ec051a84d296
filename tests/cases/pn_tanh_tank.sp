* ideal LC tank with a tanh negative conductance, for the phase-noise estimate's tests
L_p P 0 {l/2}
L_n N 0 {l/2}
C_tank P N {c}
R_tank P N {r}
B_negative P N I = {-g * vs} * tanh(V(P, N) / {vs})
