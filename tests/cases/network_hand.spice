* hand network: a tree, a parallel pair, an island, capacitors and two devices
.subckt hand p q g vss
R1 p p__n1 100
R2 p__n1 p__t1 30
R3 p__n1 p__t2 70
R4 p p__t3 200
R5 p p__t3 300
R6 p__t3 p__t4 1.5k
R7 q q__x 10
C1 p__t1 p 1p
C2 p__t2 q__x 2f
C3 q__x p__t1 0.5f
X1 p__t1 g q__x vss sg13_lv_nmos w=1u
+ l=0.13u
X2 q g p__t2 vss sg13_lv_nmos w=1u l=0.13u
.ends hand
