* a deck with one net too many
Xdut a b c pair
