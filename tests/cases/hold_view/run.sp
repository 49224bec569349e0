* run at tt, 1.8 V, 25 C
hold: a deck
