* Integration of the whole-circuit decks and of the clockgen bench
* The standard cells' netlists carry no junction capacitance, so their internal
* nodes hold less charge than the truncation-error control can see, and one
* long timestep could carry a flop through a whole clock edge. Give every node
* 5 fF, as an estimate of its junction and wire load, so that each cell's
* edges are resolved. The clock edges are also stepped finely
* (clock_grid.spice).
.option klu cshunt=5f
