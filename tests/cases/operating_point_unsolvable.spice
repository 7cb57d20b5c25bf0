* Relaxation loop with no operating point

* A test input for the engine, no part of a design. The source gives 1 mA into out while mid is below
* 0.5 V and none above it, and mid follows out through an RC. At DC mid equals out, so out would have to
* be 1 V below 0.5 V or 0 V above it, and no operating point exists. ngspice's gmin and source stepping
* both fail, and its transient op then ends on a point of the loop's oscillation.
.subckt relaxation vss out
Bdrive vss out I = 1m * u(0.5 - v(mid, vss))
Rload out vss 1k
Cload out vss 1p
Rfollow out mid 1k
Cfollow mid vss 1p
.ends relaxation
