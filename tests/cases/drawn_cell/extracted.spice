* A small extracted cell for the drawn-cell tests, written for them: two ports, one inner net
.subckt delay_cell outp outn vss
X0 outp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=9.5 l=0.3
C0 outp vss 2f
C1 outp outn 0.5f
C2 outn vss 3e-15
Cw3 tail vss 4f
+
C4 outp tail
+ 1.5f
.ends delay_cell
C9 outp vss 100f
