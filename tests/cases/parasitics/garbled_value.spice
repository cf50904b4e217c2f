* a capacitor whose value is no number
.subckt cell N A
C0 N__label0xt1 A 2f
C1 N A two
.ends cell
