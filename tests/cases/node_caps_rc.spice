* A hand-written R+C netlist in the form the sign-off hands on (Magic's extresist pieces: DA, DA.n1, DA.t0),
* for tests/test_node_caps.py, with Magic's records of the same capacitances in node_caps_rc.ext.txt
* (a hand-written .ext file; the .txt keeps it apart from extraction output, which is never committed).
* Ports A, B, T; the substrate node VSUBS; one net inside the cell, M.
* The sums by hand (fF), each C with one end on the port's net and the other off it:
*   A: C0 0.25 + C1 0.4 + C5 0.05                     = 0.70  (C2 lies on A at both ends)
*   B: C0 0.25 + C3 1.1 + C4 0.3 + C8 0.02            = 1.67
*   T: C3 1.1 + C7 2.0 + C9 0.125                     = 3.225 (C10 lies on T at both ends)
.subckt cell A B T
X0 T.t0 A.t0 B.t0 T.t1 sky130_fd_pr__nfet_01v8 ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1 l=0.15
X1 T.t2 B.t1 M.t0 T.t1 sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.265 ps=2.53 w=1 l=0.15
X2 M.t1 B.t0 A.t1 T.t1 sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.265 ps=2.53 w=1 l=0.15
C0 A B 0.25f
C1 A.n1 VSUBS 0.4f $ **FLOATING
C2 A.n1 A.t0 5f
C3 B.t1 T 1.1f
C4 B VSUBS 300a
C5 A.t1 M 0.05f
C6 M VSUBS 0.7f $ **FLOATING
C7 T.n2 VSUBS 2f
C8 M.n1 B.t0 2e-17
C9 T.t1
+ VSUBS 0.125f
C10 T.t0 T.n2 9f
R0 A A.n1 12.5
R1 A.n1 A.t0 40
R2 A.n1 A.t1 40
R3 B B.t1 30
R4 B B.t0 30
R5 T T.n2 20
R6 T.n2 T.t0 15
R7 T.n2 T.t1 15
R8 T.n2 T.t2 15
R9 M M.n1 100
R10 M.n1 M.t0 50
R11 M.n1 M.t1 50
.ends
