# Band-clamp fault not caught at tt

Without the end-band clamp, the cold starts at N = 8 to 10 with tt parameters still locked. The search ended one past band 7 and wrapped to band 0, and band 0 reached 400 to 500 MHz at DAC codes 1 to 6, below the 0.80 V end of the measured tuning table, where the model extends the curve linearly. The cold-start cases now also require the locked vctrl to lie in the 0.80 to 1.30 V window of the design, which every clean case meets. With the fault, N = 8, 9 and 10 at tt lock at 0.77 to 0.80 V and fail, and N = 16 at ss raises FAIL.
