* darea over continuation lines with tt first, declared twice; dperim in lower case with TT spaced
.MODEL darea D (tt=7.009E-007 tnom=27 is=2.315E-019
+ n=1.009 rs=2.193E+005
+ cj0=9.371E-016 bv=11.64)
.model dperim D (tnom=27 is=3.851E-021 TT = 7.009E-007 cj=1.821E-017 vj=0.598)
.MODEL darea D (tnom=27 is=1E-010 tt=1E-012)
