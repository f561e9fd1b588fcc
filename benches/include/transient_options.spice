* transient settings of the long decks
set num_threads=1

* KLU solves the same matrix as the default sparse solver, a fifth faster on the extracted core
option klu
