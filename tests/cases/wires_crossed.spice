R0 m7.t0 m7.n0 10
R1 m7.n0 s7.t1 20
