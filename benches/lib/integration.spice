* Integration of the whole-circuit decks and of the clockgen bench
* The standard cells' netlists carry no junction capacitance, so their internal
* nodes hold less charge than the truncation-error control can see, and one
* long timestep could carry a flop through a whole clock edge. Give every node
* 5 fF, as an estimate of its junction and wire load, so that each cell's
* edges are resolved, and set the charge tolerance to 1 fC, below the 9 fC
* that such a node swings. The clock edges are also stepped finely
* (clock_grid.spice), and every deck that includes this file limits its
* transient step to 2 ns on its tran line: with the default 10 fC and 20 ns,
* and again with 1 fC, one 15 ns step of the clockgen bench carried the end
* of a phi2 transfer and the whole 5 ns grant clock pulse, so the grant
* counter never stepped and the transfer ran twice (design notes).
.option klu cshunt=5f chgtol=1e-15
