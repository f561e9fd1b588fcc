* transient settings of the long decks
set num_threads=1

* KLU solves the same matrix as the default sparse solver, a fifth faster on the extracted core
option klu

* bypass skips a device whose terminals have not moved, 0.62 to 0.83 of the CPU time; xtrtol
* stays at its default, because 2 let D cross after the falling clock edge at ss_cold
option bypass=1
