# NBL and write-fail model

The model is not built yet. It is listed on the pending list, and this note fixes what it must
compute so that its bench and the runs that feed it can be budgeted now.

## NBL level

The level on the selected bitline follows the coupling of the fire swing onto NVSS, the divider
of driver and mux against the written cells, and the decay of NVSS into those cells during the
fire edge:

    V_NBL = -V_FH * (C0 + code * Cu) / C_t * k_div * k_decay
    k_decay = (tau / t_f) * (1 - exp(-t_f / tau)),   tau = C_t * R_cells

V_FH, C_t, R_cells, t_f and k_div are taken from block benches of the write column at the same
corner and supply. The model's row compares V_NBL at code 1 with the nbl bench.

## Write-fail probability

A write fails when the wordline-sweep write margin of the written cell is below zero. At each
corner the margin is taken as normal, with a mean that depends on supply and NBL level and a
sigma that depends on the corner only:

    P_fail(corner, VDD, code) = Phi(-mu(corner, VDD, V_NBL(corner, VDD, code)) / sigma(corner))

- mu comes from nominal (no mismatch) runs of the write_margin deck over a grid of supply (1.5,
  1.6, 1.7, 1.8, 1.95 V) and bitline level (0 to -300 mV in 50 mV steps), with the bitline held at
  the grid value instead of the generator's level. It is interpolated bilinearly.
- sigma comes from 30 mismatch samples of the write_margin deck at that corner, at 1.5 V and code 1.
- Assist off is V_NBL = 0.

The answer at tt, 1.6 V, code 0 is therefore Phi(-mu / sigma) with mu read at 1.6 V and the model's
own code-0 level at tt.
