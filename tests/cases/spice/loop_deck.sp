* a deck
Xdut a loop
