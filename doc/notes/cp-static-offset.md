# Static phase offset of the pump and PFD

## Seen

The pump bench now reads the net charge per reference cycle that the PFD and pump put into vctrl at fb offsets from −50 to +50 ps, with vctrl at 1.05 V on the filter, pump code 4 (45 µA) and the disabled dac on `dacout`. The static offset is where that charge, plus the idle leakage over one cycle, is zero.

| corner | charge at 0 ps (fC) | slope near 0 (fC/ps) | leakage into vctrl (nA) | static offset (ps) |
|---|---|---|---|---|
| tt | −0.53 | 0.068 | −0.02 | +7.8 |
| ss | +0.61 | 0.045 | −3.5 | −12.3 |
| ff | −2.33 | 0.085 | −0.02 | +25.6 |

The balance also moves with vctrl. At tt the lock runs balance at +14.8 ps with vctrl at 0.80 V and at −19.3 ps at 1.30 V, against +7.8 ps at 1.05 V, because the up and down currents separate towards the ends of the window and the difference flows for the whole overlap.

Leakage is not the cause. At ss 3.4 nA leaves vctrl through the junctions of the filter's preset switches, which moves the offset by 1.6 ps. The 0.2 µA that the first closed loop showed at ss does not appear on any device on vctrl held at 1.05 V. The PFD is not the cause either: its UP and DN widths at zero error differ by 0.26 ps at tt and 0.07 ps at ff.

## Cause

The charge at zero offset comes from the steering switches' transitions, which last most of the 210 to 280 ps overlap. At ff `nup` rises by 32 mV and `ndn` falls by 58 mV while the switches change over, and vctrl dips by 6 mV within the pulse. The charge moves from −2.3 fC at ff to +0.6 fC at ss, so a fixed trim of either sign cannot hold all three corners within 10 ps.

## Attempts

Each attempt was judged on lock runs at −10, 0 and +10 ps alone.

1. Regular-threshold PMOS switches 6/0.15 µm, the same gate area as the NMOS ones, in place of the low-threshold 12/0.35 µm: the charge at 0 ps went to −4.26 fC at ff (offset +40.8 ps). Reverted.
2. 4 pF in place of 1 pF on `vrep`, so that the replica node moves less while the currents change over: −2.85 fC at ff (offset +31.6 ps). Reverted.
3. The PFD's complement drivers resized (inv_2 and inv_6 in place of inv_1 and inv_4) so that the skew between `up` and `upb` at the end of the pulse went from −16.9 ps to +10.4 ps at ff: −1.83 fC at ff (offset +21.1 ps). The charge follows the skew by only 0.02 fC/ps, so the skew is a small part of it. Reverted.

## Status

Open at ss (−12.3 ps) and ff (+25.6 ps), met at tt (+7.8 ps). The next step is to make the UP and DN switch nodes see the same transition: equal capacitance on `nup` and `ndn` (the 17 PMOS cascodes put several times the junction area of the NMOS ones on `nup`), and dummy switches driven in antiphase on each side.
