# Ring: normalised gain above the 1.5 per volt aim

At tt the band that reaches 800 MHz nearest the middle of the vctrl window is band 3 at 1.063 V, where the gain is 1685 MHz/V, or 2.11 per volt normalised. The aim was about 1.5 per volt.

An inverter ring on a regulated rail has a normalised gain of roughly a/(vreg - vt) - 1/vreg, which falls as vreg rises. Band 7 reaches 800 MHz at 1.2 V, where the normalised gain is about 1.6 per volt, so a band choice that favours high vctrl would come closer to the aim. The design was left unchanged, because the loop bench chooses the band nearest the middle of the window and the pump current code absorbs the difference.
