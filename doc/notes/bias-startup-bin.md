# Bias: start-up pull-up in a rejected model bin

The start-up pull-up was a single pfet_01v8 of W 0.42 um and L 20 um. L 20 um sits on the edge of the kit's 20 to 100 um bin, and at ss and 125 C BSIM4's parameter check stops the run with a negative Pclm (-0.00102). The device only ran because the benches load the models with ng_nomodcheck.

The pull-up is now two devices of W 0.42 um and L 10 um in series, which fall in the 8 to 20 um bin. In a scratch deck without ng_nomodcheck they pass the check at tt, ss (125 C) and ff (-40 C) with no warning, where a single L 16 um device still draws a warning on A2. The pair conducts 0.55 uA at tt with 0.5 V across it, against 0.54 uA for the old device, so the start-up balance is unchanged. The ring bench starts the bias and regulator at tt, ss, ff and the crossings.

## Second attempt

With the two devices in series the node between them has no other path, and the operating point of the pump's lock deck at ff (-40 C) failed gmin and source stepping, so vctrl started at 0.22 V in place of its initial 1.05 V (model bench at ff, `pump_charge_1p05_m50ps`). At ss the bias came up about 140 ns after the wake in the model bench's wake deck. The pull-up is now one device of W 0.42 um and L 10 um, in the same valid bin (no fatal check at ss and 125 C without ng_nomodcheck). It draws 0.79 uA at ss with 0.5 V across it, so the start-up is about twice as strong. The same ff lock deck then converges by source stepping and starts at 1.05 V.
