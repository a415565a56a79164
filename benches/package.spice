* Package of one output pin: pad capacitance to the die's ground, then the bond wire to the board

.subckt package pin board die
cpad pin die 0.2p
rbond pin bond 0.1
lbond bond board 0.5n
.ends package
