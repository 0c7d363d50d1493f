# ref_lost set in lock by the plant

The cold start at N = 14 with tt parameters returned from CLOSE to DAC again and again. The plant set `ref_lost` whenever two fb edges arrived with no reference edge between them, counted across completed PFD cycles. In lock the fb edge moves from just after to just before a reference edge, and that pair of fb edges set `ref_lost` although the reference never stopped. The PFD sets the flag when an fb edge arrives while DN is already high from an earlier fb edge. The plant now does the same, and every cold start at tt locks.
