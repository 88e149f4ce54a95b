* dperim without a transit time; trs and ttt are other parameters
.MODEL darea D (tnom=27 is=2.315E-019 n=1.009 rs=2.193E+005 cj0=9.371E-016 bv=11.64 tt=7.009E-007)
.MODEL dperim D (tnom=27 is=3.851E-021 n=1.022 rs=1.688E+006 trs=0 ttt=1E-009 cj=1.821E-017 m=0.01923 vj=0.598)
