* darea with its transit time, and no dperim
.MODEL darea D (tnom=27 is=2.315E-019 n=1.009 rs=2.193E+005 cj0=9.371E-016 m=0.3036 vj=0.696 bv=11.64 tt=7.009E-007)
.MODEL dcorner D (tnom=27 is=6.502E-021 n=1 rs=4.857E+005 cj=0 m=0.5 vj=0.7)
