# Held frequency read during the first DN pulse

The case with the reference lost while locked first reported the frequency moving 21 % after the reference stopped. The fb edge that finds no reference edge raises DN for one fb period before the next fb edge sets `ref_lost`. That charge (about 0.6 pC at pump code 2) lands on C2 first and vctrl steps down by some 0.3 V, then it spreads onto C1 with the R C2 time constant of about 8 ns. The frequency the sector sees is the settled one, so the case reads it from the 20th to the 100th reference period after the stop, with a limit of 2 %.
