* fake STR for tests: 10 fF on A, 1 Gohm from VDD to VSS, 2 Gohm from A to VSS, inner nets at the held levels
.subckt fake_str A VDD VSS
CA A VSS 10f
RL VDD VSS 1g
RA A VSS 2g
RB b VDD 1k
RC c VSS 1k
ED d VSS VDD A 1
.ends fake_str
