# Whole transistor loop through a wake

`make relock-whole` wakes the whole transistor loop from standby at N = 16 in resonant mode with the fast lock on, at tt, ss and ff. The ring is the extracted one and every other block is its schematic. Each run measures the blocks as the model bench does and takes the band, DAC and pump codes that the corner's own calibration chooses, as stored codes. The deck's operating point is solved in standby at the corner's temperature, with the 27 °C solution as `.nodeset`.

The logic outputs are kit buffers (`sky130_fd_sc_hd__buf_2`) driven from sources with 100 ps edges, and the reference comes through a `sky130_fd_sc_hd__buf_4`. The sources follow the wake of the control logic (Control logic, Standby and wake) on the reference's rising edges:

| Edge | Outputs |
|---|---|
| enable | `en_bias`, `en_reg`, `en_ring`, `en_ls`, `en_cp`, `dac_en`, `preset` and `coil_on` asserted |
| enable + 11 | `en_sbuf` asserted |
| enable + 12 (release) | `div_rstb` and `fast_lock` asserted, `preset` and `dac_en` released, pump code to 3c + 4 (at most 15) |
| release, falling edge | `arm` asserted |
| release + 100 | `fast_lock` released, pump code back to c |

The wake pin is taken 3 cycles before the enable edge, the longest wait of the synchroniser, so the pin comes 15 cycles (300 ns) before the release. The relock is the time from the pin to the last reference edge whose nearest fb edge is more than 100 ps away, and the last 40 comparisons must all be within 100 ps. The run ends 60 cycles after the fast lock's end. Where any of its last 40 comparisons is beyond 100 ps, it goes on by 40 cycles, at most 3 times, and a run that is still not settled prints its span as the relock so that the row fails.

Two benches of `signoff/sweeps/relock.toml` run the same wake. `relock_whole` is the logic as built, in which bias and pump are off in standby and start at the enable edge, 240 ns before the release. `relock_ready` keeps `en_bias` and `en_cp` asserted through standby, so the filter switch is left as the only change at the release. The pump bias row shows how far the pump's bias nodes still were from their final level at the release.

The model is started from the same state. Its first reference edge is the run's first comparison, one cycle after the release, with the run's first phase error, and both filter nodes start at the run's vctrl one model lead before that edge. The wake bench's vreg trajectory runs from the same enable edge, and the dac's bleed from the same release. The fast lock takes the switched filter resistance and the fast code's own charge table, measured at N = 16's locking vctrl.

| Row | Limit |
|---|---|
| `whole_relock`, `ready_relock` | at most 2 us |
| `whole_relock_agreement`, `ready_relock_agreement` | at most 20 % |

The other rows (the model's relock, the largest error over the fast lock's last two cycles and from its end, and CPU) are printed. The runs are outside CI and take 1 to 2 CPU-hours each.
