.subckt column_line near far vss
r1 near n1 100
c1 n1 vss 2p
r2 n1 n2 100
c2 n2 vss 2p
r3 n2 n3 100
c3 n3 vss 2p
r4 n3 n4 100
c4 n4 vss 2p
r5 n4 far 100
c5 far vss 2p
.ends column_line
