.SUBCKT comparator VDD VSS CLK INP INN OUTP OUTN
xminp1 dip INP tail VSS nokit_nmos w=12u l=0.5u
.ENDS
