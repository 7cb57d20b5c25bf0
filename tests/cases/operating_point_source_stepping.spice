* Steep source with an operating point

* A test input for the engine, no part of a design. The source's two steep steps leave one operating
* point, near 0.5 V, which ngspice's gmin stepping misses and its source stepping then finds.
.subckt relaxation vss out
Bdrive vss out I = 1m * tanh(1e6 * (0.5 - v(out, vss))) + 0.5m * tanh(1e6 * (v(out, vss) - 0.2))
Rload out vss 1meg
Cload out vss 1p
.ends relaxation
