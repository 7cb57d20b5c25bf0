* Resistive divider with an operating point

* A test input for the engine, no part of a design. Newton's first iterations find out at 0.5 V.
.subckt relaxation vss out
Isupply vss out 1m
Rload out vss 500
Cload out vss 1p
.ends relaxation
