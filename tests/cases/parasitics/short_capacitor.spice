* a capacitor without its value
.subckt cell N A
C0 N__label0xt1 A 2f
C1 N A
.ends cell
