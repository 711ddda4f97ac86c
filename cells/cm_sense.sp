*=====================================================================================================
* cm_sense.sp  --  resistive common-mode sense of one node pair
*=====================================================================================================
.subckt cm_sense OUTP OUTN CM VSS

*--- sense strips: twelve 50 um segments a side, in series -----------------------------------------
* 600 um of rhigh a side: 1.94 Mohm typ; 1.46 Mohm at res bcs and 1.28 Mohm at bcs, 85 C (-2300 ppm/K).
* Sense load 0.6% of Gm a side at typ. Segments keep each strip straight; their ends add 0.1%.
*     a     b     body  model  w       l      b
xsp1  OUTP  P1    VSS   rhigh  w=0.5u  l=50u  b=0 m=1
xsp2  P1    P2    VSS   rhigh  w=0.5u  l=50u  b=0 m=1
xsp3  P2    P3    VSS   rhigh  w=0.5u  l=50u  b=0 m=1
xsp4  P3    P4    VSS   rhigh  w=0.5u  l=50u  b=0 m=1
xsp5  P4    P5    VSS   rhigh  w=0.5u  l=50u  b=0 m=1
xsp6  P5    P6    VSS   rhigh  w=0.5u  l=50u  b=0 m=1
xsp7  P6    P7    VSS   rhigh  w=0.5u  l=50u  b=0 m=1
xsp8  P7    P8    VSS   rhigh  w=0.5u  l=50u  b=0 m=1
xsp9  P8    P9    VSS   rhigh  w=0.5u  l=50u  b=0 m=1
xsp10 P9    P10   VSS   rhigh  w=0.5u  l=50u  b=0 m=1
xsp11 P10   P11   VSS   rhigh  w=0.5u  l=50u  b=0 m=1
xsp12 P11   CM    VSS   rhigh  w=0.5u  l=50u  b=0 m=1
xsn1  OUTN  N1    VSS   rhigh  w=0.5u  l=50u  b=0 m=1
xsn2  N1    N2    VSS   rhigh  w=0.5u  l=50u  b=0 m=1
xsn3  N2    N3    VSS   rhigh  w=0.5u  l=50u  b=0 m=1
xsn4  N3    N4    VSS   rhigh  w=0.5u  l=50u  b=0 m=1
xsn5  N4    N5    VSS   rhigh  w=0.5u  l=50u  b=0 m=1
xsn6  N5    N6    VSS   rhigh  w=0.5u  l=50u  b=0 m=1
xsn7  N6    N7    VSS   rhigh  w=0.5u  l=50u  b=0 m=1
xsn8  N7    N8    VSS   rhigh  w=0.5u  l=50u  b=0 m=1
xsn9  N8    N9    VSS   rhigh  w=0.5u  l=50u  b=0 m=1
xsn10 N9    N10   VSS   rhigh  w=0.5u  l=50u  b=0 m=1
xsn11 N10   N11   VSS   rhigh  w=0.5u  l=50u  b=0 m=1
xsn12 N11   CM    VSS   rhigh  w=0.5u  l=50u  b=0 m=1

*--- bypass: the sense pole out of the loop (R3) ----------------------------------------------------
*     top   bottom  model     w     l
xcsp  OUTP  CM      cap_cmim  w=7u  l=7u                      ; 75 fF
xcsn  OUTN  CM      cap_cmim  w=7u  l=7u                      ; 75 fF
.ends cm_sense
