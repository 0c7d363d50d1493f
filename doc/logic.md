# Control logic

`rtl/dorac_ctrl.sv` sequences the PLL from power-up to lock, calibrates the band, DAC and pump codes, watches the lock and the reference, and runs standby and wake. It is clocked by the 50 MHz reference (`ref`). Every control output drives the port of the same name on the `dorac` netlist, and a register port synchronous to `ref` gives access to the codes, the mode and the status.

## Ports

| port | direction | width | function |
|---|---|---|---|
| ref | in | 1 | 50 MHz reference, the logic's clock |
| rst_n | in | 1 | reset, active low, asserted asynchronously and released on `ref`; for power-up and a stopped sector only |
| fb | in | 1 | divider output, counted in its own clock domain |
| near | in | 1 | PFD: neither UP nor DN outlasts the reset delay by 150 ps |
| ref_lost | in | 1 | PFD: a second fb edge arrived while DN was already high |
| wake | in | 1 | asynchronous wake request, taken on its rising edge |
| addr, wdata, we | in | 4, 8, 1 | register write port |
| rdata | out | 8 | register read data, combinational from `addr` |
| en_bias, en_reg, en_ring, en_ls | out | 1 each | bias, regulator, ring and level shifter enables |
| en_cp | out | 1 | pump enable |
| preset, dac_en | out | 1 each | filter preset switches and DAC power |
| fast_lock | out | 1 | filter's fast-lock switch, high for the fast lock's count after each divider release |
| code | out | 6 | DAC code |
| icp | out | 4 | pump current code, the fast code during the fast lock |
| band | out | 3 | ring band, band 0 the fastest |
| m, odd | out | 3, 1 | divider setting, N = 2M + odd with M = 8 coded as 0 |
| div_rstb | out | 1 | divider reset, active low |
| arm | out | 1 | PFD arm; the PFD holds itself clear while it is low |
| strong | out | 1 | strong leg of the sector buffer |
| en_sbuf | out | 1 | sector buffer run; low also gates the fb tap |
| coil_on | out | 1 | coil switches closed |

`ref` and `strong` are SystemVerilog keywords, so the RTL declares them as escaped identifiers (`\ref`, `\strong`). Their names in a netlist are unchanged.

`coil_on` drives only the input of the sector's coil switch gate driver (2.9 to 6.3 fF), which holds the switch gates against the grid's coupling on its own rail, so the flow loads the port with 6.3 fF and no buffer of its own is needed.

## States

| code | state | outputs and action | leaves for |
|---|---|---|---|
| 0 | RESET | every block off, codes at their reset values | POWER when `enable` is set |
| 1 | POWER | bias, regulator, ring, level shifter and pump on; DAC presets code 32; dividers running; coils set for the mode of N with the buffer stopped; in bypass mode the buffer and strong leg start with the ring, in resonant mode the buffer starts 11 cycles after the ring with the strong leg off | BAND, or CLOSE with `code_override` |
| 2 | BAND | band search at code 32, strong leg on | DAC |
| 3 | DAC | DAC search in the chosen band | GAIN, or FAIL |
| 4 | GAIN | counts 16 codes apart over 1024 cycles | ICP, or FAIL |
| 5 | ICP | pump code from the gain, preset back at the searched code | CLOSE |
| 6 | CLOSE | entered from POWER or ICP, dividers held for one cycle; then released with `arm` low; `arm` follows half a cycle later; preset released; strong leg off in resonant mode | LOCKED, DAC on `ref_lost`, BAND after 2047 cycles, FAIL at the third such time-out |
| 7 | LOCKED | loop closed, lock watched | DAC on loss of lock or `ref_lost`, STANDBY on request, POWER on a new N |
| 8 | STANDBY | pump and buffer off; coils open 12 cycles later; then bias, regulator, ring and level shifter off and dividers held; codes kept | WAKE, or POWER when the codes are not valid, or RESET when `enable` is cleared |
| 9 | WAKE | entered with every block on and the coils set for the mode; dividers held; in resonant mode the buffer starts after 11 cycles | CLOSE, releasing the dividers on entry |
| 10 | FAIL | flag raised, codes kept, preset on and `arm` low | POWER on `retry`, STANDBY on a standby request |

A write of a valid N restarts the sequence from POWER in every state except RESET and STANDBY. In STANDBY it only clears the stored codes, so the next wake goes through POWER and searches again. Clearing `enable` outside RESET and STANDBY takes the logic through the standby sequence, and STANDBY then returns to RESET.

## Start-up and calibration

POWER turns on the analog blocks with the DAC presetting both filter nodes and the dividers running. If the coils must move for the mode of N, the buffer is stopped first, and `coil_on` changes only after `en_sbuf` has been low for 12 reference cycles (240 ns). In bypass mode the buffer starts with the strong leg on, together with the ring or 12 cycles after the coil switches move. In resonant mode the strong leg is off, and the buffer starts only when the ring has been enabled for 11 cycles (220 ns), and no earlier than 12 cycles after the coil switches close. The logic then waits 16 cycles from the buffer's start for the preset to settle, and the strong leg is turned on for the search.

The delay in resonant mode keeps the grid away from the decoupling resonance near 186 MHz, where the coils, their switches and the two buffer stages form a network of a few ohms. A ring that starts from zero sweeps through that frequency, and a buffer driving the closed coils then would put several times the normal coil current into the network. The count (`START_CYCLES`, 11 cycles) must hold the wake deck's start delay at every corner and crossing with at least 20 % of the count to spare, so the start may take no more than 176 ns. The start delay is the time from the enable to the first ring edge after which every ring cycle stays within 5 % of its settled frequency. The model bench prints it with the share of the count left over (`wake_start_ns`, `wake_start_margin_pct`), and the row `ring_start_margin` holds the 20 %. At the corners that the sign-off runs do not cover, the deck runs alone as the bench `wake` of the crossings configuration, with the band and DAC code of N = 16 from that corner's own tuning table.

| Corner | Start delay (ns) | Count left over (%) | Command |
|---|---|---|---|
| tt | 101.5 | 53.9 | `signoff sim signoff/dorac.toml model --corner tt -j 1` |
| ss | 138.3 | 37.1 | `signoff sim signoff/dorac.toml model --corner ss -j 1` |
| ff | 98.5 | 55.2 | `signoff sim signoff/dorac.toml model --corner ff -j 1` |
| ss_cold | 157.6 | 28.4 | `signoff sim signoff/sweeps/crossings.toml model --corner ss_cold --samples 0 -j 1` |
| ff_hot_low | 90.1 | 59.0 | `signoff sim signoff/sweeps/crossings.toml model --corner ff_hot_low --samples 0 -j 1` |
| ss_low_rc | 106.4 | 51.6 | `signoff sim signoff/sweeps/crossings.toml wake --corner ss_low_rc --samples 0 -j 1` |
| ff_high_rc | 142.2 | 35.3 | `signoff sim signoff/sweeps/crossings.toml wake --corner ff_high_rc --samples 0 -j 1` |
| sf_hot | 124.2 | 43.6 | `signoff sim signoff/sweeps/crossings.toml wake --corner sf_hot --samples 0 -j 1` |
| fs_hot | 122.1 | 44.5 | `signoff sim signoff/sweeps/crossings.toml wake --corner fs_hot --samples 0 -j 1` |
| sf_cold | 97.6 | 55.6 | `signoff sim signoff/sweeps/crossings.toml wake --corner sf_cold --samples 0 -j 1` |
| fs_cold | 89.8 | 59.2 | `signoff sim signoff/sweeps/crossings.toml wake --corner fs_cold --samples 0 -j 1` |

All figures come from commit 167af81, with the extracted ring and the schematic bias and regulator (note "Regulator held at 0 V after its enable"). The logic bench fails if the parameter file of tt, ss or ff, or the slowest start above (`SLOWEST_START_S` in the harness), takes more than 80 % of the count.

Each search step counts fb over a window of 256 reference cycles, after 16 cycles for the ring to settle on the new band or code. In lock the window holds exactly 256 fb edges.

The band search is a 3-bit successive approximation at DAC code 32. A band is kept when its count is above 256, so the search ends on the slowest band that is still faster than the target. Band 0 is never a trial, so when no trial was kept it is counted on its own. Of the two bands around the target, the one whose count is nearer 256 is taken. When every band is faster than the target at code 32 the result is one past band 7, and when band 0 is slower it is one past band 0. Such a result is clamped to the end band. This is the normal outcome at the ends of the range (N = 8 at ff, N = 16 at ss), where the DAC search then moves the code far from mid-scale.

The DAC search is a 6-bit successive approximation that keeps a bit while the count is 256 or less. It ends on the highest code whose count does not exceed the target. If the search ends at code 63 with a count below 256, or at code 0 with a count above 256, it has saturated. The logic then moves one band toward the target and searches again. A second saturation, or a saturation in the end band that has no neighbour in that direction, raises FAIL.

GAIN counts fb over 1024 cycles at a code 8 below the searched code and again 16 codes higher (the pair is kept inside 0 to 63). The difference is the gain in counts per 16 codes, read in register 9 and 10. A difference that is not positive or reaches 4096 raises FAIL.

Entering FAIL clears the codes-valid flag, so a later wake searches again. The fail flag stays set until the next search starts in POWER.

## Pump code

The crossover is close to Icp R Kvco / (2 pi N). The gain count is G = 1024 x 16 dV Kvco / (N fref), where dV is the DAC step. Icp R is a fraction s of VDD/4 and dV = 0.34 VDD / 63, so VDD cancels and the crossover depends only on s and G:

f_c = s G fref 63 / (2 pi x 16384 x 4 x 0.34)

A crossover of 1.9 MHz needs s G = 84.4. The pump gives Icp = 15 uA + 7.5 uA per code with R = 4 kOhm. The logic takes the lowest code c whose threshold G >= 84.4 / sqrt(s(c) s(c+1)) holds, which is the code nearest the target on a log scale.

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lowest G | 517 | 366 | 283 | 231 | 195 | 169 | 149 | 134 | 121 | 110 | 101 | 94 | 87 | 82 | 77 |

Code 15 is taken below 77.

## Closing the loop and lock

From POWER or ICP, CLOSE pulls `div_rstb` low for one cycle. The release raises it on a rising edge of `ref` with `arm` low, so the PFD ignores that reference edge. `arm` rises on the following falling edge of `ref`, before the first fb edge, which comes 2M grid cycles after the release. The first comparison is then between that fb edge and the next reference edge.

The count windows run back to back from the release. LOCKED is entered at the end of a window whose count is exactly 256 when `near` has been high for the last 64 cycles. In LOCKED, `near` low for 4 consecutive cycles or a window count more than one away from 256 returns to DAC. CLOSE returns to BAND if it has not locked within 2047 cycles. The third such time-out since the search started in POWER raises FAIL with `arm` low and the DAC presetting the filter at the searched code, because a loop that does not lock on three band searches will not lock on a fourth.

The fb count is kept in the fb domain by a toggle flip-flop and a 13-bit counter clocked by its falling edge, which is Gray coded on the way out. The logic samples the toggle bit and the Gray word on the falling edge of `ref` and passes them through a second flip-flop. In lock every fb edge lies near a rising edge of `ref`, so the sample is half a period away from any fb edge and the count is exact. Away from lock a sample taken just as the counter moves can read one count off, which the searches tolerate.

`near` and `ref_lost` change at times set by fb, so each enters through two flip-flops on the rising edge of `ref`. The state machine sees them two to three cycles after the PFD sets them, which the 64-cycle lock count and the 4-cycle unlock count absorb.

## Fast lock

With control bit 6 set, the release edge that CLOSE entry makes also loads a count of 100 reference cycles (`FAST_CYCLES`). While the count runs, `fast_lock` is high and `icp` carries the fast code, 3c + 4 for a calibrated code c of 0 to 3 and 15 above that, where c is the code that register 5 holds. Both are registered on the same edge, so they rise on the release edge and fall together on the edge exactly 100 cycles later, and the pump and the filter's switch change in the same cycle. The count also stops, with both back at once, when the loop leaves CLOSE or LOCKED (a loss of lock or `ref_lost`, a CLOSE time-out, a standby request taken in LOCKED, a new N or the enable cleared). Every release gets the mode, from a wake, a cold start and a relock after a loss of lock alike. The count has ended long before LOCKED can be entered, because lock needs a whole 256-cycle window.

Bit 6 is set by reset. A write to the control register writes the bit as well, so a write without it turns the mode off until it is written again. Register 5 reads and writes the calibrated code c, never the fast code.

## Reference loss

The PFD turns the pump off by itself when `ref_lost` is set, so vctrl and the frequency are held while the reference is stopped. The logic has no clock during that time. When the reference returns, `ref_lost` reaches the state machine through its synchroniser and the logic goes to DAC, which lowers `arm` and so clears `ref_lost` in the PFD. The relock then runs DAC, GAIN, ICP and CLOSE with the band kept.

## Standby and wake

A standby request (control bit 1) is taken in LOCKED and in FAIL. STANDBY lowers `en_cp`, `arm`, `preset`, `dac_en` and `en_sbuf` at once. After 12 cycles the coil switches open, and the sector then holds the grid at ground by itself. One cycle later bias, regulator, ring and level shifter are turned off and the dividers are held. Band, mode, DAC and pump codes are kept.

A rising edge on `wake` sets a flip-flop clocked by `wake` itself, so a wake needs no reference. Its output reaches the state machine through two flip-flops on `ref`. The flip-flop is cleared by reset and in the cycle after STANDBY takes the wake, and by nothing else. A wake that arrives during the standby entry, or while the reference is stopped, is therefore kept until STANDBY has run its stop sequence. A wake edge that arrives outside STANDBY is kept as well, so the next standby ends as soon as its stop sequence has run. Writing control bit 2 in STANDBY has the same effect as the pin.

The wake is taken on a rising edge of `ref` once the stop sequence is done. On that edge bias, regulator, ring, level shifter, pump and DAC are enabled and the DAC presets the filter at the stored code. With valid codes the logic enters WAKE and sets `coil_on` for the mode on the same edge. The buffer has been stopped since the standby entry, so the coils close at once, which also releases the grid hold. The grid then rings up from ground to the midrail and settles in about 30 ns. The dividers stay held from STANDBY. In bypass mode the buffer and the strong leg start on the same edge as the ring, and CLOSE is entered 11 cycles later. In resonant mode the strong leg stays off, the buffer starts 11 cycles after the ring, and CLOSE is entered one cycle after the buffer so that the fb tap sees a grid at full swing. CLOSE entry releases the dividers as described above. Without valid codes the wake enters POWER and searches.

| step | bypass mode | resonant mode |
|---|---|---|
| wake pin to the first synchroniser edge | at most 1 cycle | at most 1 cycle |
| synchroniser and the edge that takes the wake | 2 cycles | 2 cycles |
| blocks enabled and coils set | that edge | that edge |
| sector buffer start | that edge | 11 cycles later |
| divider release on CLOSE entry | 11 cycles after the enable | 12 cycles after the enable |
| wake pin to release, at most | 14 cycles (280 ns) | 15 cycles (300 ns) |

The loop model (`dorac/model.py`, `wake_close_s`) takes the same cycle counts for the mode of N, with the pin just after a reference edge, and starts the wake deck's vreg trajectory at the enable edge. The logic bench asserts that the RTL's release comes exactly that long after such a pin at N = 10 and N = 16.

## Requests

The control register's standby, wake and retry bits are requests. Each is kept only while the present state can take it, and is cleared at the next edge otherwise.

| request | taken in | effect |
|---|---|---|
| standby | LOCKED, FAIL | stop sequence and STANDBY |
| wake | STANDBY | as the wake pin |
| retry | FAIL | POWER and a new search |

A wake written outside STANDBY is therefore lost, including one written with the standby request or before it, while a wake written on the edge that enters STANDBY or later is kept. A retry written during a search does not retry the FAIL that the search may end in.

The wake pin sets a flip-flop of its own, so a wake needs no reference, and STANDBY clears it a cycle after taking the wake. Every other state clears it once the wake has passed the two-flop synchroniser, since a wake on the pin means nothing outside standby and, held, it would turn the next standby into a wake. LOCKED and FAIL take a standby request one cycle after its write, before a pin wake that rises with the write has passed the synchroniser, and STANDBY's stop sequence keeps it, so a wake on the pin from the standby write on is kept and one that came earlier is not.

## Reset

`rst_n` clears every register asynchronously, `coil_on` among them, so the reset acts without a reference. Its release passes through two flip-flops on the rising edge of `ref`, and the registers on the falling edge take their release from a second stage of their own, so every register leaves reset a whole period after its release edge. The fb counter takes `rst_n` itself, since fb is stopped whenever `rst_n` is released.

A reset cannot run the stop sequence, because the sequence is counted on the reference that a reset does not need. `rst_n` is therefore for power-up and for a stopped sector. A running sector is stopped first by clearing `enable` in the control register, which runs the standby sequence (buffer off, coils open 240 ns later, blocks off) and returns to RESET. Once the state reads RESET, `rst_n` may be applied with or without the reference.

## Registers

| address | name | fields | reset | access |
|---|---|---|---|---|
| 0 | control | 0 enable, 1 standby request, 2 wake request, 3 retry, 4 code override, 5 mode override, 6 fast lock | 0x40 | read and write; bits 1 to 3 are requests (see Requests) |
| 1 | N | 4:0 N | 16 | read and write; a value outside 8 to 16 is refused and sets the N error flag |
| 2 | status | 3:0 state, 4 locked, 5 fail, 6 N error, 7 codes valid | 0x00 | read |
| 3 | band | 2:0 band | 4 | read and write |
| 4 | DAC code | 5:0 code | 32 | read and write |
| 5 | pump code | 3:0 calibrated pump code | 8 | read and write |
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

The count crosses from the fb domain to `ref` only through its Gray code and two samples, so fb and fb_half form an asynchronous clock group against `ref`. The wake flip-flop is clocked by `wake` and cleared by a `ref` register (`wake_clear`). Both crossings between `wake` and `ref`, into the first synchroniser stage and from the clear, are held to half a reference period by `set_max_delay` with clock latency ignored. The first stage then keeps the other half period to resolve, and the clear lands before that stage samples again. Their hold checks are cut.

`rst_n` is an asynchronous input and every path from it is cut. It clears the reset synchroniser's flip-flops directly, the synchroniser resolves its release, and the fb registers leave reset only while fb is stopped. The synchronised reset is timed like data, as recovery and removal checks at every `ref` register, against the rising edge for the rising-edge registers and against the falling edge for the falling-edge stage's registers. `near` and `ref_lost` enter through their own synchronisers, so their input paths are cut too. The register port (`addr`, `wdata`, `we` and `rdata`) has external delays of 4 ns against `ref`, and the control outputs are timed against `ref` with no external delay. Every input is driven by a buf_2 and every output carries 20 fF.

The flow bench (`dorac/flow.py`, also `make flow`) runs the script and reads the flow's own reports. A failed flow step, a missing report or a line that the parser does not recognise fails the bench, and the corner report's worst slacks must agree with the flow's finish metrics. The setup figures include recovery checks and the hold figures removal checks. Pins are kept off the die's right edge (`PLACE_PINS_ARGS` in `flow/config.mk`), because the last met4 power stripe can land on the core's right edge, where its via stacks leave met3 pins in spacing violations that the router cannot repair. The results below are from `signoff sim signoff/dorac.toml flow --corner tt` on commit 5534fac.

| figure | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|
| worst setup slack (ns) | 3.025 | 3.758 |
| worst hold slack (ns) | 0.282 | 0.138 |
| worst setup path | fb_toggle against fb | fb_toggle against fb |
| worst hold path | removal of sample_first[11] on the falling edge of `ref` | removal of phase[1] on the rising edge of `ref` |
| worst recovery slack of the synchronised reset (ns) | 16.681 | 18.808 |
| worst slack of the wake crossings, bounded to 10 ns (ns) | 8.952 | 9.697 |

| figure | value |
|---|---|
| violations after detailed routing | 0 |
| design area (`area_um2`, standard cells at 47 % utilization) | 19281 um2 |
| power estimate (`power_estimate_mw`) | 2.66 mW |
| flow CPU time (`cpu_s`) | 482 s |

The power is an estimate from the flow's report at `ff_n40C_1v95`, with every clock running at its constrained frequency and OpenSTA's default activity on the other inputs (0.1 transitions a clock cycle, duty 0.5). The fb clock at 192.3 MHz and `wake` at 50 MHz overstate what the locked loop needs. The CPU time of earlier versions of the same flow ranged from 615 to 702 s over four runs on this machine, with other work beside it.

`make logic-timing` is a quicker check ahead of the flow. It synthesises the logic with Yosys and times it in OpenSTA (`tests/logic/timing.tcl`) with ideal clocks, no wires, the same derate, the same exceptions and fb at 250 MHz. The synchronised reset drives its loads with no buffer there, so its recovery figure is pessimistic. The figures below are from `make logic-timing`, and with `LOGIC_CORNER=ff_n40C_1v95` for the fast corner.

| check | setup slack at ss_100C_1v60 (ns) | hold slack at ss_100C_1v60 (ns) | setup slack at ff_n40C_1v95 (ns) | hold slack at ff_n40C_1v95 (ns) |
|---|---|---|---|---|
| ref | 4.13 | 0.25 | 8.14 | 0.06 |
| fb | 3.39 | 0.24 | 3.86 | 0.07 |
| fb / 2 | 3.84 | 0.67 | 6.74 | 0.21 |
| recovery and removal of the synchronised reset | 8.64 | 0.29 | 14.99 | 0.23 |
| wake crossings, bounded to 10 ns | 8.99 | cut | 9.71 | cut |

## Verification

The cocotb bench (`tests/logic/cases.py`, run by `tests/logic/run.py` as the `logic` bench) closes the logic around `dorac/plant.py`. The plant uses the loop model's parameters of one corner, generated by the model bench into `tests/cases/loop_parameters_{tt,ss,ff}.json` (`make logic-params`). While the DAC presets the filter the ring runs at the frequency of the DAC level. After CLOSE the filter, regulator, ring phase, dividers and PFD follow the model edge by edge. While `fast_lock` is high the plant's filter takes the fast-lock resistance of its parameter file. Note that the other cases write the control register without bit 6 and so run with the mode off. Every case checks on every half cycle that the coil switches move only after the buffer has been stopped for 200 ns, that the regulator turns off only after the coils have opened, that CLOSE releases the dividers on a rising edge with `arm` low and raises `arm` before the first fb edge, and that neither the buffer nor the strong leg is on with the coils closed before the ring has been enabled for 11 cycles.

| case | checks |
|---|---|
| cold start, N = 8 to 16 at tt, ss and ff | lock within 9000 cycles, no FAIL, frequency within 1 %, m and odd, mode outputs, DAC code away from its ends, model crossover 1.5 to 3 MHz at the chosen codes, lock held 300 cycles with a count of 256 |
| standby and wake, N = 16 at tt, ss and ff | standby outputs, one coil move, ring stopped, codes kept; wake relocks through WAKE and CLOSE with no search, to within 100 ps at the PFD in 2 us or less from the wake pulse |
| wake 0, 1, 2 and 3 cycles after the standby write, N = 16 | full stop sequence with the ring stopped, then WAKE, CLOSE and lock, with the coils opened and closed once |
| wake written while locked | request cleared in LOCKED, the following standby stays in STANDBY, a wake pulse then relocks |
| wake pin pulsed while locked | a pin wake while locked, then a standby written 20 cycles later: STANDBY is kept for 200 cycles with the standby outputs, and a later pin wake relocks through WAKE and CLOSE |
| standby in FAIL | every band too slow: stop sequence with one coil move and every block off; the wake then searches again from POWER |
| retry written early | a retry written during the search is cleared, FAIL is kept for 300 cycles |
| search that cannot succeed | every band too slow for 800 MHz: FAIL raised, codes kept, retry searches and fails again |
| search with every band too fast | FAIL raised in band 7 at DAC code 0 |
| gain read that fails | every band six times too fast above DAC code 40: the search ends at 40 and GAIN raises FAIL |
| reference lost in standby, with a wake pulse | no wake without a request; a pulse while the reference is stopped is held and relocks through WAKE when it returns |
| reference lost while locked | `ref_lost` set, frequency held within 2 %, relock through DAC without a band search |
| loss of lock | an 8 ns reference step ends the lock and the logic relocks from DAC |
| refused N | 7, 17, 0 and 31 refused with the error flag, lock kept |
| new N while locked | 16 to 10: buffer stopped before the coils open, new search, lock in bypass mode |
| new N in standby | codes cleared, the wake searches again and locks at N = 15 |
| CLOSE timeout | with `near` never high CLOSE returns to BAND, and the third time-out raises FAIL with `arm` low |
| reset after disable, N = 16 | disable while locked runs the stop sequence to RESET with `coil_on` falling 240 ns after `en_sbuf`; `rst_n` applied with the reference stopped returns the codes at once; the logic then locks again |
| ring start order, N = 10 and 16 | bypass: `en_ring`, `en_sbuf` and `strong` rise on one edge at the cold start and the wake; resonant: `en_sbuf` rises 11 cycles after `en_ring` with `strong` low, `strong` rises only for the search and stays low through the wake; the wake deck's start delay at tt, ss and ff within 80 % of 11 cycles |
| ring start count, N = 16 | the count is 11 cycles and holds the slowest start within 80 %; `en_sbuf` rises exactly 11 cycles after `en_ring` at a wake, and no earlier at POWER from reset and at POWER from standby after a new N |
| wake release against the model, N = 10 and 16 | a wake pin 1 ps after a reference edge releases the dividers exactly `wake_close_s` after it, less that 1 ps, and within 300 ns |
| fast lock after each release, N = 10 and 16 at tt | with control bit 6 written, `fast_lock` rises with the fast code on `icp` on the release edge of the cold start and of a wake, and both return to the calibrated code exactly 100 cycles later; the wake relocks within 2 us; after a write without bit 6 a wake gives no fast lock |
| register access | reset values (control 0x40), write and read back, override start straight to CLOSE with bypass mode forced at N = 14, count of 256 in lock, disable through STANDBY to RESET |

A case that fails and cannot be mended at once is listed with its reason in `tests/logic/known_misses.txt`. The bench prints `failures` (failed cases not on that list), and `unknown_outputs` and `reset_value_errors` from the reset test. The reset test (`tests/logic/reset_tb.sv`) drives `rst_n` low before the first reference edge, then runs the reference and fb and sweeps the register address. It counts the outputs that ever show an x or z bit, and the samples in which an enable is high or a code differs from its reset value.

## Results

The table gives the codes the logic chose in the cold starts and the crossover of the model's linear loop at those codes and the locked vctrl. It comes from `signoff sim signoff/dorac.toml logic --corner tt`, with the model parameters of each corner that `make logic-params` wrote into `tests/cases` on d813fb1 (model bench, extracted ring), run as `make logic` on commit 176037d. The phase margin at these codes is 59.9 to 62.0 degrees.

| N | tt band / code / icp | tt crossover (MHz) | ss band / code / icp | ss crossover (MHz) | ff band / code / icp | ff crossover (MHz) |
|---|---|---|---|---|---|---|
| 8 | 5 / 28 / 3 | 1.77 | 3 / 34 / 4 | 1.82 | 7 / 16 / 2 | 1.90 |
| 9 | 4 / 29 / 3 | 1.72 | 2 / 32 / 4 | 1.82 | 7 / 23 / 3 | 1.93 |
| 10 | 4 / 37 / 4 | 1.85 | 1 / 26 / 3 | 1.83 | 7 / 30 / 3 | 1.75 |
| 11 | 3 / 33 / 4 | 1.91 | 1 / 32 / 4 | 1.76 | 6 / 31 / 4 | 2.02 |
| 12 | 2 / 30 / 4 | 1.94 | 1 / 40 / 5 | 1.88 | 5 / 31 / 4 | 2.02 |
| 13 | 2 / 36 / 4 | 1.80 | 0 / 30 / 4 | 1.73 | 4 / 30 / 4 | 2.01 |
| 14 | 1 / 28 / 4 | 1.93 | 0 / 36 / 5 | 1.87 | 4 / 35 / 4 | 1.88 |
| 15 | 1 / 33 / 4 | 1.80 | 0 / 42 / 5 | 1.75 | 3 / 30 / 4 | 1.96 |
| 16 | 1 / 38 / 5 | 1.96 | 0 / 49 / 6 | 1.87 | 3 / 35 / 4 | 1.85 |

The figures below come from the same `make logic` run on commit 176037d. The relock time below includes the logic's own wake sequence. The plant starts the regulator from zero at the enable with its small-signal time constant (5 to 10 ns), faster than the wake deck's start, so the relock that the specification judges is the model bench's, which follows the wake deck's vreg from the enable.

| figure | value |
|---|---|
| failed cases (53 run) | 0 |
| outputs unknown after reset | 0 |
| outputs away from their reset values (`reset_value_errors`) | 0 |
| frequency moved without the reference, 20 to 100 periods after the stop (N = 16, tt) | 1.16 % (limit 2 %) |
| relock from the wake pulse to the last comparison over 100 ps (N = 16, tt / ss / ff) | 1.01 / 1.11 / 0.51 us |
| wake pin to divider release, pin 1 ps after a reference edge (N = 10 / 16) | 279.999 / 299.999 ns |
| bench CPU time (`cpu_s`) | 68.6 s |

On commit 355f4ba the bench also passed every case with `--corner ss` (66.3 s) and `--corner ff` (66.7 s), since no corner bears on it, and with `tests/faults/band_clamp.patch` applied to a scratch copy `tests/logic/run.py` reported 6 failed cases: the cold starts at N = 15 and 16 with ss parameters and at N = 8 and 9 with ff parameters, standby and wake with ss parameters, and the search with every band too fast, which then fails in band 1 in place of band 7.
