# Board channel and far-end source

The board channel `board_channel` in `channel.sp` models a board trace with its connector as two identical single-ended legs against ground, 50 ohm each and 100 ohm differential, with no coupling between them. Each leg is a lumped RLGC ladder of eight sections, followed by a lossless T line for the delay, a connector and a 100 nF board coupling capacitor at the receiver end. The coupling capacitors block the far end's common mode, so the receiver termination sets the pad common mode.

Every section holds a series DC resistor, five parallel R-L skin branches in series and 188 pH of line inductance, with 75 fF of line capacitance and five series R-C dielectric branches to ground. The skin branches have corners at 0.2, 0.8, 3.2, 12.8 and 51.2 GHz, and their resistance follows the square root of frequency within 5 % from 0.3 to 32 GHz. The dielectric branches have corners at 0.25, 1, 4, 16 and 64 GHz, and their conductance follows frequency within 2.5 % over the same range. At 8 GHz about 40 % of the loss is skin loss and 60 % dielectric loss. The ladder carries only 30 ps of line delay, which its branches raise to about 60 ps of group delay at 8 GHz, and the T line adds 135 ps with `rel=10`, which ngspice 45 takes as an instance parameter of the lossless line. The connector is 0.2 nH, 0.2 pF to ground and 0.2 nH. The channel is a bench model, so its element values are fixed and do not follow `rscale` or `cscale`.

| Port | Function |
|---|---|
| inp, inn | far-end side, one leg each |
| outp, outn | receiver side, behind the coupling capacitors |

## Figures

All figures come from ngspice 45 on the schematic, with 50 ohm per leg at the source and at the load. The channel holds no device and no corner parameter, and `channel_ac.sp` gives the same loss under the header of each of the four corners.

| Figure | Value | Source |
|---|---|---|
| differential insertion loss at 1 GHz | 3.1 dB | `channel_ac.sp` |
| differential insertion loss at 4 GHz | 8.6 dB | `channel_ac.sp` |
| differential insertion loss at 8 GHz | 14.0 dB | `channel_ac.sp` |
| group delay at 1, 8 and 16 GHz | 239, 204 and 207 ps | `pulse_ac.sp` |
| SDD11 at 1 and 8 GHz | -19.1 and -16.2 dB | `channel_ac.sp` |
| pulse response peak, 0.8 V open-circuit 1 UI pulse | 166 mV differential | `pulse_tran.sp` |
| pulse response peak after the pulse centre | 223 ps | `pulse_tran.sp` |

The pulse response sampled one UI apart around its peak is given below. The far end is the 0.8 Vppd source described further down, so these cursors are the response to one bit of a PRBS.

| Cursor | -1 | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|---|
| mV differential | 16.9 | 165.9 | 75.1 | 36.8 | 21.3 | 14.0 | 9.1 | 7.0 |

The other cursors add up to more than the main cursor, so the worst-case eye without equalisation is closed. `through.sp` runs the far-end PRBS-7 through the channel into 50 ohm per leg for 166 UI. At the cursor instant over UI 40 to 158, the ones lie between -4 and 346 mV and the zeros between -321 and 0 mV, so the eye that reaches the CTLE is closed by about 4 mV before the termination and pad capacitance are added. That run takes 2.2 s of CPU time and prints `reached_time`, and it runs without a step cap because ngspice 45 can stop at a PWL corner under one. `doc/plots/channel_loss.png` shows SDD21 up to 32 GHz. It was written by `plot_loss.py` (`make channel-plot`), which runs `channel_ac.sp` in ngspice on the schematic of the board channel, which has no corner, wire load or seed. `make test` runs the generator on the same deck and on a synthetic table under `tests/cases/plots` into `build/plots`, and leaves the committed plot as it is.

## Far-end source

`build/bin/prbs_pwl` writes an ngspice include holding `.subckt far_end outp outn`, with one PWL voltage source and one 50 ohm resistor per leg. Each leg swings ±0.4 V open circuit about ground, which gives 0.8 Vppd into a matched 100 ohm load. Bit k begins its 15 ps linear edge at k × 62.5 ps and crosses the common mode 7.5 ps later. Both legs start at 0 V at time zero, so the operating point leaves no differential charge on the coupling capacitors, and the PWL ends with the last edge and holds that level.

The idle bits are PRBS. They are the end of the previous PRBS-7 period, so the line carries one unbroken sequence, and the first compared bit (at UI `--idle`) is the first output of the x^7 + x^6 + 1 generator loaded with the seed. With the default seed 0x7f the compared bits start 0000001000001100.

| Option | Default | Function |
|---|---|---|
| `--seed N` | 0x7f | generator seed, 1 to 0x7f, decimal or hex |
| `--bits N` | 127 | compared bits after the idle |
| `--idle N` | 32 | UI of PRBS before the compared bits |
| `--pulse` | off | a single 1 UI pulse of +0.4 V per leg at UI `--idle`, 0 V elsewhere |
| `--output FILE` | stdout | the include |
| `--bit-file FILE` | none | the compared bits as one line of 0 and 1 |

A bad argument exits with status 2 and a message on stderr. `make channel-far-end` writes `benches/far_end_prbs7.sp` (32 idle UI and 127 bits, 159 UI in all) and `benches/far_end_pulse.sp` (the pulse at UI 32).

## Tests

`tests/test_channel.sh` runs `pulse_tran.sp`, `pulse_ac.sp` and `channel_ac.sp`. `pulse_check.py` forms the inverse FFT of S21 times the spectrum of the pulse on a 125 MHz grid up to 128 GHz, with the DC bin taken from a 1 MHz point because the coupling capacitors null DC. It compares the result with the transient over 3 ns. The peak and the RMS difference must agree within 3 % and 2 % of the peak, and the peak time within 2 ps. The measured agreement is 0.001 % and 0.00 ps. The same comparison must reject S21 with the 135 ps line delay removed, delayed by 5 ps, doubled, and raised by 10 %, and the loss at 1, 4 and 8 GHz must lie within 0.1 dB of the table above.

`tests/test_prbs_pwl.cpp` runs the built tool. It checks the first bits from seeds 0x7f and 0x01 against hand-worked lists, the levels and polarity of both legs, the edge start and crossing times, the idle as the end of the previous period, the pulse height and width, that the include holds only SPICE, and that bad arguments fail with a message.
