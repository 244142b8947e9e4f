* Analog core above the leaf cells
.include spice/exc_core.spice
.include spice/loop_int.spice
.include spice/redpoll_core.spice

