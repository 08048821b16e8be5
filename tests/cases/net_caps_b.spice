* the same nets with 2 fF more from A to VSS
.subckt cell A B VSS
R0 A__n1 A 10
C0 A__n1 B 1e-15
C1 A B__n2 2.5e-15
C2 A__n1 VSS 6e-15
C3 A A__n1 9e-15
C4 B VSS 5e-16
.ends
