* wiring capacitors on the outputs, hand-written for the preamp check
.subckt comparator vdd vss clk inp inn q qb
C0 outp__a_1 vss 10f
C1 outp outn 2f
C2 outp__label3 outn__a_2 1.5f
C3 outp__a_1 outp 4f
C4 outn vss 7f
C5 dp outp__a_1 0.5f
.ends
