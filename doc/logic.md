# Control logic

`rtl/dorac_ctrl.sv` sequences the PLL from power-up to lock, calibrates the band, DAC and pump codes, watches the lock and the reference, and runs standby and wake. It is clocked by the 50 MHz reference (`ref`). Every control output drives the port of the same name on the `dorac` netlist, and a register port synchronous to `ref` gives access to the codes, the mode and the status.

## Ports

| port | direction | width | function |
|---|---|---|---|
| ref | in | 1 | 50 MHz reference, the logic's clock |
| rst_n | in | 1 | asynchronous reset, active low |
| fb | in | 1 | divider output, counted in its own clock domain |
| near | in | 1 | PFD: neither UP nor DN outlasts the reset delay by 150 ps |
| ref_lost | in | 1 | PFD: a second fb edge arrived while DN was already high |
| wake | in | 1 | asynchronous wake request |
| addr, wdata, we | in | 4, 8, 1 | register write port |
| rdata | out | 8 | register read data, combinational from `addr` |
| en_bias, en_reg, en_ring, en_ls | out | 1 each | bias, regulator, ring and level shifter enables |
| en_cp | out | 1 | pump enable |
| preset, dac_en | out | 1 each | filter preset switches and DAC power |
| code | out | 6 | DAC code |
| icp | out | 4 | pump current code |
| band | out | 3 | ring band, band 0 the fastest |
| m, odd | out | 3, 1 | divider setting, N = 2M + odd with M = 8 coded as 0 |
| div_rstb | out | 1 | divider reset, active low |
| arm | out | 1 | PFD arm; the PFD holds itself clear while it is low |
| strong | out | 1 | strong leg of the sector buffer |
| en_sbuf | out | 1 | sector buffer run; low also gates the fb tap |
| coil_on | out | 1 | coil switches closed |

`ref` and `strong` are SystemVerilog keywords, so the RTL declares them as escaped identifiers (`\ref`, `\strong`). Their names in a netlist are unchanged.

## States

| code | state | outputs and action | leaves for |
|---|---|---|---|
| 0 | RESET | every block off, codes at their reset values | POWER when `enable` is set |
| 1 | POWER | bias, regulator, ring, level shifter and pump on; DAC presets code 32; strong leg on; dividers running; coils set for the mode of N with the buffer stopped | BAND, or CLOSE with `code_override` |
| 2 | BAND | band search at code 32 | DAC |
| 3 | DAC | DAC search in the chosen band | GAIN, or FAIL |
| 4 | GAIN | counts 16 codes apart over 1024 cycles | ICP |
| 5 | ICP | pump code from the gain, preset back at the searched code | CLOSE |
| 6 | CLOSE | dividers held for one cycle, then released with `arm` low; `arm` follows half a cycle later; preset released; strong leg off in resonant mode | LOCKED, DAC on `ref_lost`, BAND after 2047 cycles |
| 7 | LOCKED | loop closed, lock watched | DAC on loss of lock or `ref_lost`, STANDBY on request, POWER on a new N |
| 8 | STANDBY | pump and buffer off; coils open 12 cycles later; then bias, regulator, ring and level shifter off; codes kept | WAKE, or POWER when the codes were cleared |
| 9 | WAKE | as POWER but with the stored codes | CLOSE |
| 10 | FAIL | flag raised, codes and outputs kept | POWER on `retry` |

A write of a valid N restarts the sequence from POWER in every state except RESET and STANDBY. In STANDBY it only clears the stored codes, so the next wake goes through POWER and searches again. Clearing `enable` outside RESET and STANDBY takes the logic through the standby sequence, and STANDBY then returns to RESET.

## Start-up and calibration

POWER turns on the analog blocks with the DAC presetting both filter nodes and the dividers running. If the coils must move for the mode of N, the buffer is stopped first, and `coil_on` changes only after `en_sbuf` has been low for 12 reference cycles (240 ns). The buffer restarts 12 cycles after the coil switches move. The logic then waits 16 cycles for the preset to settle.

Each search step counts fb over a window of 256 reference cycles, after 16 cycles for the ring to settle on the new band or code. In lock the window holds exactly 256 fb edges.

The band search is a 3-bit successive approximation at DAC code 32. A band is kept when its count is above 256, so the search ends on the slowest band that is still faster than the target. Band 0 is never a trial, so when no trial was kept it is counted on its own. Of the two bands around the target, the one whose count is nearer 256 is taken. When every band is faster than the target at code 32 the result is one past band 7, and when band 0 is slower it is one past band 0. Such a result is clamped to the end band. This is the normal outcome at the ends of the range (N = 8 at ff, N = 16 at ss), where the DAC search then moves the code far from mid-scale.

The DAC search is a 6-bit successive approximation that keeps a bit while the count is 256 or less. It ends on the highest code whose count does not exceed the target. If the search ends at code 63 with a count below 256, or at code 0 with a count above 256, it has saturated. The logic then moves one band toward the target and searches again. A second saturation, or a saturation in the end band that has no neighbour in that direction, raises FAIL.

GAIN counts fb over 1024 cycles at a code 8 below the searched code and again 16 codes higher (the pair is kept inside 0 to 63). The difference is the gain in counts per 16 codes, read in register 9 and 10.

## Pump code

The crossover is close to Icp R Kvco / (2 pi N). The gain count is G = 1024 x 16 dV Kvco / (N fref), where dV is the DAC step. Icp R is a fraction s of VDD/4 and dV = 0.34 VDD / 63, so VDD cancels and the crossover depends only on s and G:

f_c = s G fref 63 / (2 pi x 16384 x 4 x 0.34)

A crossover of 1.9 MHz needs s G = 84.4. The pump gives Icp = 15 uA + 7.5 uA per code with R = 4 kOhm. The logic takes the lowest code c whose threshold G >= 84.4 / sqrt(s(c) s(c+1)) holds, which is the code nearest the target on a log scale.

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lowest G | 517 | 366 | 283 | 231 | 195 | 169 | 149 | 134 | 121 | 110 | 101 | 94 | 87 | 82 | 77 |

Code 15 is taken below 77.

## Closing the loop and lock

CLOSE pulls `div_rstb` low for one cycle and raises it on a rising edge of `ref` with `arm` low, so the PFD ignores that reference edge. `arm` rises on the following falling edge of `ref`, before the first fb edge, which comes 2M grid cycles after the release. The first comparison is then between that fb edge and the next reference edge.

The count windows run back to back from the release. LOCKED is entered at the end of a window whose count is exactly 256 when `near` has been high for the last 64 cycles. In LOCKED, `near` low for 4 consecutive cycles or a window count more than one away from 256 returns to DAC. CLOSE returns to BAND if it has not locked within 2047 cycles.

The fb count is kept in the fb domain by a toggle flip-flop and a 13-bit counter clocked by its falling edge, which is Gray coded on the way out. The logic samples the toggle bit and the Gray word on the falling edge of `ref` and passes them through a second flip-flop. In lock every fb edge lies near a rising edge of `ref`, so the sample is half a period away from any fb edge and the count is exact. Away from lock a sample taken just as the counter moves can read one count off, which the searches tolerate. `near` and `ref_lost` are sampled on the same falling edge.

## Reference loss

The PFD turns the pump off by itself when `ref_lost` is set, so vctrl and the frequency are held while the reference is stopped. The logic has no clock during that time. When the reference returns, the logic sees `ref_lost` on the first falling edge and goes to DAC, which lowers `arm` and so clears `ref_lost` in the PFD. The relock then runs DAC, GAIN, ICP and CLOSE with the band kept.

## Standby and wake

A standby request (control bit 1) is taken in LOCKED. STANDBY lowers `en_cp`, `arm`, `preset`, `dac_en` and `en_sbuf` at once. After 12 cycles the coil switches open, and the sector then holds the grid at ground by itself. One cycle later bias, regulator, ring and level shifter are turned off and the dividers are held. Band, mode, DAC and pump codes are kept.

A rising edge on `wake` sets a flip-flop clocked by `wake` itself. It is cleared only by a cycle of `ref` outside STANDBY, so a pulse that ends while the reference is stopped is held until the reference returns and WAKE starts. Its output reaches the state machine through two flip-flops on `ref`. Writing control bit 2 has the same effect. WAKE is POWER with the stored codes, followed directly by CLOSE.

## Registers

| address | name | fields | reset | access |
|---|---|---|---|---|
| 0 | control | 0 enable, 1 standby request, 2 wake request, 3 retry, 4 code override, 5 mode override | 0x00 | read and write; bits 1 to 3 are requests that clear when taken |
| 1 | N | 4:0 N | 16 | read and write; a value outside 8 to 16 is refused and sets the N error flag |
| 2 | status | 3:0 state, 4 locked, 5 fail, 6 N error, 7 codes valid | 0x00 | read |
| 3 | band | 2:0 band | 4 | read and write |
| 4 | DAC code | 5:0 code | 32 | read and write |
| 5 | pump code | 3:0 icp | 8 | read and write |
| 6 | mode | 0 coil_on, 1 strong, 2 resonant when overridden, 3 mode override | 0x00 | read; bit 2 written |
| 7 | count low | 7:0 of the last window count | 0x00 | read |
| 8 | count high | 13:8 of the last window count | 0x00 | read |
| 9 | gain low | 7:0 of the gain count | 0x00 | read |
| 10 | gain high | 11:8 of the gain count | 0x00 | read |

With `code override` set, POWER goes straight to CLOSE with the band, DAC and pump codes as written. With `mode override` set, mode bit 2 selects resonant mode in place of N. Both serve the benches. A valid write of N clears the codes-valid flag, and a refused one leaves N and the state unchanged.

## Timing

The logic is placed and routed by the kit's stock OpenROAD flow on sky130hd. `flow/run.sh` runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk` in a folder of its own (`build/flow` by default) with TMPDIR on a short path, because Yosys's abc can hang on a long one. Yosys reads the RTL through its built-in `read_slang`. The flow repairs and times the slow (`ss_100C_1v60`) and fast (`ff_n40C_1v95`) Liberty corners of sky130_fd_sc_hd together, with setup and hold margins of 0.1 ns, and the constraints (`flow/constraint.sdc`) derate every delay by 5 % early and late at both corners. A step added to the final report (`flow/corner_report.tcl`) writes the worst path of each corner on the routed parasitics. The stock flow's `make lvs` fails as installed, so it is not run and the routed logic has no LVS of its own.

| clock | source | period (ns) | clocks |
|---|---|---|---|
| ref | port `ref` | 20 | every register but the fb counter and the wake flip-flop |
| fb | port `fb` | 5.2 | the toggle flip-flop |
| fb_half | output of the toggle flip-flop | 10.4 | the Gray counter, on its falling edge |
| wake | port `wake` | 20 | the wake flip-flop alone |

The fb clock is the fastest fb that band 0 can give at N = 8. The fastest ring frequency in the project is 1530.7 MHz, from the extracted ring alone at ff with vreg at the top of the regulator's output window (`signoff sim signoff/ring.toml ring --corner ff`, in "Schematic against layout" of `doc/oscillator.md`). The dividers bench reads 1523.5 MHz at ff with band 0 at the DAC's top code through the regulator (`ring_fastest_mhz` of `signoff sim signoff/dorac.toml dividers --corner ff`, extracted ring). The higher figure over 8 is 191.3 MHz, and fb is constrained at 192.3 MHz.

The count crosses from the fb domain to `ref` only through its Gray code and two samples, so fb and fb_half form an asynchronous clock group against `ref`. The wake flip-flop is clocked by `wake` and cleared through `wake_reset` from `rst_n` and a `ref` register. Both crossings between `wake` and `ref`, the first synchroniser stage and that clear, are held to half a reference period by `set_max_delay` with clock latency ignored, and their hold checks are cut. `rst_n` has an input delay of 4 ns against `ref`, so recovery and removal are checked at every `ref` register and, through the bound above, at the wake flip-flop. The fb registers leave reset while the ring is stopped, and a second input delay of 0 ns against fb checks recovery and removal there too. The register port (`addr`, `wdata`, `we` and `rdata`) has external delays of 4 ns against `ref`. `near`, `ref_lost` and the control outputs are timed against `ref` with no external delay. Every input is driven by a buf_2 and every output carries 20 fF.

The flow bench (`dorac/flow.py`, also `make flow`) runs the script and reads the flow's own reports. A failed flow step, a missing report or a line that the parser does not recognise fails the bench, and the corner report's worst slacks must agree with the flow's finish metrics. The setup figures include recovery checks and the hold figures removal checks. The results below are from `signoff sim signoff/dorac.toml flow --corner tt` on commit b21f720.

| figure | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|
| worst setup slack (ns) | 0.853 | 3.805 |
| worst hold slack (ns) | 0.525 | 0.093 |
| worst setup path | recovery of fb_gray[11] from `rst_n` against fb_half | recovery of fb_gray[11] from `rst_n` against fb_half |
| worst hold path | sample_second[0] on the falling edge of `ref` | removal of fb_gray[0] from `rst_n` |

| figure | value |
|---|---|
| violations after detailed routing | 0 |
| design area (`area_um2`, standard cells at 47 % utilization) | 18784 um2 |
| power estimate (`power_estimate_mw`) | 2.47 mW |
| flow CPU time (`cpu_s`) | 670 s |

The power is an estimate from the flow's report at `ff_n40C_1v95`, with every clock running at its constrained frequency and OpenSTA's default activity on the other inputs (0.1 transitions a clock cycle, duty 0.5). The fb clock at 192.3 MHz and `wake` at 50 MHz overstate what the locked loop needs. The CPU time of the same flow ranged from 615 to 702 s over four runs on this machine, with other work beside it.

`make logic-timing` is a quicker check ahead of the flow. It synthesises the logic with Yosys and times it in OpenSTA (`tests/logic/timing.tcl`) with ideal clocks, no wires, the same derate and fb at 250 MHz.

| clock | setup slack at ss_100C_1v60 (ns) | hold slack at ss_100C_1v60 (ns) | setup slack at ff_n40C_1v95 (ns) | hold slack at ff_n40C_1v95 (ns) |
|---|---|---|---|---|
| ref | 3.78 | 0.30 | 8.14 | 0.08 |
| fb | 3.39 | 0.24 | 3.86 | 0.07 |
| fb / 2 | 4.21 | 0.63 | 6.87 | 0.20 |

## Verification

The cocotb bench (`tests/logic/cases.py`, run by `tests/logic/run.py` as the `logic` bench) closes the logic around `dorac/plant.py`. The plant uses the loop model's parameters of one corner, generated by the model bench into `tests/cases/loop_parameters_{tt,ss,ff}.json` (`make logic-params`). While the DAC presets the filter the ring runs at the frequency of the DAC level. After CLOSE the filter, regulator, ring phase, dividers and PFD follow the model edge by edge. Every case checks that the coil switches move only after the buffer has been stopped for 200 ns, that the regulator turns off only after the coils have opened, and that CLOSE releases the dividers on a rising edge with `arm` low and raises `arm` before the first fb edge.

| case | checks |
|---|---|
| cold start, N = 8 to 16 at tt, ss and ff | lock within 9000 cycles, no FAIL, frequency within 1 %, m and odd, mode outputs, DAC code away from its ends, model crossover 1.5 to 3 MHz at the chosen codes, lock held 300 cycles with a count of 256 |
| standby and wake, N = 16 at tt, ss and ff | standby outputs, one coil move, ring stopped, codes kept; wake relocks through WAKE and CLOSE with no search, to within 100 ps at the PFD in 2 us or less from the wake pulse |
| search that cannot succeed | every band too slow for 800 MHz: FAIL raised, codes kept, retry searches and fails again |
| reference lost in standby, with a wake pulse | no wake without a request; a pulse while the reference is stopped is held and relocks through WAKE when it returns |
| reference lost while locked | `ref_lost` set, frequency held within 2 %, relock through DAC without a band search |
| loss of lock | an 8 ns reference step ends the lock and the logic relocks from DAC |
| refused N | 7, 17, 0 and 31 refused with the error flag, lock kept |
| new N while locked | 16 to 10: buffer stopped before the coils open, new search, lock in bypass mode |
| new N in standby | codes cleared, the wake searches again and locks at N = 15 |
| CLOSE timeout | with `near` never high CLOSE returns to BAND |
| register access | reset values, write and read back, override start straight to CLOSE with bypass mode forced at N = 14, count of 256 in lock, disable through STANDBY to RESET |

A case that fails and cannot be mended at once is listed with its reason in `tests/logic/known_misses.txt`. The bench prints `failures` (failed cases not on that list) and `unknown_outputs` from the reset test. The reset test (`tests/logic/reset_tb.sv`) holds `rst_n` low, then runs the reference and fb and sweeps the register address, and counts the outputs that ever show an x or z bit.

## Results

The table gives the codes the logic chose in the cold starts and the crossover of the model's linear loop at those codes and the locked vctrl. It comes from `signoff sim signoff/dorac.toml logic --corner tt`, with the model parameters of each corner measured on the schematics by the model bench. The phase margin at these codes is 57.5 to 61.6 degrees.

| N | tt band / code / icp | tt crossover (MHz) | ss band / code / icp | ss crossover (MHz) | ff band / code / icp | ff crossover (MHz) |
|---|---|---|---|---|---|---|
| 8 | 6 / 35 / 4 | 1.76 | 3 / 27 / 3 | 1.88 | 7 / 18 / 3 | 2.06 |
| 9 | 5 / 35 / 4 | 1.81 | 3 / 35 / 3 | 1.68 | 7 / 26 / 4 | 1.90 |
| 10 | 4 / 33 / 4 | 1.82 | 2 / 29 / 3 | 1.76 | 7 / 34 / 5 | 1.99 |
| 11 | 3 / 28 / 3 | 1.76 | 2 / 36 / 4 | 1.83 | 6 / 34 / 5 | 1.98 |
| 12 | 3 / 35 / 4 | 1.77 | 1 / 26 / 3 | 1.70 | 5 / 32 / 5 | 2.00 |
| 13 | 2 / 27 / 4 | 2.07 | 1 / 32 / 4 | 1.87 | 4 / 28 / 4 | 1.80 |
| 14 | 2 / 33 / 4 | 1.77 | 1 / 38 / 5 | 1.82 | 4 / 34 / 5 | 1.94 |
| 15 | 2 / 39 / 5 | 1.92 | 0 / 23 / 4 | 1.66 | 3 / 28 / 4 | 1.80 |
| 16 | 1 / 27 / 4 | 1.98 | 0 / 29 / 5 | 1.81 | 3 / 33 / 5 | 1.96 |

The relock time below includes the logic's own wake sequence. The plant starts the regulator from zero with its measured time constant, so a slower start from the wake bench would add to it only beyond the 0.6 us that WAKE waits before CLOSE in resonant mode.

| figure | value |
|---|---|
| failed cases (39 run) | 0 |
| outputs unknown after reset | 0 |
| frequency moved without the reference, 20 to 100 periods after the stop (N = 16, tt) | 1.17 % (limit 2 %) |
| relock from the wake pulse to the last comparison over 100 ps (N = 16, tt / ss / ff) | 0.89 / 0.95 / 0.97 us |
| bench CPU time | 114 s |
| failed cases with the band-clamp fault (scratch copy) | 12, among them N = 16 at ss and N = 8 at ff |
