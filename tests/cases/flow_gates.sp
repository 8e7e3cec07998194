* Gate netlist for the register count tests
.subckt gates clk d q1 q2 vdd vss
x1 n1 clk d r vdd vss sg13g2_dfrbpq_1
x2 q1 d n1 vdd vss sg13g2_nand2_1 ; sg13g2_dfrbpq_1 in a comment
x3 q2 clk
+ n1 r vdd vss sg13g2_dfrbpq_2
* x4 q3 clk n1 r vdd vss sg13g2_dfrbpq_1
x5 r vdd vss sg13g2_tiehi
.ends gates
