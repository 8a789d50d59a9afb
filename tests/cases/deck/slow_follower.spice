* A stand-in cell whose output follows its input through 5 ns or through 1 us
.subckt slow_follower A X VDD VSS
e1 middle VSS A VSS 1
r1 middle X 5k
c1 X VSS 1p
.ends
.subckt stuck_follower A X VDD VSS
e1 middle VSS A VSS 1
r1 middle X 1meg
c1 X VSS 1p
.ends
