# Ring: band capacitors loaded the ring with their switches off

The first band bank placed each MIM capacitor between the stage node and an NMOS switch to ground. With every band bit low the ring ran at 700 MHz at 1.0 V (tt), far below the unloaded stage delay, and band 7 did not oscillate over most of the window.

With the switch off, the capacitor's lower plate floats and follows the stage node, so it is pushed about 1 V below ground on each falling edge. The switch drain then acts as a source, the switch conducts with its gate at 0 V, and the capacitor stays connected.

The lower plate of every capacitor now goes to vss and the switch is a transmission gate between the stage node and the upper plate. The NMOS half is gated by the band bit at 1.8 V and the PMOS half (pfet_01v8_lvt) by its complement, made on vreg inside the ring. With the bits low the upper plate floats between 0 and vreg and no junction is forward biased. Band 0 then runs at 1.48 GHz at 1.29 V vreg and band 7 at 282 MHz at 0.81 V (tt).
