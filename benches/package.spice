* Package of one output pin: pad capacitance on the die, then the bond wire to the board

.subckt package pin board
cpad pin 0 0.2p
rbond pin bond 0.1
lbond bond board 0.5n
.ends package
