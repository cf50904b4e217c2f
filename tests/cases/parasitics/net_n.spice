* net N in three pieces, made up for the reader of extracted netlists
.subckt cell N A B NB VSS
Rw0 N N__label0xt1 1.5
Rw1 N__label0xt1 N__label0xn0 0.8
C0 N__label0xt1 A 2f
C1 A__label1xt0 N 0.5e-15
C2 N__label0xt1 B 3E-15
C3 B__label2xt4 N__label0xn0
+ 1.5fF
C4 N VSS 0.25f
C5 N N__label0xt1 9f
C6 A B 7f
C7 NB N__label0xn0 0.125f
X0 N__label0xt1 A__label1xt0 cap_cmim w=1u l=1u
.ends cell
