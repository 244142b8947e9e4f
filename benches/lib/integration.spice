* Integration of the whole-circuit decks and of the clockgen bench
* The standard cells' internal nodes carry a few fF each, far below ngspice's
* default charge tolerance of 10 fC, and clockgen's flops were seen to flip
* inside one long timestep. A charge tolerance of 0.1 fC and a truncation
* limit of 1 gave the same phi2 sequence as a run with 0.2 ns steps in the
* mismatch bench at tt (design notes).
.option klu chgtol=1e-16 trtol=1
