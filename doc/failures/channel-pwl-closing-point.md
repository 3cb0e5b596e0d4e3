# Transient stopped at a far-end PWL corner

The first far-end include ended each PWL source with a hold point at the end of the last bit. `through.sp` with `.tran 0.5p 10.4n 0 1p` stopped at exactly that point (9.9375 ns) with "Timestep too small", and ngspice 45 still exited with status 0. The front-end eye bench met the same stop at the same instant.

The hold point was not the whole cause. With a 192 UI include, whose edges also pass 9.9375 ns, the channel alone and the channel with the transistor front end both stopped there under a 1 ps step cap, and a 0.6 ps cap stopped the channel at 7.8125 ns and 8.5 ns. The T line is not involved, since the channel with the T line replaced by a short stops at the same corner. `.option minbreak=1e-15` cured the linear runs but not the front end with a 1 ps cap. Every run without a step cap reached its stop time.

The generator now ends each PWL with its last edge, which removes one needless corner. `through.sp` runs without a step cap and prints `reached_time`. Benches that drive the far end must leave the step uncapped and check that the run reached its stop time.
