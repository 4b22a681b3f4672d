# Slope currents: settling after power-up

The slope gate line `nsg` carries about 8700 um2 of thick-oxide NMOS gate (two units of eight 20/25 um segments, the gate diode and the error-pair tail). Fed by the bias current alone it would charge in hundreds of microseconds, so a boost chain drives it: the reference MS0 (1/67 um) takes `ibias_slope`, MB0 copies four times that (0.5 uA at tt) into a PMOS mirror, and the mirror feeds one unit segment MG0 as the diode of `nsg`. Every node of the chain is diode-loaded, so it needs no compensation, and MS0's small gate settles in a few microseconds.

| figure (`startup` bench, 10 us ramp) | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| id_settle_us, to 0.05 %, thin-oxide line | 201 | 343 | 258 | 186 |
| id_settle_us, to 0.05 %, thick-oxide line | 186 | 260 | 222 | 133 |
| ib_settle_us | 18 | 24 | 18 | 11 |
| I_D at the end, thin-oxide line (nA) | 63.4 | 49.9 | 66.0 | 87.3 |
| I_D at the end, thick-oxide line (nA) | 65.0 | 50.6 | 66.8 | 96.5 |
| started | 1 | 1 | 1 | 1 |

The first integration starts about 24 us after reset and each conversion takes 100 us, so with SETTLE = 4 the first valid integration starts about 424 us after reset, 164 us after the slow_cold settling. SETTLE = 3 would leave I_D unsettled at slow_cold.

## What sets the time
At slow_cold `nsg` is settled by 100 us. The rest is the gate loop: `dref` starts at 0 V on its 12 pF, and while it is below `vrst` the error pair's whole tail flows through MX0, which gives the PMOS reference at most twice the copy current. `dref` therefore rises at about 2 mV/us and reaches its level at about 250 us. A faster start needs either a smaller CD, which costs phase margin, or a start-up path that charges `dref` without any current into it in normal operation.

## Bench reading
The first version of the bench steered I_D into `vsum` and read it through an ammeter from `vsum` to `vdump` with the integrator's reset open. The integrator amplifier then saw `vdump` 6 mV below `vrst` and drove `vout` slowly towards a rail, and C_INT's displacement current (about 24 nA at slow_cold) reached the ammeter until 450 us, so id_settle_us read 600 us with the first-cut cell. The bench now steers I_D to the integrator's own `vdump` port, reads it there, and holds the integrator in reset with I_P on `vsum`, so that the amplifier carries I_P and nothing of C_INT reaches the ammeter.
